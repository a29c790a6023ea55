* c2d: control-to-differential converter of kagero-clk. Turns vctrl against v50 into the gates ap/an
* of the ring mux's steering pair: alpha (slow share) 0.1 -> 0.9 as vctrl goes 0.75 -> 0.25 vdd, monotonic.
* A degenerated nfet pair splits 2 x 40 uA linearly in vctrl - v50; pfet mirrors copy the two branch
* currents into two lvt diodes with a common source, scaled replicas of the mux steering pair
* (half its W at half its current). A pair driven from such diodes splits its tail in the ratio of the
* diode currents, so alpha = I(v50 side) / 80 uA, linear in vctrl wherever the pair is.
* Ports: vctrl  loop control voltage (0.25..0.75 vdd), gate load only
*        v50    reference, ladder tap t8 = 0.5 vdd, gate load only
*        nbias  tail bias gate (diode nfet_01v8 W=1 L=0.5 at 10 uA)
*        ap an  outputs (diode gates, common mode ~ 1.0 V at tt); ap carries the v50-side current, so ap
*               rises as vctrl falls (slower ring)
*        vdd vss
* Current: 2 x 40 uA (pair) + 2 x 40 uA (diode branches) = 0.16 mA; 0.170 mA measured at tt with the bias
* block (the mirrors' output conductance; vco bench 2026-12-20 16:17 UTC).
* Transfer (DC, tt, stand-in bias): alpha 0.98 / 0.73 / 0.50 / 0.31 / 0.14 at vctrl = 0.25 / 0.375 / 0.5 /
* 0.625 / 0.75 vdd; below ~0.36 vdd the vctrl side's tail leaves saturation and alpha rises faster (monotonic).
.subckt c2d vctrl v50 nbias ap an vdd vss
* pair: lvt W=16 L=0.5, wide for the least Vgs (0.62 V at 40 uA with body bias: sources at 0.28 V at
* balance, tt), so the vctrl side's tail stays near saturation down to about v25; below it the tail
* leaves saturation (the faster alpha rise above); L=0.5 against flicker (its noise is alpha noise)
XM1 da vctrl sa vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 db v50 sb vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* split tails: m=4 copies of the bias diode W=1 L=0.5 = 40 uA each (m, not W: narrow-width Vth shift)
XM3 sa nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XM4 sb nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* degeneration: Rdeg = 10 kOhm (717 Ohm head + 325 Ohm/sq x (9.06+0.25)/0.326); with 2/gm ~ 2.5 kOhm,
* dI = dV/12.5 kOhm: +0.45 V (0.75 vdd) -> +29 uA -> alpha ~0.14; the middle half spans alpha 0.73..0.31
XRd sa sb vss sky130_fd_pr__res_high_po_0p35 L=9.06
* pfet diodes take the pair's drain currents: lvt W=20 L=0.35 for the least |Vgs| (0.49 V tt, 0.72 V
* sf_cold at 40 uA; pfet_01v8 needs 1.15-1.3 V), so da/db sit >= 1.0 V and the vctrl device stays
* saturated at vctrl = 0.75 vdd (1.28-1.42 V gate, Vgd < Vth)
XMP1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1:1 mirrors, crossed: the v50-side current feeds ap, the vctrl-side current feeds an
XMP3 ap db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 an da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica diodes: lvt W=8 L=0.5 at 40 uA, the current density of the mux steering pair (W=16 L=0.5 at 80 uA)
XMN1 ap ap cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 an an cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* common source lifted to 80 uA x 3 kOhm = 0.24 V (409 Ohm head + 325 Ohm/sq x (5.25+0.25)/0.69): the
* steering pair's source then sits at ~0.24 V too, the mux tail's headroom, and both see the same body bias
XRcs cs vss vss sky130_fd_pr__res_high_po_0p69 L=5.25
* ap/an filter: 100 fF MIM each on the diodes' ~2 kOhm -> pole ~ 0.8 GHz; keeps the ring's ripple coupled
* back through the steering pair's gates off alpha
XC1 ap vss sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XC2 an vss sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
.ends c2d
