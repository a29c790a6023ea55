.include scfl_delay.spice
.include scfl_mux.spice
.include band_bank.spice

.subckt ring_core ap an b0 b1 b2 b3 nbias rp rn vdd vss

* MUX AND DELAY CELLS
* fast loop: mux, cells 1-2 (3 inversions); slow loop: mux, cells 1-4 (5 inversions)
Xmux c2p c2n c4p c4n ap an mp mn nbias vdd vss scfl_mux
X1 mp mn rp rn nbias vdd vss scfl_delay
X2 rp rn c2p c2n nbias vdd vss scfl_delay
X3 c2p c2n c3p c3n nbias vdd vss scfl_delay
X4 c3p c3n c4p c4n nbias vdd vss scfl_delay

* BAND BANK
* one on every stage output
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

* WIRE-LOAD ESTIMATES
* 48 fF a node: 0.63 of bare speed, 999 against 1583 MHz (R2); 2x with the cells (note 242)
* replaced by the extraction once the core is drawn
CWmp mp vss 48f
CWmn mn vss 48f
CW1p rp vss 48f
CW1n rn vss 48f
CW2p c2p vss 48f
CW2n c2n vss 48f
CW3p c3p vss 48f
CW3n c3n vss 48f
CW4p c4p vss 48f
CW4n c4n vss 48f
.ends ring_core
