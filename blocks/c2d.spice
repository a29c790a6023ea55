.subckt c2d vctrl v50 nbias ap an vdd vss

* INPUT PAIR
* lvt W=16: least Vgs (0.62 V at 40 uA a unit), so the vctrl side's tail stays saturated down to about v25
* L=0.5 against flicker: its noise is alpha noise
* m=4: the whole block at 4x current and 1/4 impedance, alpha noise halved (note 241)
XM1 da vctrl sa vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
XM2 db v50 sb vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4

* LOCAL TAIL BIAS
* the tails' gates (2.4 pF, triode at v25) follow vctrl; on the filtered nbias (2 MOhm) that charge
* stayed for ~10 us and moved every ring tail (note 246); a local diode (~2.5 kOhm) takes it in ns
* XB1: the tails' stack, 20 wide, at a fixed drain: 41 uA from nbias, gate area against flicker
XB1a nbp nbias nb1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XB1b nb1 nbias nb2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XB1c nb2 nbias nb3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XB1d nb3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
* pfet mirror 1:1, W=4 L=1 x4 against flicker
XB2 nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XB3 nbc nbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* XB4: the same stack as diode: the tails (72 wide) carry 3.6 x its current
XB4a nbc nbc nc1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XB4b nc1 nbc nc2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XB4c nc2 nbc nc3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XB4d nc3 nbc vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20

* SPLIT TAILS
* stacks of four bias units in series, 72 wide: 144 um2 of gate a tail against the former 2, since
* their flicker went straight into alpha (note 241); units, not one long device, so the ratio to the
* diode holds over the corners (a W=4 L=4 tail gave 4.1x at tt and 5.3x at fs_cold)
* m=72: 145 uA a tail at tt, 4.0-4.1 x the former tail's current at every corner
XM3a sa nbc ta1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72
XM3b ta1 nbc ta2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72
XM3c ta2 nbc ta3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72
XM3d ta3 nbc vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72
XM4a sb nbc tb1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72
XM4b tb1 nbc tb2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72
XM4c tb2 nbc tb3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72
XM4d tb3 nbc vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72

* DEGENERATION
* 2.5 kOhm (1/4 of the former 10 kOhm, 1p41 wide) + 2/gm: alpha 0.73 -> 0.31 over the middle half
XRd sa sb vss sky130_fd_pr__res_high_po_1p41 L=9.6

* PFET DIODES AND MIRRORS
* lvt W=20 L=0.35: |Vgs| 0.49 V tt, 0.72 V sf_cold at 40 uA a unit; pfet_01v8 needs 1.15-1.3 V
* keeps da/db >= 1.0 V, the vctrl device saturated at 0.75 vdd; m=4 with the pair
XMP1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4
XMP2 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4
* crossed 1:1: v50 side feeds ap, vctrl side feeds an
XMP3 ap db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4
XMP4 an da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4

* REPLICA DIODES
* lvt W=8 L=0.5 at 40 uA a unit: the mux steering pair's density (W=16 at 80 uA a unit),
* so alpha = I(v50 side)/(both); m=4 quarters the impedance on ap/an
XMN1 ap ap cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMN2 an an cs vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* 750 Ohm (2p85 wide) at 4 x 80 uA: common source at 0.24 V, the mux tail's headroom
XRcs cs vss vss sky130_fd_pr__res_high_po_2p85 L=5.32

* AP/AN FILTER
* 100 fF on ~0.4 kOhm: pole ~1 GHz with the replica and mux gates, keeps the ring's ripple off alpha
XC1 ap vss sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
XC2 an vss sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
.ends c2d
