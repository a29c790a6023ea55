* SUBCIRCUITS
* inverter, minimum: drives steering-switch gates and tree gates only
.subckt cp_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends
* transmission gate a-b, on when c = 1 (cb its complement); the tap tree's switches
* W 4/8: six in series at mid-rail, 1.71 V, -40 C (ss) held v50's trim window 2.8 % fast at W 1/2 (0.26 %)
.subckt cp_tg a b c cb vdd vss
XMn a c b vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
XMp a cb b vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
.ends
* 2:1 tap mux, y = s ? i1 : i0
.subckt cp_mux i0 i1 y s sb vdd vss
X0 i0 y sb s vdd vss cp_tg
X1 i1 y s sb vdd vss cp_tg
.ends
* OTA, nfet_01v8_lvt input, pfet_lvt mirror load; tail mt x 10 uA; out = +A (inp - inn)
.subckt cp_otan inp inn out nbias vdd vss wi=2 li=1 wl=4 ll=1 mt=1
XM1 o1 inp tn vss sky130_fd_pr__nfet_01v8_lvt W={wi} L={li}
XM2 out inn tn vss sky130_fd_pr__nfet_01v8_lvt W={wi} L={li}
* pfet_lvt load: low |Vgs| lifts the input range to ~vdd - 0.2 V
XM3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={ll}
XM4 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={ll}
XM5 tn nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m={mt}
.ends
* OTA, pfet_01v8_lvt input, nfet mirror load; tail mt x 10 uA
.subckt cp_otap inp inn out pbias vdd vss wi=4 li=1 wl=1 ll=1 mt=1
XM1 o1 inp tp vdd sky130_fd_pr__pfet_01v8_lvt W={wi} L={li}
XM2 out inn tp vdd sky130_fd_pr__pfet_01v8_lvt W={wi} L={li}
XM3 o1 o1 vss vss sky130_fd_pr__nfet_01v8 W={wl} L={ll}
XM4 out o1 vss vss sky130_fd_pr__nfet_01v8 W={wl} L={ll}
XM5 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 m={mt}
.ends

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 cp_en preset vs0 vs1 vs2 vs3 vs4 vs5 t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi nbias pbias vctrl vcz vc_lo vc_hi vdd vss

* REFERENCE
* Iref = t0 / Ru, Ru = 21 segments (the filter R is 4): Iunit = Iref / 4,
* Icp R / vdd = code x 0.375 x 4 / (4 x 21) = code x 0.0179 (R5, R13)
XMrb rs vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4
XMref rc pr rs vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=4
* cascode at the units' current density at code 10 (9 of XMpc's 22.5 um): Mref sees the units' Vds
XMrefc x pcas rc vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.5 m=4
XRu0 x ru1 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu1 ru1 ru2 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu2 ru2 ru3 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu3 ru3 ru4 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu4 ru4 ru5 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu5 ru5 ru6 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu6 ru6 ru7 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu7 ru7 ru8 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu8 ru8 ru9 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu9 ru9 ru10 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu10 ru10 ru11 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu11 ru11 ru12 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu12 ru12 ru13 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu13 ru13 ru14 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu14 ru14 ru15 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu15 ru15 ru16 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu16 ru16 ru17 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu17 ru17 ru18 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu18 ru18 ru19 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu19 ru19 ru20 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu20 ru20 vss vss sky130_fd_pr__res_high_po_1p41 L=18.3
* op-amp: x against t0 (0.675 V: pfet_lvt input has headroom); pr up = less Iref
Xaref x t0 pr pbias vdd vss cp_otap
* Miller 1 pF pr -> x, Rz 9 kOhm against the right-half-plane zero
XCref pr czr sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRzr1 czr czr1 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRzr2 czr1 x vss sky130_fd_pr__res_high_po_1p41 L=18.3

* CASCODE BIAS
* pcas = vdd - Vsg(diode): the units keep 0.14-0.41 V of Vds under the cascodes (codes 1-15, 5 corners)
XMcpn pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMcpd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
* ncas = Vgs(diode), W=1 L=2: the sinks keep 0.16-0.43 V of Vds; W=2 left 0.11 V at the cold corners
* and up and down 5 % apart at code 1
XMcnp ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMcnd ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=1 L=2

