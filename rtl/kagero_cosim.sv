// kagero_logic with one input vector and one output vector, for ngspice's d_cosim.
module kagero_cosim (
    // vlnggen orders separate ports its own way, so the wrapper has one vector each way;
    // a d_cosim list names the highest bit first (tests/cosim_smoke.sp)
    // din  = {vc_hi, vc_lo, pfd_wide, fb_clk, reg_re, reg_we, reg_wdata[7:0], reg_addr[3:0],
    //         rst_n, ref_clk}
    // dout = {div_hold, reg_rdata[7:0], lock, pd, vsel[5:0], preset, cp_en, msel[2:0], icp[3:0],
    //         band[3:0]}
    input  logic [19:0] din,
    output logic [29:0] dout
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
        .vsel     (dout[18:13]),
        .pd       (dout[19]),
        .lock     (dout[20]),
        .reg_rdata(dout[28:21]),
        .div_hold (dout[29])
    );
endmodule
