.subckt div2 rp rn nbias hold c2 vdd vss

* INPUT PAIR
* lvt W=2 straight on rp/rn (Cin 2.8 fF a side): its tail node sits at 0.54-0.98 V over the corners
* and the 0.45 V differential turns the off side (nearly) off; no followers (note 040)
XM1 da rp tp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XM2 db rn tp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
* tail: W=8 -> 80 uA (headroom ~1 V)
XMT3 tp nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5

* PUSH-PULL OUTPUT
* o1 swings rail to rail whatever the tail node does (a mirror-loaded pair stops at its tail node)
* diode loads: W=6 at 80 uA keeps Vsg low (~0.65 V) so the pair's drains stay near its tail node
XM3 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35
XM4 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35
* pull-up: x2 of side a (160 uA) slews ~5 fF on o1 by 0.9 V in ~30 ps
XM5 o1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35
* side b turned down: x1 into an nfet diode, then x2 pull-down (160 uA)
XM6 dn db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35
XM7 dn dn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM8 o1 dn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15

* HOLD
* hold = 1 gates c1 low and clears q: c2 low; after release c2 rises at the first rising edge of o1
* holdb: minimum inverter, loads hold with ~2 fF
XH1P holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XH1N holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* SQUARING
* first stage a NAND of o1 and holdb: series nfets W=1 (the 0.5 of an inverter, doubled), pfets
* W=1; o1 sees 2 um of gate against 1.5 um for an inverter
XI1P c1b o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XI1Q c1b holdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XI1N c1b o1 s0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XI1M s0 holdb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
* second stage drives the TSPC clock (4 gates)
XI2P c1 c1b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XI2N c1 c1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15

* TSPC DIVIDE-BY-2
* rising edge of c1, q = not(d) at each edge, d = q; W = 1 throughout (stacks of two discharge ~3 fF
* in ~50 ps: toggles to 2.4 GHz at ss_hot, 3.2 GHz at the other corners); stage 1's lone nfet 0.5
* against its two series pfets
* stage 1 (transparent while c1 low): n1 = not d
XT1 s1 q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT2 n1 c1 s1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT3 n1 q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
* stage 2 (precharge while c1 low, evaluate while high): n2 = not n1
XT4 n2 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT5 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT6 s2 c1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
* stage 3 (evaluate while high): q = not n2
XT7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XT8 q c1 s3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XT9 s3 n2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
* clear: with c1 held low n2 is precharged and XT7, XT8 are off, so a minimum nfet holds q low
* against nothing but leakage
XTC q hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* OUTPUT BUFFER
* small first inverter loads the dynamic node q lightly; second drives pcount (~15 fF)
XB1P qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB1N qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB2P c2 qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XB2N c2 qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends div2
