* scfl_delay: one inverting source-coupled (SCFL-style) delay cell of the kagero-clk interpolating ring.
* Ports: inp inn  differential input (common mode ~ vdd - 0.23 V, swing 0.45 V each side)
*        outp outn differential output, inverting (inp high -> outp low); swing I*RL ~ 0.45 V below vdd
*        nbias    tail gate from bias (diode nfet_01v8 W=1 L=0.5 at 10 uA)
*        vdd vss  supplies
* Diffusion areas follow the kit's nf=1 layout (0.29 um contacted diffusion) so junction loads are counted.
.subckt scfl_delay inp inn outp outn nbias vdd vss
* pair: lvt for headroom at 1.71 V (input cm 1.48 V, tail node must stay above 0.25 V);
* W=8 L=0.3: Vov ~ 0.14 V at 80 uA, full steering at 0.2 V < 0.45 V input swing; L = 2x minimum
* against flicker; W (gate and junction load) also sets the bare node to ~44 fF, 0.65 of bare with wires (R2)
XM1 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 outn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 16 copies (m=16) of the 10 uA bias diode W=1 L=0.5 = 160 uA; 5 stages x 160 uA = 0.8 mA ring budget;
* m, not W=16: sky130's narrow-width Vth shift makes W=16 carry ~25 % more than 16 x W=1
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
* loads: RL = 2.8 kOhm (409 Ohm head + 325 Ohm/sq x (4.82+0.25)/0.69) -> swing 160 uA x 2.8 k = 0.45 V
XR1 vdd outp vss sky130_fd_pr__res_high_po_0p69 L=4.82
XR2 vdd outn vss sky130_fd_pr__res_high_po_0p69 L=4.82
.ends scfl_delay
