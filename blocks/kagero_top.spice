* kagero_top: the kagero-clk IP's analog part, every leaf block wired as architecture.md's block diagram.
* Not a leaf: signoff lists the leaf cells (signoff/kagero.toml) and benches .include this file after them.
* The logic (rtl/, register block and manual path) is not in this file: the loop bench co-simulates it by
* d_cosim and drives the digital nets below.
*
* kagero_osc is the oscillator and feedback path alone (bias, c2d, ring, filter, dividers, output buffer):
* kagero_top adds the detector and the pump. The loop bench's open-loop pre-runs, which hold vctrl and
* keep the pump off, simulate kagero_osc (benches/loop.py).
*
* Ports of kagero_top:
*   ref_clk          50 MHz CMOS reference (into the PFD)
*   clk_out          CMOS clock out, 400-800 MHz into 100 fF (the load is the bench's)
*   fb_clk           feedback clock, ring / N (to the logic's counters as well)
*   pfd_wide         wide-pulse flag from the PFD, updated at ref's falling edge (R9)
*   vc_lo, vc_hi     vctrl below vlo (19/64 vdd) / above vhi (45/64 vdd)
*   band0..band3     MIM bank code, band0 = LSB, 0 = fastest
*   icp0..icp3       pump code, Icp = code x Iunit
*   msel0..msel2     M = 4 + msel, N = 2M
*   cp_en            pump live; preset with vs0..vs4: vctrl and C1 driven to tap vs (0..16)
*   pd               standby: every block off but the bias core
*   dll_vbn, dll_ap, dll_an   ring tail bias and alpha, for the later DQS delay line
*   vdd, vss         1.71-1.89 V, one domain
.subckt kagero_top ref_clk clk_out fb_clk pfd_wide vc_lo vc_hi band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ msel0 msel1 msel2 cp_en preset vs0 vs1 vs2 vs3 vs4 pd dll_vbn dll_ap dll_an vdd vss
Xosc pd band0 band1 band2 band3 msel0 msel1 msel2 vctrl vcz fb_clk clk_out dll_vbn dll_ap dll_an pbias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss kagero_osc
* detector and pump
Xpfd ref_clk fb_clk up upb dn dnb pfd_wide vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 cp_en preset vs0 vs1 vs2 vs3 vs4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi dll_vbn pbias vctrl vcz vc_lo vc_hi vdd vss cp
.ends kagero_top

* kagero_osc ports: pd, band0..3, msel0..2 as above; vctrl (control), vcz (C1's plate); fb_clk, clk_out;
* dll_vbn (= nbias), dll_ap, dll_an; pbias, t0..t16, vlo, vhi (bias outputs for the pump); vdd, vss.
.subckt kagero_osc pd band0 band1 band2 band3 msel0 msel1 msel2 vctrl vcz fb_clk clk_out dll_vbn dll_ap dll_an
+ pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss
* bias: beta multiplier, unit references (dll_vbn is nbias), ladder taps t0..t16, vlo, vhi
Xbias pd dll_vbn pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss bias
* control-to-differential converter: vctrl against v50 (t8) gives alpha
Xc2d vctrl t8 dll_vbn dll_ap dll_an vdd vss c2d
* interpolating ring, 4-bit band bank
Xring dll_ap dll_an band0 band1 band2 band3 dll_vbn rp rn vdd vss ring_core
* loop filter
Xlpf vctrl vcz vss lpf
* feedback divider: /2 then /M
Xdiv2 rp rn dll_vbn c2 vdd vss div2
Xpcount c2 msel0 msel1 msel2 fb_clk vdd vss pcount
* output buffer
Xoutbuf rp rn dll_vbn clk_out vdd vss outbuf
.ends kagero_osc
