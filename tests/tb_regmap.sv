// tb_regmap: testbench of tests/test_regmap.py. It replays an operation file written by that
// script from sw/kagero_regs.h (every expected value comes from the header) against
// kagero_logic (the chip's logic top) and a bare kagero_regs whose STATUS / STICKY / COUNT / GAIN
// inputs it drives (nothing drives them in kagero_logic yet).
//
// Operation file (+ops=FILE), one operation a line, five hex numbers: op addr data sel exp
//   op 0 write   addr <- data (reg_we over one rising edge)
//   op 1 read    addr on kagero_logic, check reg_rdata == exp
//   op 2 read    addr on the bare kagero_regs, check its reg_rdata == exp
//   op 3 check   kagero_logic output number sel == exp (0 band, 1 icp, 2 msel, 3 vsel,
//                4 cp_en, 5 preset, 6 pd, 7 lock, 8 reg_rdata)
//   op 4 drive   bare kagero_regs input number sel <- data (0 st_locked, 1 st_busy,
//                2 st_no_band, 3 st_near_end, 4 st_state, 5 count_in, 6 gain_in, 7 sticky_set
//                for one cycle)
//   op 5 rst_n   <- data, at a falling edge of ref_clk
//   op 6 wait    data falling edges
// Every operation starts and ends at a falling edge of ref_clk, so the bus is set half a cycle
// before the rising edge that samples it and a write or read takes one cycle.
// Prints "FAIL <line> got <g> exp <e>" per failed check, then regmap_checks and regmap_failures.
`timescale 1ns/1ps
module tb_regmap;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic reg_we = 1'b0, reg_re = 1'b0;
    logic [7:0] rdata_l, rdata_r;
    logic [3:0] band, icp;
    logic [2:0] msel;
    logic [4:0] vsel;
    logic cp_en, preset, pd, lock;
    logic st_locked = 1'b0, st_busy = 1'b0, st_no_band = 1'b0, st_near_end = 1'b0;
    logic [2:0] st_state = '0, sticky_set = '0;
    logic [7:0] count_in = '0, gain_in = '0;

    always #10 clk = ~clk;  // 50 MHz ref_clk

    kagero_logic dut (.ref_clk(clk), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_re,
        .reg_rdata(rdata_l), .fb_clk(1'b0), .pfd_wide(1'b0), .vc_lo(1'b0), .vc_hi(1'b0),
        .band, .icp, .msel, .cp_en, .preset, .vsel, .pd, .lock);

    /* verilator lint_off PINCONNECTEMPTY */
    kagero_regs regs (.ref_clk(clk), .rst_sync_n(dut.rst_sync_n), .reg_addr, .reg_wdata,
        .reg_we, .reg_re, .reg_rdata(rdata_r), .st_locked, .st_busy, .st_no_band, .st_near_end,
        .st_state, .sticky_set, .count_in, .gain_in, .band(), .icp(), .msel(), .vsel(),
        .cp_en(), .preset(), .pd());
    /* verilator lint_on PINCONNECTEMPTY */

    int fd, n, line_no = 0, checks = 0, failures = 0;
    int op, addr, data, sel, expv, got;
    string path;

    function automatic int out_sel(input int s);
        case (s)
            0: return int'(band);
            1: return int'(icp);
            2: return int'(msel);
            3: return int'(vsel);
            4: return int'(cp_en);
            5: return int'(preset);
            6: return int'(pd);
            7: return int'(lock);
            default: return int'(rdata_l);
        endcase
    endfunction

    task automatic check(input int g, input int e);
        checks++;
        if (g != e) begin
            failures++;
            $display("FAIL %0d got %0d exp %0d", line_no, g, e);
        end
    endtask

    initial begin
        if (!$value$plusargs("ops=%s", path)) $fatal(1, "tb_regmap: no +ops=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb_regmap: cannot open %s", path);
        @(negedge clk);
        forever begin
            n = $fscanf(fd, "%h %h %h %h %h\n", op, addr, data, sel, expv);
            if (n != 5) break;
            line_no++;
            case (op)
                0: begin
                    reg_addr = addr[3:0]; reg_wdata = data[7:0]; reg_we = 1'b1;
                    @(negedge clk); reg_we = 1'b0;
                end
                1, 2: begin
                    reg_addr = addr[3:0]; reg_re = 1'b1;
                    @(negedge clk); reg_re = 1'b0;
                    got = (op == 1) ? int'(rdata_l) : int'(rdata_r);
                    check(got, expv);
                end
                3: check(out_sel(sel), expv);
                4: case (sel)
                    0: st_locked   = data[0];
                    1: st_busy     = data[0];
                    2: st_no_band  = data[0];
                    3: st_near_end = data[0];
                    4: st_state    = data[2:0];
                    5: count_in    = data[7:0];
                    6: gain_in     = data[7:0];
                    default: begin
                        sticky_set = data[2:0]; @(negedge clk); sticky_set = '0;
                    end
                endcase
                5: rst_n = data[0];
                default: repeat (data) @(negedge clk);
            endcase
        end
        $fclose(fd);
        $display("regmap_checks = %0d", checks);
        $display("regmap_failures = %0d", failures);
        $finish;
    end
endmodule
