.subckt band_bank node b0 b1 b2 b3 vss

* CAPACITORS
* Cu = 2 fF/um2 x (2.21+0.15)^2 = 11.1 fF; a bank bit is 2, 4, 8, 16 Cu: band 15 adds 333 fF to a
* 136 fF node, the ring's cells at 2x (note 242)
* top plate on the ring node, metal 3 plate (substrate parasitic) on the switch
XC0 node n0 sky130_fd_pr__cap_mim_m3_1 W=2.21 L=4.57   $ 2 Cu
XC1 node n1 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57   $ 4 Cu
XC2 node n2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=9.30   $ 8 Cu
XC3 node n3 sky130_fd_pr__cap_mim_m3_1 W=9.30 L=9.30   $ 16 Cu

* SWITCHES
* W = 1 um per Cu: Ron*C ~ 5 ps against Td 125-430 ps
* W=4 units (m), not W=8 or 16: an on W=8 switch gave NaN thermal noise at ff_cold (note 244)
XS0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XS3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
.ends band_bank
