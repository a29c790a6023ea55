// Reset test in Icarus: no output of kagero_logic is ever unknown from reset on.
`timescale 1ns/1ps
module tb_reset;
    logic ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b1;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic reg_we = 1'b0, reg_re = 1'b0, pfd_wide = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] band, icp;
    logic [2:0] msel;
    logic [5:0] vsel;
    logic cp_en, preset, pd, div_hold, lock;

    always #10 ref_clk = ~ref_clk;        // 50 MHz
    always #6.1 fb_clk = ~fb_clk;         // 82 MHz, not locked to ref_clk

    kagero_logic dut (
        .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata, .fb_clk,
        .pfd_wide, .vc_lo, .vc_hi, .band, .icp, .msel, .cp_en, .preset, .vsel, .pd, .div_hold,
        .lock);

    wire [29:0] outs = {reg_rdata, band, icp, msel, vsel, cp_en, preset, pd, div_hold, lock};
    int checks = 0, failures = 0;

    // CHECK every 1 ns from 1 ns after reset asserts
    initial begin
        #1 rst_n = 1'b0;
        #1;
        repeat (12000) begin
            checks++;
            if ((^outs) === 1'bx) begin
                failures++;
                if (failures <= 10) $display("unknown output at %0d ns: %b", $time, outs);
            end
            #1;
        end
        $display("reset_x_checks = %0d", checks);
        $display("reset_x_failures = %0d", failures);
        $finish;
    end

    task automatic wr(input logic [3:0] a, input logic [7:0] d);
        @(negedge ref_clk);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic rd(input logic [3:0] a);
        @(negedge ref_clk);
        reg_addr = a; reg_re = 1'b1;
        @(negedge ref_clk);
        reg_re = 1'b0;
    endtask

    // STIMULUS: reset, reads, a cold start with a free-running fb, standby, reset again
    initial begin
        #95 rst_n = 1'b1;
        for (int a = 0; a < 16; a++) rd(a[3:0]);
        wr(4'h0, 8'h01);                  // enable: automatic sequence
        repeat (300) @(negedge ref_clk);
        for (int a = 0; a < 9; a++) rd(a[3:0]);
        wr(4'h0, 8'h03);                  // standby
        repeat (20) @(negedge ref_clk);
        wr(4'h0, 8'h01);
        repeat (40) @(negedge ref_clk);
        #3 rst_n = 1'b0;
        #57 rst_n = 1'b1;
        wr(4'h0, 8'h15);                  // manual, cp_en
        wr(4'h2, 8'h05);
        repeat (20) @(negedge ref_clk);
    end
endmodule
