* SUBCIRCUITS
.subckt pfd_inv a y vdd vss wn=0.42 wp=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends
* 2-input NOR: pfets stacked, so 2x the inverter's pfet width to keep rise = fall
.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=2
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XMPB y b m vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends
* 3-input NOR: 3 stacked pfets at 3x
.subckt pfd_nor3 a b c y vdd vss wn=0.42 wp=3
XMNA y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMNB y b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMNC y c vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends
* 2-input NAND: nfets stacked at 2x
.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=1
XMNA y a m vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMNB m b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends

* resettable flip-flop, D = vdd, rising edge; q = 1 after clk rises, 0 while/after rst
.subckt pfd_ff clk rst q vdd vss
* clkb for the slave's set: one inverter, the first of the 4 gates from clk to q
Xi0 clk clkb vdd vss pfd_inv wn=0.42 wp=1
* master: set while clk low and rst low, cleared by rst, holds while clk high
Xs clk rst s vdd vss pfd_nor2
Xm1 rst mb m vdd vss pfd_nor2
Xm2 s m mb vdd vss pfd_nor2
* slave: set by clk & m & !rst (= NOR(clkb, mb, rst)), cleared by rst; rst enters s2 directly,
* since through m, mb it came 12 ps after rst had ended and q could set again (pfd bench, tt);
* 1.5x on the clk-to-q path for speed
Xs2 clkb mb rst s2 vdd vss pfd_nor3 wn=0.63 wp=4.5
Xq1 s2 q qb vdd vss pfd_nor2 wn=0.63 wp=3
Xq2 rst qb q vdd vss pfd_nor2 wn=1 wp=3
.ends

* complementary split: o = q (2 inverters), ob = not q (pass gate + inverter); the always-on pass
* gate stands in for the first inverter's delay; weak cross-coupled pair pins the crossing
.subckt pfd_split q o ob vdd vss
Xa q na vdd vss pfd_inv wn=0.42 wp=1
Xo na o vdd vss pfd_inv wn=1 wp=2.4
XTN q vdd nb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP q vss nb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
Xob nb ob vdd vss pfd_inv wn=1 wp=2.4
* crossing lock: 0.42/0.42 inverters, about 1/4 of the drivers
Xk1 o ob vdd vss pfd_inv wn=0.42 wp=0.42
Xk2 ob o vdd vss pfd_inv wn=0.42 wp=0.42
.ends

* static negative-edge D flip-flop (pass-gate master-slave); ck = clock, ckb its complement
.subckt pfd_dffn d ck ckb q vdd vss
* master transparent while ck high
XT1N d ck m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT1P d ckb m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Xi1 m mb vdd vss pfd_inv
Xf1 mb mf vdd vss pfd_inv wn=0.42 wp=0.42
XT2N mf ckb m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT2P mf ck m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* slave transparent while ck low
XT3N mb ckb s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT3P mb ck s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Xi2 s q vdd vss pfd_inv
Xf2 q sf vdd vss pfd_inv wn=0.42 wp=0.42
XT4N sf ck s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT4P sf ckb s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends

.subckt pfd ref fb up upb dn dnb pfd_wide vdd vss
* INPUT BUFFERS
* identical for ref and fb: matched input paths (static phase error)
Xir1 ref refb vdd vss pfd_inv wn=0.84 wp=2
Xir2 refb refi vdd vss pfd_inv wn=0.84 wp=2
Xif1 fb fbb vdd vss pfd_inv wn=0.84 wp=2
Xif2 fbb fbi vdd vss pfd_inv wn=0.84 wp=2
* refb also clocks the pfd_wide logic through its own inverter; fb gets the same dummy load
Xrw refb refw vdd vss pfd_inv wn=0.42 wp=1
Xfw fbb fbw vdd vss pfd_inv wn=0.42 wp=1

* FLIP-FLOPS
Xffu refi rst qu vdd vss pfd_ff
Xffd fbi rst qd vdd vss pfd_ff

* RESET
* AND(qu, qd); the pulse on up/dn is NAND + rst driver + NOR to q + the split, about 190 ps
* at tt; two more inverters here made it 250 ps (pfd bench, tt, first cut)
* NAND 1x, rst driver 4x: rst drives 2 x 3 NOR inputs (about 12 fF)
* two half NANDs with the inputs swapped: qu and qd see the same stack position (the single NAND
* made up 0.6 ps wider than dn at zero phase error, pfd bench, tt)
Xna qu qd rb0 vdd vss pfd_nand2 wn=0.42 wp=0.5
Xnb qd qu rb0 vdd vss pfd_nand2 wn=0.42 wp=0.5
Xd3 rb0 rst vdd vss pfd_inv wn=2 wp=5

* OUTPUTS
* up/upb, dn/dnb from one split cell each (matched)
Xsu qu up upb vdd vss pfd_split
Xsd qd dn dnb vdd vss pfd_split

* PFD_WIDE
* lead of one output over the other, held 0.5 ns
* a1 = up & !dn, a2 = dn & !up; each output sees one NOR input (matched loads)
Xa1 upb dn a1 vdd vss pfd_nor2
Xa2 dnb up a2 vdd vss pfd_nor2
* xb = 0 while either leads
Xx a1 a2 xb vdd vss pfd_nor2
Xxi xb x vdd vss pfd_inv
* RC timer: c falls through Rt into xb while x is high; Rt*Ct sets the time to the w inverter's
* threshold (0.45 vdd: t = Rt Ct ln(1/0.45) = 0.8 Rt Ct); Rt 6.4 kOhm with Ct 50 fF: a 0.5 ns lead
* leaves c at 0.82 V, 0.6 ns fires (L=8 fired only at 0.7-0.8 ns); mp resets c at once when x falls
XRt c xb vss sky130_fd_pr__res_high_po_0p35 L=5.5
XCt c vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMrs c x vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
Xw c w vdd vss pfd_inv
* seen: NOR latch set by w, cleared by clr after the falling edge of ref has been sampled
Xl1 clr seenb seen vdd vss pfd_nor2
Xl2 w seen seenb vdd vss pfd_nor2
* clocks for the sampling flop: refw = ref (inverted twice), refwb its complement
Xcw refw refwb vdd vss pfd_inv
Xsmp seen refw refwb wq vdd vss pfd_dffn
Xob wq wqb vdd vss pfd_inv
Xo2 wqb pfd_wide vdd vss pfd_inv wn=0.84 wp=2
* clr: pulse from ref's fall + ~100 ps (after the flop has closed) to + ~250 ps; a 3-inverter
* pulse (56 ps at half vdd) failed to clear seen (pfd bench, tt), so 5 inverters between k4 and k9
Xc1 refw k1 vdd vss pfd_inv
Xc2 k1 k2 vdd vss pfd_inv
Xc3 k2 k3 vdd vss pfd_inv
Xc4 k3 k4 vdd vss pfd_inv
Xc5 k4 k5 vdd vss pfd_inv
Xc6 k5 k6 vdd vss pfd_inv
Xc7 k6 k7 vdd vss pfd_inv
Xc8 k7 k8 vdd vss pfd_inv
Xc9 k8 k9 vdd vss pfd_inv
* clr = NOR(k4, k9) = (ref 4 inverters late is low) & (ref 9 inverters late is still high)
Xc11 k4 k9 clr vdd vss pfd_nor2
.ends
