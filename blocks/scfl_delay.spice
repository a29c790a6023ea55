.subckt scfl_delay inp inn outp outn nbias vdd vss

* PAIR
* lvt for headroom at 1.71 V: input cm 1.48 V, tail node above 0.25 V
* W=8: Vov ~ 0.14 V at 80 uA a unit, full steering at 0.2 V of the 0.45 V swing; sets the bare node (R2)
* L=0.3: 2x minimum against flicker
* m=2: the cell at 2x current, 1/2 load, 2x node capacitance: same delay, 3 dB less phase noise (note 242)
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XM2 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* TAIL
* m=32 bias units = 320 uA; m, not W=16: narrow-width Vth shift gave +25 %
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32

* LOADS
* RL = 1.4 kOhm (1p41 wide, L=4.86): 0.45 V swing at 320 uA
XR1 vdd outp vss sky130_fd_pr__res_high_po_1p41 L=4.86
XR2 vdd outn vss sky130_fd_pr__res_high_po_1p41 L=4.86
.ends scfl_delay