* DOWN REFERENCE
* a copy of Iref (4 up units, cascoded) into 4 down units: down = up by mirrors alone, no loop that
* a step of vctrl could disturb (R14); the replica loop before rang at ss_hot (note 140)
XMcb cs0 vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4
XMcu cc pr cs0 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=4
XMcc ng pcas cc vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.5 m=4
* wide-swing mirror input: ng at the cascode's drain
XMgc ng ncas gs vss sky130_fd_pr__nfet_01v8 W=1.12 L=0.5 m=4
XMgu gs ng gb vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=4
XMgb gb vdd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=4

* CODE INVERTERS
Xib0 icp0 icpb0 vdd vss cp_inv
Xib1 icp1 icpb1 vdd vss cp_inv
Xib2 icp2 icpb2 vdd vss cp_inv
Xib3 icp3 icpb3 vdd vss cp_inv
Xien cp_en enb vdd vss cp_inv

* UP SOURCES
* bit k = 2^k units (m); unit pfet W=8 L=1 at 1.8 uA; bit switch W=1 L=0.15 a unit
XMpb0 sp0 icpb0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XMpu0 cs pr sp0 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=1
XMpb1 sp1 icpb1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2
XMpu1 cs pr sp1 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=2
XMpb2 sp2 icpb2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4
XMpu2 cs pr sp2 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=4
XMpb3 sp3 icpb3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=8
XMpu3 cs pr sp3 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=8
* cascode: hides the units' drains from the steering node ps; W=22.5 keeps 0.1 V of Vds at code 15,
* 0.75 vdd, 1.71 V; twice as wide put 82 ps of static phase error at ss_hot against 59 (pfdcp, code 4)
XMpc ps pcas cs vdd sky130_fd_pr__pfet_01v8 W=11.25 L=0.5 m=2
* steering: W=4 for 34 uA (code 15, ff_cold); W=2 raised the static phase error at ss_hot from 59 to
* 66 ps; the dummy side mirrors the out side
XMpo pe upb ps vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMpd pd2 up ps vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
* on copy of the enable gate in the dummy path: ps sits at the same voltage in both states
XMpd2 d vss pd2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMpd2n d vdd pd2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* enable: a transmission gate (a lone pfet floats pe at vctrl < 0.6 V)
XMpe vctrl enb pe vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMpen vctrl cp_en pe vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* disabled: the current goes to the dummy whatever up is, so XMpe sees Vds ~ 0 (leakage <= 1 nA)
XMpx d cp_en ps vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15

* DOWN SINKS
* unit nfet W=2 L=2 at 1.8 uA (Vov ~ 0.15 V, room under the cascode at 0.25 vdd); bit switch
* W=0.5 L=0.15 a unit
XMnb0 sn0 icp0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XMnu0 cn ng sn0 vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=1
XMnb1 sn1 icp1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2
XMnu1 cn ng sn1 vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=2
XMnb2 sn2 icp2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=4
XMnu2 cn ng sn2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=4
XMnb3 sn3 icp3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=8
XMnu3 cn ng sn3 vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=8
* cascode: hides the sinks' drains from ns; W=11.2
XMnc ns ncas cn vss sky130_fd_pr__nfet_01v8 W=5.6 L=0.5 m=2
XMno ne dn ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnd nd2 dnb ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnd2 d vdd nd2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnd2p d vss nd2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
* enable: transmission gate (a lone nfet floats ne at vctrl > 1.2 V)
XMne vctrl cp_en ne vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnep vctrl enb ne vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMnx d enb ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* DUMMY NODE
* d held at vctrl by a follower of both input types (0.25..0.75 vdd), 2 x 20 uA tails. Small inputs
* (~0.1 pF of gate on vctrl) and 4 pF on d: a code change with the pump off moves vctrl < 1 mV; the
* L=4 inputs before (0.7 pF) moved it 60 mV (note 141). Offset 10 mV at the range ends
Xadn vctrl d d nbias vdd vss cp_otan wi=4 li=1 wl=8 ll=2 mt=2
Xadp vctrl d d pbias vdd vss cp_otap wi=8 li=1 wl=2 ll=2 mt=2
XCd d vss sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7

