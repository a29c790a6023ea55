* cp: current-steering charge pump with replica-matched up/down currents, 4-bit trim, V/R reference,
*     preset buffer to 17 ladder taps, and the vctrl window comparators (architecture.md "cp"; R5, R6, R9).
* Ports: up upb dn dnb   PFD outputs (CMOS; up = reference leads, charge vctrl up), with complements
*        icp0..icp3       pump code (CMOS, icp3 = MSB); Icp = code x Iunit, Iunit = 0.375 vdd / (2 Ru), see below
*        cp_en            1 = pump drives vctrl; 0 = output high impedance (both currents steered to the dummy)
*        preset           1 = preset buffer drives vcz to the selected tap and the filter R is shorted
*        vs0..vs4         preset tap select, 0..16 (vs4 = 1 selects t16 whatever vs3..vs0)
*        t0..t16          ladder taps (24+k)/64 vdd; t0 = 0.375 vdd is also the Iunit reference
*        vlo vhi          window thresholds 19/64 and 45/64 vdd
*        nbias pbias      10 uA bias gates (nfet W=1 L=0.5, pfet W=2 L=0.5 diodes)
*        vctrl vcz        loop control voltage (pump output); C1's plate (lpf)
*        vc_lo vc_hi      CMOS flags: vctrl < vlo, vctrl > vhi
*        vdd vss
* Current: 0.120 mA at tt, code 8 (pump 2 x 27 uA, replica 14 uA, reference 7 uA, op-amp and comparator
* tails from nbias/pbias); +0.166 mA while preset = 1 (preset buffer). Run: scratch op, tt, 2026-12-20.
*
* Iunit: an op-amp forces t0 = 0.375 vdd across Ru = 22 segments (the filter R is 4 of the same
* res_high_po_1p41 segments) through Mref (2 pump units), so Iunit = 0.375 vdd / (2 Ru) and
* Icp x R / vdd = code x 0.375 x 4 / (2 x 22) = 0.273 at code 8 (0.49 V at 1.8 V): R and vdd cancel (R5).
* The up sources mirror Mref; the down sinks are set by the replica loop so that up = down at vctrl.

* ---- helper cells (only used inside cp) ----
* inverter, minimum: drives steering-switch gates and tree gates only
.subckt cp_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends
* transmission gate a-b, on when c = 1 (cb its complement); tap tree and preset switches
.subckt cp_tg a b c cb vdd vss
XMn a c b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMp a cb b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends
* 2:1 tap mux, y = s ? i1 : i0
.subckt cp_mux i0 i1 y s sb vdd vss
X0 i0 y sb s vdd vss cp_tg
X1 i1 y s sb vdd vss cp_tg
.ends
* OTA, nfet_01v8_lvt input (works for inputs above ~0.7 V at 1.71 V), pfet_lvt mirror load, 10 uA tail;
* out = +A (inp - inn). Paired with cp_otap (outputs tied) for inputs over 0.25..0.75 vdd.
.subckt cp_otan inp inn out nbias vdd vss wi=2 li=1 wl=4 ll=1
XM1 o1 inp tn vss sky130_fd_pr__nfet_01v8_lvt W={wi} L={li}
XM2 out inn tn vss sky130_fd_pr__nfet_01v8_lvt W={wi} L={li}
* load pfet_lvt: its low |Vgs| lifts the top of the input range to ~vdd - 0.2 V
XM3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={ll}
XM4 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L={ll}
* tail: nbias mirror W=1 L=0.5 -> 10 uA
XM5 tn nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
.ends
* OTA, pfet_01v8_lvt input (works for inputs below ~0.8 V at 1.71 V), nfet mirror load, 10 uA tail
.subckt cp_otap inp inn out pbias vdd vss wi=4 li=1 wl=1 ll=1
XM1 o1 inp tp vdd sky130_fd_pr__pfet_01v8_lvt W={wi} L={li}
XM2 out inn tp vdd sky130_fd_pr__pfet_01v8_lvt W={wi} L={li}
XM3 o1 o1 vss vss sky130_fd_pr__nfet_01v8 W={wl} L={ll}
XM4 out o1 vss vss sky130_fd_pr__nfet_01v8 W={wl} L={ll}
* tail: pbias mirror W=2 L=0.5 -> 10 uA
XM5 tp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
.ends

