.subckt scfl_mux fp fn sp sn ap an outp outn nbias vdd vss

* INPUT PAIRS
* the delay cell's pair (lvt W=8 L=0.3 m=2): either path has the cell's gain and input load
XM1 outp fp sf vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XM2 outn fn sf vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XM3 outp sp ss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XM4 outn sn ss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2

* STEERING PAIR
* lvt W=16: Vov ~ 0.13 V at 80 uA a unit, tail node 0.31 V with ap/an at 1.0 V (tt); m=2 as the cells
* twice c2d's replica diodes (W=8 at 40 uA), so alpha follows c2d's current split
* L=0.5 against flicker: its noise is frequency noise
XM5 sf an st vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
XM6 ss ap st vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2

* TAIL
* m=32 bias units = 320 uA, as a delay cell: 0.45 V swing at every alpha
XM7 st nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32

* LOADS
* RL = 1.4 kOhm as in scfl_delay
XR1 vdd outp vss sky130_fd_pr__res_high_po_1p41 L=4.86
XR2 vdd outn vss sky130_fd_pr__res_high_po_1p41 L=4.86
.ends scfl_mux