* -- preset: midpoints, tap tree (vs0 first), buffer, switches --
* MIDPOINTS
* m_k halfway between t_k and t_k+1: two 200 kOhm halves (high_po, 0.35 x 200 um) across each 214 Ohm
* segment. The 16 dividers take 1.8 Ohm off the ladder's 13.7 kOhm: t0 and t16 move 0.09 mV toward t8
* (0.087-0.093 mV, 5 corners; 0.1 mV needs >= 180 kOhm); high_po as the ladder, so the ratio holds over
* the corners, and linear: xhigh_po's voltage-dependent body made the preset deck 1.8x slower, this 1.2x.
* m_k drives the tree and the buffer's input (0.5 pF of gate, far less while the buffer follows) from
* 100 kOhm: the kick of the buffer's slew decays in 15-40 ns; 320 ns after a preset from a rail an odd tap
* is within 2.0 mV of its dc value at ss_hot (0.3 mV tt; an even tap 0.2 mV)
XRm0a t0 m0 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm0b m0 t1 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm1a t1 m1 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm1b m1 t2 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm2a t2 m2 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm2b m2 t3 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm3a t3 m3 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm3b m3 t4 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm4a t4 m4 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm4b m4 t5 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm5a t5 m5 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm5b m5 t6 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm6a t6 m6 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm6b m6 t7 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm7a t7 m7 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm7b m7 t8 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm8a t8 m8 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm8b m8 t9 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm9a t9 m9 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm9b m9 t10 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm10a t10 m10 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm10b m10 t11 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm11a t11 m11 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm11b m11 t12 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm12a t12 m12 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm12b m12 t13 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm13a t13 m13 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm13b m13 t14 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm14a t14 m14 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm14b m14 t15 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm15a t15 m15 vss sky130_fd_pr__res_high_po_0p35 L=200
XRm15b m15 t16 vss sky130_fd_pr__res_high_po_0p35 L=200
* TAP TREE
* tap j = 0..32 at (48 + j)/128 vdd: vs0 picks t_k or m_k, vs1..vs4 k = 0..15, vs5 = 1 t16
Xiv0 vs0 vsb0 vdd vss cp_inv
Xiv1 vs1 vsb1 vdd vss cp_inv
Xiv2 vs2 vsb2 vdd vss cp_inv
Xiv3 vs3 vsb3 vdd vss cp_inv
Xiv4 vs4 vsb4 vdd vss cp_inv
Xiv5 vs5 vsb5 vdd vss cp_inv
Xipr preset presetb vdd vss cp_inv
Xme0 t0 m0 e0 vs0 vsb0 vdd vss cp_mux
Xme1 t1 m1 e1 vs0 vsb0 vdd vss cp_mux
Xme2 t2 m2 e2 vs0 vsb0 vdd vss cp_mux
Xme3 t3 m3 e3 vs0 vsb0 vdd vss cp_mux
Xme4 t4 m4 e4 vs0 vsb0 vdd vss cp_mux
Xme5 t5 m5 e5 vs0 vsb0 vdd vss cp_mux
Xme6 t6 m6 e6 vs0 vsb0 vdd vss cp_mux
Xme7 t7 m7 e7 vs0 vsb0 vdd vss cp_mux
Xme8 t8 m8 e8 vs0 vsb0 vdd vss cp_mux
Xme9 t9 m9 e9 vs0 vsb0 vdd vss cp_mux
Xme10 t10 m10 e10 vs0 vsb0 vdd vss cp_mux
Xme11 t11 m11 e11 vs0 vsb0 vdd vss cp_mux
Xme12 t12 m12 e12 vs0 vsb0 vdd vss cp_mux
Xme13 t13 m13 e13 vs0 vsb0 vdd vss cp_mux
Xme14 t14 m14 e14 vs0 vsb0 vdd vss cp_mux
Xme15 t15 m15 e15 vs0 vsb0 vdd vss cp_mux
Xma0 e0 e1 a0 vs1 vsb1 vdd vss cp_mux
Xma1 e2 e3 a1 vs1 vsb1 vdd vss cp_mux
Xma2 e4 e5 a2 vs1 vsb1 vdd vss cp_mux
Xma3 e6 e7 a3 vs1 vsb1 vdd vss cp_mux
Xma4 e8 e9 a4 vs1 vsb1 vdd vss cp_mux
Xma5 e10 e11 a5 vs1 vsb1 vdd vss cp_mux
Xma6 e12 e13 a6 vs1 vsb1 vdd vss cp_mux
Xma7 e14 e15 a7 vs1 vsb1 vdd vss cp_mux
Xmb0 a0 a1 b0 vs2 vsb2 vdd vss cp_mux
Xmb1 a2 a3 b1 vs2 vsb2 vdd vss cp_mux
Xmb2 a4 a5 b2 vs2 vsb2 vdd vss cp_mux
Xmb3 a6 a7 b3 vs2 vsb2 vdd vss cp_mux
Xmc0 b0 b1 c0 vs3 vsb3 vdd vss cp_mux
Xmc1 b2 b3 c1 vs3 vsb3 vdd vss cp_mux
Xmd0 c0 c1 d0 vs4 vsb4 vdd vss cp_mux
Xmf0 d0 t16 tsel vs5 vsb5 vdd vss cp_mux
* preset buffer: folded-cascode unity follower on only while preset = 1, C1 its compensation (note 161);
* nfet_lvt and pfet_lvt pairs: each alone covers one end of the taps, 0.375..0.625 vdd at 1.71 V.
* Output 360 uA either way; v25 -> v75 at 6.8 V/us at ss_hot, ~65 ns of the 6 settle cycles; static
* error <= 1.1 mV (5 corners) against the 15 mV of the 5-transistor follower before (R6, R16)
* local bias: 20 uA from pbias into nbl, an nfet diode of 2 units; the buffer takes no nbias, so its
* switching and its taps' load stay off the filtered nbias of the ring's tails (v25's window -0.20 %
* at tt with 23 nbias units here)
XMlp nbl pbias slp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=2
XMls slp presetb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XMlb nbl nbl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=2
XMlo nbl presetb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
* input pairs: W/L 120 (n), 240 (p) at 90 uA a side, moderate inversion: Vgs low for the taps' range
XM1pn f1 tsel tnp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 m=3
XM2pn f2 po tnp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 m=3
* tails: 180 uA, nfet x9 of nbl, pfet 18 pbias units (its switch W=24 drops < 20 mV)
XM5pn tnp nbl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=18
XM1pp g1 tsel tpp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 m=6
XM2pp g2 po tpp vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 m=6
XM5pp tpp pbias tpps vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=18
XM6pp tpps presetb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15
* fold sources: 360 uA, twice a tail, so the output sources and sinks 360 uA; x9 of a local 40 uA
* diode, not of pbias: 72 more units on pbias doubled the bias start-up to 170 ns
XM7pa f1 vfp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=36
XM7pb f2 vfp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=36
XMfd vfp vfp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=4
XMfn vfp nbl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=4
XMfu vfp preset vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* cascodes: lvt, so f1 f2 sit ~0.4 V below vdd and po reaches 0.625 vdd at 1.71 V
XM9pa x1 vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=6
XM9pb po vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=6
XM10na x1 vcn g1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=6
XM10nb po vcn g2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=6
* sinks: mirror from x1 (low-voltage cascode); W/L 48, Vov ~0.2 V under g1 g2 at 0.24-0.35 V
XM11na g1 x1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=12
XM11nb g2 x1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 m=12
* cascode gates from 10 uA diodes: vcp ~ vdd - 1.0 V, vcn ~ 0.9 V
XMbp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1.6
XMbpn vcp nbl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMbn vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=3
XMbnp vcn pbias sbn vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMbns sbn presetb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
* off: x1 to vss, the sinks off
XMx1 x1 presetb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
* 2 pF on po: past the output switch's zero the loop crosses over on it, not on the fold nodes
XCpo po vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* output switch to C1's plate: lvt, since at 1.0-1.1 V, 1.71 V and -40 C a nominal-vt gate is near off
* on both sides (~10 kOhm: v75's window -3.4 % at sf_cold, note 161); the switch shorting R, W=8/16,
* ~0.5 kOhm against R = 18 kOhm, carries only C2's charge
XMsn po preset vcz vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15
XMsp po presetb vcz vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35
XMrn vctrl preset vcz vss sky130_fd_pr__nfet_01v8 W=8 L=0.15
XMrp vctrl presetb vcz vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15

* -- window comparators: OTA, then a common-source gain stage on a 10 uA mirror, then an inverter --
* vc_hi = vctrl > vhi (0.7 vdd): nfet input (nominal vt: a ~0.3 V margin at the high input)
XM1h h1 vctrl thn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM2h h2 vhi thn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM3h h1 h1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM4h h2 h1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM5h thn nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
* h2 low (~0.6 V) when vctrl < vhi: the pfet stage is then on and pulls h3 high
XM6h h3 h2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XM7h h3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
Xih h3 vc_hi vdd vss cp_inv
* vc_lo = vctrl < vlo (0.3 vdd): pfet_lvt input
XM1l l1 vlo tpl vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XM2l l2 vctrl tpl vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5
XM3l l1 l1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XM4l l2 l1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XM5l tpl pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
* l2 high (~1.1 V) when vctrl < vlo: the nfet stage then pulls l3 low and vc_lo goes high
XM6l l3 l2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XM7l l3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
Xil l3 vc_lo vdd vss cp_inv
.ends
