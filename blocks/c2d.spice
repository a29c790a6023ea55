.subckt c2d vctrl v50 nbias ap an vdd vss

* INPUT PAIR
* lvt W=16: least Vgs (0.62 V at 40 uA), so the vctrl side's tail stays saturated down to about v25
* L=0.5 against flicker: its noise is alpha noise
XM1 da vctrl sa vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 db v50 sb vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SPLIT TAILS
* m=4 bias units = 40 uA each; m, not W: narrow-width Vth shift
XM3 sa nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XM4 sb nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* DEGENERATION
* 10 kOhm (717 Ohm head + 325 Ohm/sq x 9.31/0.326) + 2/gm 2.5 kOhm: alpha 0.73 -> 0.31 over the middle half
XRd sa sb vss sky130_fd_pr__res_high_po_0p35 L=9.06

* PFET DIODES AND MIRRORS
* lvt W=20 L=0.35: |Vgs| 0.49 V tt, 0.72 V sf_cold at 40 uA; pfet_01v8 needs 1.15-1.3 V
* keeps da/db >= 1.0 V, the vctrl device saturated at 0.75 vdd
XMP1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* crossed 1:1: v50 side feeds ap, vctrl side feeds an
XMP3 ap db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 an da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* REPLICA DIODES
* lvt W=8 L=0.5 at 40 uA: the mux steering pair's density (W=16 at 80 uA), so alpha = I(v50 side)/80 uA
XMN1 ap ap cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 an an cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 3 kOhm (409 Ohm head + 325 Ohm/sq x 5.5/0.69): common source at 0.24 V, the mux tail's headroom
XRcs cs vss vss sky130_fd_pr__res_high_po_0p69 L=5.25

* AP/AN FILTER
* 100 fF on ~2 kOhm: pole ~ 0.8 GHz, keeps the ring's ripple off alpha
XC1 ap vss sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XC2 an vss sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
.ends c2d
