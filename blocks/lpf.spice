* lpf: the loop filter, R in series with C1 from vctrl, C2 in shunt (architecture.md "lpf", R7).
* Ports: vctrl (loop control voltage, the pump's output), vcz (C1's top plate, driven by the pump's
*        preset buffer while preset = 1), vss.
* First values; the lead re-sizes after the ring's gain is measured (Icp(8)*R ~ 0.5 V, zero ~ f_c/5).
.subckt lpf vctrl vcz vss
* R ~ 18 kOhm: 4 series segments of res_high_po_1p41 (~4.5 kOhm each), the same segment the pump's
* Ru uses (11 of them), so Icp*R tracks the sheet resistance (R5); w = 1.41 um for matching
XR1 vctrl r1 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XR2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XR3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XR4 r3 vcz vss sky130_fd_pr__res_high_po_1p41 L=18.3
* C1 ~ 25 pF: zero 1/(2 pi R C1) ~ 0.35 MHz ~ f_c/5 at f_c ~ 1.8 MHz; 4 x 56 x 56 um at 2 fF/um^2
XC1 vcz vss sky130_fd_pr__cap_mim_m3_1 W=56 L=56 m=4
* C2 ~ 0.4 pF: pole ~ 1/(2 pi R C2 C1/(C1+C2)) ~ 22 MHz ~ 12 f_c; 14.2 x 14.2 um
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
.ends