* ---- cp ----
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 cp_en preset vs0 vs1 vs2 vs3 vs4 t0 t1 t2 t3 t4 t5 t6 t7 t8
+ t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi nbias pbias vctrl vcz vc_lo vc_hi vdd vss

* -- reference: Iref = t0 / Ru = 0.675 V / 99 kOhm = 6.8 uA at 1.8 V, Iunit = Iref / 2 = 3.4 uA --
* Mref: 2 pump units (W=8 L=1 each, |Vov| ~ 0.2 V for headroom at vctrl = 0.75 vdd, 1.71 V)
XMrb rs vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2
XMref x pr rs vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=2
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
XRu20 ru20 ru21 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRu21 ru21 vss vss sky130_fd_pr__res_high_po_1p41 L=18.3
* op-amp: x against t0 (0.675 V: pfet_lvt input has headroom); pr up = less Iref
Xaref x t0 pr pbias vdd vss cp_otap
* Miller 1 pF pr -> x with Rz 9 kOhm (~1/gm of Mref, 80 uA/V) cancelling the right-half-plane zero;
* unity gain ~ gm1 / Cc ~ 5 MHz below the pr pole gm(Mref)/C(pr, 1.4 pF) ~ 10 MHz
XCref pr czr sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XRzr1 czr czr1 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRzr2 czr1 x vss sky130_fd_pr__res_high_po_1p41 L=18.3

