// Testbench top of the logic bench: reference and feedback clock generators around kagero_logic.
`timescale 1ps/1ps
module tb_logic (
    input  logic         rst_n,
    input  logic [3:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic         reg_we,
    input  logic         reg_re,
    output logic [7:0]   reg_rdata,
    input  logic         ref_run,    // 0: no reference edge
    input  logic [31:0]  ref_half_ps,   // half the reference period from the next instant; 0: 10 ns
    // FB FROM THE MODEL: one period's edges, played from its reference instant
    // fb_prog = {seq, vc_hi, vc_lo, pfd_wide, n[5:0], level[31:0], off31[19:0] .. off0[19:0]}
    input  logic [681:0] fb_prog,
    // FB FREE-RUNNING: half period and first edge, ps
    input  logic         fb_free,
    input  logic [31:0]  fb_half_ps,
    input  logic [31:0]  fb_start_ps,
    input  logic         fb_free_go,
    input  logic         chk_en,     // window checker of the fb counts
    output logic [31:0]  chk_windows,
    output logic [31:0]  chk_err,
    output logic [31:0]  chk_maxdev,
    // TRIM LAW ALONE
    input  logic         tl_start,
    input  logic [4:0]   tl_n,
    input  logic [9:0]   tl_c25,
    input  logic [9:0]   tl_c50,
    input  logic [9:0]   tl_c75,
    input  logic [9:0]   tl_ct,
    output logic         tl_busy,
    output logic [3:0]   tl_code,
    output logic [5:0]   tl_tap,
    // CONTROLS = {div_hold, lock, pd, vsel[5:0], preset, cp_en, msel[2:0], icp[3:0], band[3:0]}
    output logic [21:0]  ctl,
    output logic         ref_clk,
    output logic         fb_clk
);
    // REFERENCE: first rising instant at 5 ns, then one a period (20 ns unless ref_half_ps is set, read
    // at each instant), skipped while ref_run = 0
    longint t_edge;
    longint ref_half;
    initial begin
        ref_clk  = 1'b0;
        t_edge   = 0;
        ref_half = 0;
        #5000;
        forever begin
            t_edge   = $time;
            ref_half = (ref_half_ps != 0) ? longint'(ref_half_ps) : 10000;
            if (ref_run) ref_clk = 1'b1;
            #(ref_half);
            ref_clk = 1'b0;
            #(ref_half);
        end
    end

    // FB FROM THE MODEL
    logic fb_list = 1'b0;
    logic pfd_wide = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0;

    always @(fb_prog) begin : play
        longint base, te;
        base     = t_edge;
        pfd_wide = fb_prog[678];
        vc_lo    = fb_prog[679];
        vc_hi    = fb_prog[680];
        for (int i = 0; i < 32; i++) begin
            if (i < int'(fb_prog[677:672])) begin
                te = base + longint'(fb_prog[20*i +: 20]);
                if (te > $time) #(te - $time);
                fb_list = fb_prog[640 + i];
            end
        end
    end

    // FB FREE-RUNNING
    logic fb_osc = 1'b0;
    always @(fb_free_go) begin : osc
        fb_osc = 1'b0;
        #(longint'(fb_start_ps));
        while (fb_free) begin
            fb_osc = ~fb_osc;
            #(longint'(fb_half_ps));
        end
        fb_osc = 1'b0;
    end

    assign fb_clk = fb_free ? fb_osc : fb_list;

    // DUT
    logic [3:0] band, icp;
    logic [2:0] msel;
    logic [5:0] vsel;
    logic cp_en, preset, pd, div_hold, lock;

    kagero_logic dut (
        .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata, .fb_clk,
        .pfd_wide, .vc_lo, .vc_hi, .band, .icp, .msel, .cp_en, .preset, .vsel, .pd, .div_hold,
        .lock);

    assign ctl = {div_hold, lock, pd, vsel, preset, cp_en, msel, icp, band};

    // TRIM LAW ALONE
    /* verilator lint_off PINCONNECTEMPTY */
    kagero_trim u_tl (
        .clk(ref_clk), .rst_n(dut.rst_sync_n), .start(tl_start), .n(tl_n), .c25(tl_c25),
        .c50(tl_c50), .c75(tl_c75), .ct(tl_ct), .busy(tl_busy), .done(), .code(tl_code), .tap(tl_tap));
    /* verilator lint_on PINCONNECTEMPTY */

    // WINDOW CHECKER: the counts the sequencer takes against the edges generated
    // rise_cnt after reference edge k holds the counter at edge k - 2
    int unsigned true_r = 0, true_f = 0;
    always @(posedge fb_clk) true_r++;
    always @(negedge fb_clk) true_f++;

    int unsigned hist_r [0:127], hist_f [0:127], dut_r [0:127], dut_f [0:127];
    int unsigned kcyc = 0;
    int unsigned dev;
    initial begin
        chk_windows = 0;
        chk_err     = 0;
        chk_maxdev  = 0;
    end

    function automatic int unsigned absdiff(input int unsigned a, input int unsigned b);
        return (a > b) ? a - b : b - a;
    endfunction

    always @(posedge ref_clk) begin
        hist_r[kcyc[6:0]] = true_r;
        hist_f[kcyc[6:0]] = true_f;
    end

    always @(negedge ref_clk) begin
        dut_r[kcyc[6:0]] = int'(dut.rise_cnt);
        dut_f[kcyc[6:0]] = int'(dut.fall_cnt);
        if (chk_en && kcyc >= 70) begin
            // 32 cycles of rising edges
            dev = absdiff((dut_r[kcyc[6:0]] - dut_r[7'(kcyc - 32)]) & 32'h3FF,
                          hist_r[7'(kcyc - 2)] - hist_r[7'(kcyc - 34)]);
            if (dev > chk_maxdev) chk_maxdev = dev;
            if (dev > 1) chk_err++;
            // 64 cycles of both edges
            dev = absdiff(((dut_r[kcyc[6:0]] - dut_r[7'(kcyc - 64)]) & 32'h3FF) +
                          ((dut_f[kcyc[6:0]] - dut_f[7'(kcyc - 64)]) & 32'h3FF),
                          hist_r[7'(kcyc - 2)] - hist_r[7'(kcyc - 66)] +
                          hist_f[7'(kcyc - 2)] - hist_f[7'(kcyc - 66)]);
            if (dev > chk_maxdev) chk_maxdev = dev;
            if (dev > 1) chk_err++;
            if (kcyc[4:0] == 5'd0) chk_windows++;
        end
        kcyc++;
    end
endmodule
