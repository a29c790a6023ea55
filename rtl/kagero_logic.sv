// kagero_logic: the digital part of kagero-clk (first cut: register block and manual path).
//
// Ports:
//   ref_clk          in   50 MHz CMOS reference; clocks every flop in this issue
//   rst_n            in   asynchronous reset, active low; released synchronously to ref_clk
//                         (kagero_rst_sync: registers leave reset at the 2nd rising edge after rst_n rises)
//   reg_addr[3:0], reg_wdata[7:0], reg_we, reg_re, reg_rdata[7:0]
//                         register port, ref_clk domain; map in sw/kagero_regs.h
//   fb_clk           in   feedback clock from pcount (<= 143 MHz)           -- unused in this issue
//   pfd_wide         in   PFD wide-pulse flag, settled at ref's rising edge  -- unused in this issue
//   vc_lo, vc_hi     in   vctrl below 0.3 / above 0.7 vdd                   -- unused in this issue
//   band[3:0]        out  ring bank code (0 = no caps, fastest); reset 0
//   icp[3:0]         out  pump code, Icp = icp x Iunit; reset 8
//   msel[2:0]        out  ratio select, N = 8 + 2 msel; reset 4 (N = 16)
//   cp_en            out  pump live; reset 0
//   preset           out  preset vctrl and C1's plate to tap vsel; reset 0
//   vsel[4:0]        out  preset tap 0..16 (8 = v50); reset 8
//   pd               out  standby (CTRL.standby); reset 0
//   lock             out  lock indicator; 0 in this issue (lock detector: next issue)
//
// Built in this issue: the reset synchroniser, the register block and its manual path
// (kagero_regs). Not built here, coming in the next issue: the sequencer, the fb-domain Gray
// counters and their synchronisers, the lock / loss-of-lock detector and the standby sequence.
// Until then the STATUS fields, STICKY set sources, COUNT and GAIN are tied to 0 below and
// fb_clk, pfd_wide, vc_lo, vc_hi reach nothing.
module kagero_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       fb_clk,    // used from the next issue (fb counters)
    input  logic       pfd_wide,  // used from the next issue (lock detector)
    input  logic       vc_lo,     // used from the next issue (loss of lock)
    input  logic       vc_hi,     // used from the next issue (loss of lock)
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [2:0] msel,
    output logic       cp_en,
    output logic       preset,
    output logic [4:0] vsel,
    output logic       pd,
    output logic       lock
);
    logic rst_sync_n;

    kagero_rst_sync u_rst_sync (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    kagero_regs u_regs (
        .ref_clk    (ref_clk),
        .rst_sync_n (rst_sync_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_re     (reg_re),
        .reg_rdata  (reg_rdata),
        .st_locked  (lock),
        .st_busy    (1'b0),      // sequencer: next issue
        .st_no_band (1'b0),      // sequencer: next issue
        .st_near_end(1'b0),      // sequencer: next issue
        .st_state   (3'd0),      // sequencer: next issue
        .sticky_set (3'b000),    // lock detector and sequencer: next issue
        .count_in   (8'h00),     // fb counters: next issue
        .gain_in    (8'h00),     // trim: next issue
        .band       (band),
        .icp        (icp),
        .msel       (msel),
        .vsel       (vsel),
        .cp_en      (cp_en),
        .preset     (preset),
        .pd         (pd)
    );

    assign lock = 1'b0;  // lock detector: next issue
endmodule