* -- code inverters (the up legs' bit switches are pfets) --
Xib0 icp0 icpb0 vdd vss cp_inv
Xib1 icp1 icpb1 vdd vss cp_inv
Xib2 icp2 icpb2 vdd vss cp_inv
Xib3 icp3 icpb3 vdd vss cp_inv
Xien cp_en enb vdd vss cp_inv

* -- up sources: bit k = 2^k units (m), unit pfet W=8 L=1 at 3.4 uA; bit switch W=1 L=0.15 a unit --
XMpb0 sp0 icpb0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XMpu0 ps pr sp0 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=1
XMpb1 sp1 icpb1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2
XMpu1 ps pr sp1 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=2
XMpb2 sp2 icpb2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4
XMpu2 ps pr sp2 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=4
XMpb3 sp3 icpb3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=8
XMpu3 ps pr sp3 vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=8
* steering: W=4 for 51 uA (code 15) at ~20 mV; dummy side mirrors the out side
XMpo pe upb ps vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMpd pd2 up ps vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
* on copy of XMpe in the dummy path: ps sits at the same voltage in both states (its ~0.1 pF of unit
* drains would otherwise share charge with vctrl at every switching)
XMpd2 d vss pd2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMpd2n d vdd pd2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* enable: a transmission gate, off at cp_en = 0 (output high impedance); a lone pfet left pe floating
* near 1 V at vctrl < 0.6 V and leaking its charge into vctrl for ~10 ns after each pulse
XMpe vctrl enb pe vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMpen vctrl cp_en pe vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* disabled: the up current goes to the dummy whatever up is, so XMpe sees Vds ~ 0 (leakage <= 1 nA)
XMpx d cp_en ps vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15

* -- down sinks: unit nfet W=1 L=4 (Vov ~ 0.3 V puts ng ~ 1.0 V, inside the op-amp's output range at
*    vctrl = 0.75 vdd); bit switch W=0.5 L=0.15 a unit --
XMnb0 sn0 icp0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XMnu0 ns ng sn0 vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XMnb1 sn1 icp1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2
XMnu1 ns ng sn1 vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=2
XMnb2 sn2 icp2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=4
XMnu2 ns ng sn2 vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=4
XMnb3 sn3 icp3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=8
XMnu3 ns ng sn3 vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8
XMno ne dn ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnd nd2 dnb ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnd2 d vdd nd2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnd2p d vss nd2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
* enable: transmission gate (a lone nfet floats ne at vctrl > 1.2 V)
XMne vctrl cp_en ne vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMnep vctrl enb ne vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XMnx d enb ns vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15

* -- replica: 4 up units into 4 down units at node r, every series switch copied on (W x 4/15) --
XMrpb rsp vss vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=4
XMrpu rps pr rsp vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=4
XMrpo rpe vss rps vdd sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XMrpe r vss rpe vdd sky130_fd_pr__pfet_01v8 W=1.07 L=0.15
XMrne r vdd rne vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.15
XMrno rne vdd rns vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.15
XMrnu rns ng rsn vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=4
XMrnb rsn vdd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=4
* replica op-amp: r against vctrl, ng up = more down current; both input types for 0.25..0.75 vdd
Xarn r vctrl ng nbias vdd vss cp_otan
Xarp r vctrl ng pbias vdd vss cp_otap
* Miller 2 pF ng -> r with Rz 9 kOhm (~1/gm of the replica sinks): unity gain ~ 5 MHz below
* gm(replica, ~140 uA/V) / C(ng, ~0.8 pF) ~ 28 MHz
XCrep ng czn sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XRzn1 czn czn1 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XRzn2 czn1 r vss sky130_fd_pr__res_high_po_1p41 L=18.3

* -- dummy node d held at vctrl: unity buffer, both input types, 2 x 10 uA; 1 pF holds d through
*    a pulse (27 uA x 1 ns -> 27 mV) --
* L=4 (gain ~ 300): the follower's error (~ (1 V - vctrl)/gain) times ~0.1 pF at ps and ns is charge
* into vctrl at every pulse; L=1 gave 10 mV and 0.85 fC (note 030)
Xadn vctrl d d nbias vdd vss cp_otan wi=8 li=4 wl=16 ll=4
Xadp vctrl d d pbias vdd vss cp_otap wi=16 li=4 wl=4 ll=4
XCd d vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* -- preset: tap tree (vs0 first), buffer, switches --
Xiv0 vs0 vsb0 vdd vss cp_inv
Xiv1 vs1 vsb1 vdd vss cp_inv
Xiv2 vs2 vsb2 vdd vss cp_inv
Xiv3 vs3 vsb3 vdd vss cp_inv
Xiv4 vs4 vsb4 vdd vss cp_inv
Xipr preset presetb vdd vss cp_inv
Xma0 t0 t1 a0 vs0 vsb0 vdd vss cp_mux
Xma1 t2 t3 a1 vs0 vsb0 vdd vss cp_mux
Xma2 t4 t5 a2 vs0 vsb0 vdd vss cp_mux
Xma3 t6 t7 a3 vs0 vsb0 vdd vss cp_mux
Xma4 t8 t9 a4 vs0 vsb0 vdd vss cp_mux
Xma5 t10 t11 a5 vs0 vsb0 vdd vss cp_mux
Xma6 t12 t13 a6 vs0 vsb0 vdd vss cp_mux
Xma7 t14 t15 a7 vs0 vsb0 vdd vss cp_mux
Xmb0 a0 a1 b0 vs1 vsb1 vdd vss cp_mux
Xmb1 a2 a3 b1 vs1 vsb1 vdd vss cp_mux
Xmb2 a4 a5 b2 vs1 vsb1 vdd vss cp_mux
Xmb3 a6 a7 b3 vs1 vsb1 vdd vss cp_mux
Xmc0 b0 b1 c0 vs2 vsb2 vdd vss cp_mux
Xmc1 b2 b3 c1 vs2 vsb2 vdd vss cp_mux
Xmd0 c0 c1 d0 vs3 vsb3 vdd vss cp_mux
Xme0 d0 t16 tsel vs4 vsb4 vdd vss cp_mux
* preset buffer: unity follower, 2 x 120 uA tails (>= 100 uA into C1, R6) on only while preset = 1;
* nfet_lvt and pfet_lvt inputs cover the taps 0.375..0.625 vdd at 1.71 V
XM1pn o1n tsel tnp vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5
XM2pn po po tnp vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5
XM3pn o1n o1n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5
XM4pn po o1n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5
XM5pn tnp nbias tnps vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=12
XM6pn tnps preset vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
XM1pp o1p tsel tpp vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5
XM2pp po po tpp vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5
XM3pp o1p o1p vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5
XM4pp po o1p vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5
XM5pp tpp pbias tpps vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=12
XM6pp tpps presetb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
* output switch to C1's plate and the switch shorting R: W=8/16, ~0.5 kOhm against R = 18 kOhm
XMsn po preset vcz vss sky130_fd_pr__nfet_01v8 W=8 L=0.15
XMsp po presetb vcz vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15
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
