* ring_core: the kagero-clk interpolating ring oscillator core (leaf cell).
* 4 inverting SCFL delay cells + an inverting current-steering mux; fast loop mux -> cell1 -> cell2 -> mux
* fast input (3 inversions), slow loop mux -> cell1..cell4 -> mux slow input (5 inversions);
* f = 1/(2[2 Td + Tmux + 2 alpha Td]). A 4-bit MIM bank on each of the 10 stage outputs sets the band.
* Ports: ap an        mux steering gates from c2d (alpha = slow share, rises with ap - an)
*        b0 b1 b2 b3  band bits, CMOS 0 / vdd, b0 = LSB; band 0 = no bank caps = fastest
*        nbias        tail bias gate (diode nfet_01v8 W=1 L=0.5 at 10 uA)
*        rp rn        ring output (cell 1 output, in both loops): the node div2 and outbuf load
*        vdd vss
* Current: 5 tails x 160 uA = 0.8 mA (0.79 mA at band 0, v50, tt: vco bench 2026-12-20 16:17 UTC).
.include scfl_delay.spice
.include scfl_mux.spice
.include band_bank.spice
.subckt ring_core ap an b0 b1 b2 b3 nbias rp rn vdd vss
Xmux c2p c2n c4p c4n ap an mp mn nbias vdd vss scfl_mux
X1 mp mn rp rn nbias vdd vss scfl_delay
X2 rp rn c2p c2n nbias vdd vss scfl_delay
X3 c2p c2n c3p c3n nbias vdd vss scfl_delay
X4 c3p c3n c4p c4n nbias vdd vss scfl_delay
* band bank on every stage output
XBmp mp b0 b1 b2 b3 vss band_bank
XBmn mn b0 b1 b2 b3 vss band_bank
XB1p rp b0 b1 b2 b3 vss band_bank
XB1n rn b0 b1 b2 b3 vss band_bank
XB2p c2p b0 b1 b2 b3 vss band_bank
XB2n c2n b0 b1 b2 b3 vss band_bank
XB3p c3p b0 b1 b2 b3 vss band_bank
XB3n c3n b0 b1 b2 b3 vss band_bank
XB4p c4p b0 b1 b2 b3 vss band_bank
XB4n c4n b0 b1 b2 b3 vss band_bank
* WIRE-LOAD ESTIMATES (not devices): routing capacitance of each stage output, sized so the schematic runs
* at ~0.65 of its bare speed (R2): 999 MHz with, 1583 MHz without (0.63; band 0, v50, tt, quick test with
* the stand-in bias, 2026-12-20). They go when the core is drawn and its extraction replaces them.
CWmp mp vss 24f
CWmn mn vss 24f
CW1p rp vss 24f
CW1n rn vss 24f
CW2p c2p vss 24f
CW2n c2n vss 24f
CW3p c3p vss 24f
CW3n c3n vss 24f
CW4p c4p vss 24f
CW4n c4n vss 24f
.ends ring_core
