* GATE CELLS
* private to pcount (pc_ prefix)
* inverter: N 0.42 / P 0.84 (min width; P twice for the hole mobility)
.subckt pc_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends pc_inv
* output driver inverter: N 1 / P 2, drives fb into the PFD, the logic and ~20 fF of wire (estimate).
.subckt pc_invx a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends pc_invx
* NAND3: three in series: N 0.84 (3 x 0.42 min would be 3x slower); P 0.84.
.subckt pc_nand3 a b c y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 y a n1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN2 n1 b n2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN3 n2 c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends pc_nand3
* NAND2: two in series: N 0.84 (twice the inverter's 0.42); P 0.84
.subckt pc_nand2 a b y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN1 y a n1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN2 n1 b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends pc_nand2
* NOR2: two P in series: P 1.68 (twice the inverter's 0.84); N 0.42.
.subckt pc_nor2 a b y vdd vss
XP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP2 y b n1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XN1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends pc_nor2
* AOI22: y = not(a1 a2 + b1 b2); stacks of two: N 0.84, P 1.68 (twice the inverter's sizes).
.subckt pc_aoi22 a1 a2 b1 b2 y vdd vss
XP1 n1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP2 n1 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP3 y b1 n1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP4 y b2 n1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XN1 y a1 na vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN2 na a2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN3 y b1 nb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN4 nb b2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends pc_aoi22
* TSPC flip-flop, rising edge of ck: q (dynamic, hold while ck low) = not(db) sampled at the edge.
* W = 1 throughout: the evaluating stacks of two must discharge ~3 fF in ~50 ps at ss_hot (1.2 GHz toggle).
.subckt pc_tspc db ck q vdd vss
XT1 s1 db vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT2 n1 ck s1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT3 n1 db vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XT4 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT5 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT6 s2 ck vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT8 q ck s3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT9 s3 n2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends pc_tspc

.subckt pcount c2 m0 m1 m2 hold fb vdd vss

* HOLD
* hold = 1 gates ck low and clears the state to 0; the first rising edge of c2 after release steps
* 0 -> 7, so fb rises on it (then every M edges); holdb: minimum inverter
XHB hold holdb vdd vss pc_inv
* clear: with ck held low each n2 is precharged and the stage-3 devices are off, so a minimum nfet
* holds each dynamic state node low against nothing but leakage
XCL0 qd0 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCL1 qd1 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCL2 qd2 hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* CLOCK
* a NAND with holdb then the driver shield c2 from the 12 clocked gates (~15 fF); driver N 1 / P 2
XCK1 c2 holdb ckb vdd vss pc_nand2
XCK2 ckb ck vdd vss pc_invx

* STATE
* 3-bit synchronous down counter of TSPC flip-flops: m, m-1, .., 0, 7, 6, 5, and at state 5 (terminal
* count) m again: M = m + 4 states with no adder; m is read only at the load and every state reaches
* 5 within 8 clocks, so a change of m can't lock the counter up
* D input is the complement of the next state, the dynamic output qd is the state
XF0 nx0 ck qd0 vdd vss pc_tspc
XF1 nx1 ck qd1 vdd vss pc_tspc
XF2 nx2 ck qd2 vdd vss pc_tspc
* static copies: qb = not state, q = state (the dynamic node drives one small inverter only)
XQB0 qd0 qb0 vdd vss pc_inv
XQB1 qd1 qb1 vdd vss pc_inv
XQB2 qd2 qb2 vdd vss pc_inv
XQ0 qb0 q0 vdd vss pc_inv
XQ1 qb1 q1 vdd vss pc_inv
XQ2 qb2 q2 vdd vss pc_inv

* NEXT STATE
* terminal count: state 5 = q2 qb1 q0
XTC qb1 q2 q0 tcb vdd vss pc_nand3
XTCI tcb tc vdd vss pc_inv
* decrement: dec0 = qb0; dec1 = q1 xnor q0; dec2 = q2 xor (qb1 qb0)
XD1 q1 qb0 qb1 q0 dec1 vdd vss pc_aoi22
XNO q1 q0 z vdd vss pc_nor2
XNOI z zb vdd vss pc_inv
XD2 q2 z qb2 zb dec2 vdd vss pc_aoi22
* load multiplexers: nx = not(tc m + tcb dec), the complement of the next state
XL0 tc m0 tcb qb0 nx0 vdd vss pc_aoi22
XL1 tc m1 tcb dec1 nx1 vdd vss pc_aoi22
XL2 tc m2 tcb dec2 nx2 vdd vss pc_aoi22

* OUTPUT
* fb = q2 through the driver: it rises only on the step 0 -> 7, once a cycle, straight from a
* flip-flop, so it can't glitch (high >= 3 and low >= 1 clock periods in every sequence)
XFB qb2 fb vdd vss pc_invx
.ends pcount
