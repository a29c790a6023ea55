// Replays tests/test_regmap.py's operation file against kagero_logic and a bare kagero_regs.
// op addr data sel exp: 0 write, 1 read logic, 2 read bare, 3 check output sel, 4 drive bare
// input sel, 5 rst_n, 6 wait; each starts and ends at a falling edge of ref_clk.
`timescale 1ns/1ps
module tb_regmap;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic reg_we = 1'b0, reg_re = 1'b0;
    logic [7:0] rdata_l, rdata_r;
    logic [3:0] band, icp;
    logic [2:0] msel;
    logic [5:0] vsel;
    logic cp_en, preset, pd, lock, div_hold;
    logic st_locked = 1'b0, st_busy = 1'b0, st_no_band = 1'b0, st_near_end = 1'b0;
    logic [2:0] st_state = '0;
    logic [3:0] sticky_set = '0;
    logic [7:0] count_in = '0, gain_in = '0;

    always #10 clk = ~clk;  // 50 MHz ref_clk

    kagero_logic dut (.ref_clk(clk), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_re,
        .reg_rdata(rdata_l), .fb_clk(1'b0), .pfd_wide(1'b0), .vc_lo(1'b0), .vc_hi(1'b0),
        .band, .icp, .msel, .cp_en, .preset, .vsel, .pd, .div_hold, .lock);

    /* verilator lint_off PINCONNECTEMPTY */
    kagero_regs regs (.ref_clk(clk), .rst_sync_n(dut.rst_sync_n), .reg_addr, .reg_wdata,
        .reg_we, .reg_re, .reg_rdata(rdata_r), .st_locked, .st_busy, .st_no_band, .st_near_end,
        .st_state, .sticky_set, .count_in, .gain_in, .band_live(4'd0), .icp_live(4'd0),
        .vsel_live(6'd0), .pd_live(pd), .auto_d(), .standby_d(), .man_cp_en_d(),
        .man_preset_d(), .man_band_d(), .man_icp_d(), .man_msel_d(), .man_vsel_d(),
        .start_evt(), .ratio_evt(), .band_evt(), .band_wval());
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
            9: return int'(div_hold);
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
                        sticky_set = data[3:0]; @(negedge clk); sticky_set = '0;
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
