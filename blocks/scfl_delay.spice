.subckt scfl_delay inp inn outp outn nbias vdd vss

* PAIR
* lvt for headroom at 1.71 V: input cm 1.48 V, tail node above 0.25 V
* W=8: Vov ~ 0.14 V at 80 uA, full steering at 0.2 V of the 0.45 V swing; sets the 44 fF bare node (R2)
* L=0.3: 2x minimum against flicker
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TAIL
* m=16 bias units = 160 uA; m, not W=16: narrow-width Vth shift gave +25 %
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16

* LOADS
* RL = 2.8 kOhm (409 Ohm head + 325 Ohm/sq x 5.07/0.69): 0.45 V swing at 160 uA
XR1 vdd outp vss sky130_fd_pr__res_high_po_0p69 L=4.82
XR2 vdd outn vss sky130_fd_pr__res_high_po_0p69 L=4.82
.ends scfl_delay
