* div2: differential-to-CMOS input stage and TSPC divide-by-2 of the ring's output.
* Ports: rp rn  (ring's differential output, common mode ~ vdd - 0.23 V, +-0.45 V differential,
*               up to ~1.8 GHz at ff_cold),
*        nbias  (tail gate from bias: 10 uA per W=1 L=0.5 nfet_01v8),
*        c2     (CMOS clock at half the ring frequency, rising edge per two ring periods, to pcount),
*        vdd vss.
* Path: an lvt pair takes rp/rn straight (its tail node sits ~0.6-1.0 V below the ring's common mode)
* and steers its tail into two pfet_01v8_lvt diodes, whose mirrors (one turned down by an nfet mirror)
* push and pull o1 rail to rail (note 040); two inverters square o1 into c1; a 9-transistor TSPC
* flip-flop with its output fed back to D divides c1 by 2; two inverters buffer c2.
* Input load on rp/rn: 2.8 fF a side, small signal at the ring's common mode (tt, 2026-12-20).
* Current 0.30 mA at a 1.41 GHz ring (divider bench, tt, 2026-12-20), 80 uA of it the tail.
.subckt div2 rp rn nbias c2 vdd vss
* -- pair straight on rp/rn: lvt W=2 (Cin 2.8 fF a side); at the ring's common mode its tail node sits
*    at 0.54-0.98 V over the corners and the 0.45 V differential turns the off side (nearly) off
XM1 da rp tp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
XM2 db rn tp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
* pair tail: W=8 -> 80 uA (headroom ~1 V)
XMT3 tp nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5
* -- push-pull current output: o1 swings rail to rail whatever the tail node does (a mirror-loaded pair
*    stops at its tail node, 0.54-0.98 V here; note 040)
* diode loads: W=6 at 80 uA keeps Vsg low (~0.65 V) so the pair's drains stay near its tail node
XM3 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35
XM4 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35
* pull-up: x2 of side a (160 uA) slews ~5 fF on o1 by 0.9 V in ~30 ps
XM5 o1 da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35
* side b turned down: x1 into an nfet diode, then x2 pull-down (160 uA)
XM6 dn db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35
XM7 dn dn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM8 o1 dn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
* -- squaring inverters: first one small (loads o1 lightly), second drives the TSPC clock (4 gates)
XI1P c1b o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XI1N c1b o1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI2P c1 c1b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XI2N c1 c1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
* -- TSPC divide-by-2 (positive edge of c1); q = not(d) at each rising edge, d = q
* W = 1 throughout (stacks of two discharge ~3 fF in ~50 ps: toggles to 2.4 GHz at ss_hot, 3.2 GHz at
* the other corners); stage 1's lone nfet 0.5 against its two series pfets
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
* -- output buffer: small first inverter loads the dynamic node q lightly; second drives pcount (~15 fF)
XB1P qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB1N qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB2P c2 qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XB2N c2 qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends div2
