.subckt lpf vctrl vcz vss

* R
* ~18 kOhm: 4 series segments of res_high_po_1p41 (~4.5 kOhm each), the segment of the pump's Ru,
* so Icp*R tracks the sheet resistance (R5); w = 1.41 um for matching
XR1 vctrl r1 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XR2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XR3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 L=18.3
XR4 r3 vcz vss sky130_fd_pr__res_high_po_1p41 L=18.3

* C1
* 29.9 pF (4 x 61 x 61 um; 26.5 pF ff_cold, 33.5 pF ss_hot): zero 0.30 MHz ~ f_c/6 at the 1.7 MHz
* target; R*C1 is untrimmed and x0.70 at ff_cold, where 25 pF left 2.1 dB of peaking at loop gain
* 0.8 and 30 pF leaves 1.8 dB (R15)
XC1 vcz vss sky130_fd_pr__cap_mim_m3_1 W=61 L=61 m=4

* C2
* 0.41 pF: pole ~ 1/(2 pi R C2 C1/(C1+C2)) ~ 22 MHz ~ 12 f_c; 14.2 x 14.2 um
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=14.2 L=14.2
.ends
