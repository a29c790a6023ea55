.subckt kagero_top ref_clk clk_out fb_clk pfd_wide vc_lo vc_hi band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ msel0 msel1 msel2 cp_en preset vs0 vs1 vs2 vs3 vs4 vs5 pd div_hold dll_vbn dll_ap dll_an vdd vss
* OSCILLATOR AND FEEDBACK
Xosc pd band0 band1 band2 band3 msel0 msel1 msel2 vctrl vcz fb_clk clk_out div_hold dll_vbn dll_ap dll_an pbias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss kagero_osc
* DETECTOR AND PUMP
Xpfd ref_clk fb_clk up upb dn dnb pfd_wide vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 cp_en preset vs0 vs1 vs2 vs3 vs4 vs5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi dll_vbn pbias vctrl vcz vc_lo vc_hi vdd vss cp
.ends kagero_top

* oscillator and feedback path alone, for open-loop runs with the pump off
.subckt kagero_osc pd band0 band1 band2 band3 msel0 msel1 msel2 vctrl vcz fb_clk clk_out div_hold dll_vbn dll_ap dll_an
+ pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss
* BIAS
* dll_vbn is nbias; taps t0..t16, vlo, vhi go to the pump
Xbias pd dll_vbn pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss bias
* CONTROL TO ALPHA
* vctrl against v50 (t8)
Xc2d vctrl t8 dll_vbn dll_ap dll_an vdd vss c2d
* RING
Xring dll_ap dll_an band0 band1 band2 band3 dll_vbn rp rn vdd vss ring_core
* FILTER
Xlpf vctrl vcz vss lpf
* FEEDBACK DIVIDER
* /2 then /M; div_hold holds both (c2 and fb low) until a reference edge releases them (R17)
Xdiv2 rp rn dll_vbn div_hold c2 vdd vss div2
Xpcount c2 msel0 msel1 msel2 div_hold fb_clk vdd vss pcount
* OUTPUT BUFFER
Xoutbuf rp rn dll_vbn clk_out vdd vss outbuf
.ends kagero_osc
