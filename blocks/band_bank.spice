* band_bank: 4-bit binary switched MIM bank on one ring stage output (kagero-clk ring_core).
* Ports: node  the stage output it loads
*        b0 b1 b2 b3  band bits, CMOS 0 / vdd, b0 = LSB; bit high = its capacitor on
*        vss
* Unit Cu = 2 fF/um^2 x (2.21+0.15)^2 um^2 = 11.1 fF; bit k = 2^k Cu. Band 15 adds 15 Cu ~ 167 fF to a
* ~68 fF node (bare ~44 fF + 24 fF wire estimate): band centres at v50, tt, 981 -> 288 MHz (vco bench,
* 2026-12-20 16:17 UTC), 1/f linear in code. Top plate (c0) on the ring node, bottom plate (c1, metal 3, the plate
* with the substrate parasitic) on the switch.
.subckt band_bank node b0 b1 b2 b3 vss
XC0 node n0 sky130_fd_pr__cap_mim_m3_1 W=2.21 L=2.21
XC1 node n1 sky130_fd_pr__cap_mim_m3_1 W=2.21 L=4.57
XC2 node n2 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=4.57
XC3 node n3 sky130_fd_pr__cap_mim_m3_1 W=4.57 L=9.30
* switches: W = 1 um per Cu: Ron ~ 0.5 kOhm / W(um) -> Ron*C ~ 5 ps << Td (125-430 ps); the off switch's drain
* junction in series with its capacitor is what the bank adds in band 0
XS0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends band_bank
