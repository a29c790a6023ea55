// kagero_cosim: kagero_logic with one input vector and one output vector, for ngspice's d_cosim
// (built by `make cosim` with vlnggen into build/cosim/kagero_cosim.so).
//
// Why vectors: vlnggen takes the ports in the order Verilator declares them, which is not the
// order written here, so a wrapper with separate ports would wire bridges to the wrong pins.
// With one vector each way the order is fixed, and it is this (d_cosim's bit order is MSB first:
// the FIRST node of an input or output list in the d_cosim instance is the vector's HIGHEST bit):
//
//   din[19:0]  (d_cosim input list, left to right = din[19] .. din[0])
//     19 vc_hi   18 vc_lo   17 pfd_wide   16 fb_clk   15 reg_re   14 reg_we
//     13..6 reg_wdata[7:0]  (13 = reg_wdata[7], 6 = reg_wdata[0])
//      5..2 reg_addr[3:0]   (5 = reg_addr[3],   2 = reg_addr[0])
//      1 rst_n    0 ref_clk
//
//   dout[27:0] (d_cosim output list, left to right = dout[27] .. dout[0])
//     27..20 reg_rdata[7:0] (27 = reg_rdata[7], 20 = reg_rdata[0])
//     19 lock    18 pd
//     17..13 vsel[4:0]      (17 = vsel[4], 13 = vsel[0])
//     12 preset  11 cp_en
//     10..8 msel[2:0]       (10 = msel[2], 8 = msel[0])
//      7..4 icp[3:0]        ( 7 = icp[3],  4 = icp[0])
//      3..0 band[3:0]       ( 3 = band[3], 0 = band[0])
//
// So an instance lists, in order:
//   a_logic [vc_hi vc_lo pfd_wide fb_clk reg_re reg_we wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
//            a3 a2 a1 a0 rst_n ref_clk]
//           [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 lock pd vs4 vs3 vs2 vs1 vs0 preset cp_en
//            m2 m1 m0 icp3 icp2 icp1 icp0 b3 b2 b1 b0] kagero_logic_model
// (tests/cosim_smoke.sp is the worked example). No delays in the RTL: outputs change at the
// clock edge; d_cosim adds its `delay` parameter.
module kagero_cosim (
    input  logic [19:0] din,
    output logic [27:0] dout
);
    kagero_logic u_logic (
        .ref_clk  (din[0]),
        .rst_n    (din[1]),
        .reg_addr (din[5:2]),
        .reg_wdata(din[13:6]),
        .reg_we   (din[14]),
        .reg_re   (din[15]),
        .fb_clk   (din[16]),
        .pfd_wide (din[17]),
        .vc_lo    (din[18]),
        .vc_hi    (din[19]),
        .band     (dout[3:0]),
        .icp      (dout[7:4]),
        .msel     (dout[10:8]),
        .cp_en    (dout[11]),
        .preset   (dout[12]),
        .vsel     (dout[17:13]),
        .pd       (dout[18]),
        .lock     (dout[19]),
        .reg_rdata(dout[27:20])
    );
endmodule
