* scfl_mux: inverting differential current-steering mux of the kagero-clk interpolating ring.
* Two input pairs share the load resistors; a steering pair splits the tail between them:
* alpha = share of the tail in the slow pair, set by ap (slow side) against an (fast side).
* Ports: fp fn  fast input (from delay cell 2), sp sn  slow input (from delay cell 4)
*        ap an  steering gates from c2d's replica diodes (common mode ~ 1.0 V at tt, ~ +-0.1 V differential)
*        outp outn output, inverting (fp/sp high -> outp low), swing 0.45 V below vdd
*        nbias  tail gate from bias;  vdd vss supplies
.subckt scfl_mux fp fn sp sn ap an outp outn nbias vdd vss
* input pairs: same size as the delay cell's pair (W=8 L=0.3 lvt) so either path alone has the cell's
* gain and the fast and slow inputs present the cell's load to cells 2 and 4
XM1 outp fp sf vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 outn fn sf vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 outp sp ss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 outn sn ss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* steering pair: lvt W=16 L=0.5: Vov ~ 0.13 V at 80 uA: with ap/an at ~1.0 V the tail node sits at 0.31 V
* and the drains (input pairs' sources, 0.86 V) keep it saturated (tt, DC); c2d drives it from replica
* diodes of half its W, so alpha follows c2d's current split;
* L=0.5 against flicker (its noise is alpha noise, i.e. frequency noise)
XM5 sf an st vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM6 ss ap st vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail: m=16 copies of the bias diode = 160 uA, the same as a delay cell, so the output swing is 0.45 V at every alpha
XM7 st nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
* loads: RL = 2.8 kOhm as in scfl_delay (0.45 V swing at 160 uA)
XR1 vdd outp vss sky130_fd_pr__res_high_po_0p69 L=4.82
XR2 vdd outn vss sky130_fd_pr__res_high_po_0p69 L=4.82
.ends scfl_mux
