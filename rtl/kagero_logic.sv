// Logic of kagero-clk: registers, sequencer, feedback counters, lock detector and watchdog.
module kagero_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    input  logic       fb_clk,
    input  logic       pfd_wide,
    input  logic       vc_lo,
    input  logic       vc_hi,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [2:0] msel,
    output logic       cp_en,
    output logic       preset,
    output logic [5:0] vsel,
    output logic       pd,
    output logic       div_hold,
    output logic       lock
);
    localparam int W = 10;

    // RESETS
    logic rst_sync_n, fb_rst_n;

    kagero_rst_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));
    kagero_rst_sync u_rst_fb  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // DETECTOR FLAGS
    // pfd_wide changes at ref_clk's falling edge (the detector's latch), read at the rising: one flop
    // CDC: vc_lo, vc_hi (comparators, asynchronous) -> ref domain, two-flop synchroniser
    logic wide_q, vc_meta, vc_near;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            wide_q  <= 1'b0;
            vc_meta <= 1'b0;
            vc_near <= 1'b0;
        end else begin
            wide_q  <= pfd_wide;
            vc_meta <= vc_lo | vc_hi;
            vc_near <= vc_meta;
        end
    end

    // FEEDBACK COUNTS AND WATCHDOG
    logic [W-1:0] rise_cnt, fall_cnt;
    logic         no_fb, ref_lost, gap_evt;

    kagero_fbcount #(.W(W)) u_fbcount (
        .fb_clk, .fb_rst_n, .ref_clk, .rst_sync_n, .rise_cnt, .fall_cnt, .no_fb);

    // the watchdog's history restarts while the dividers are held and when the ratio changes (R26)
    logic ratio_chg, hist_clr;
    assign hist_clr = div_hold | ratio_chg;

    kagero_watchdog u_watchdog (
        .ref_clk, .rst_sync_n, .fb_clk, .fb_rst_n, .hist_clr, .ref_lost, .gap_evt);

    // REGISTERS
    logic       auto_d, standby_d, man_cp_en_d, man_preset_d;
    logic [3:0] man_band_d, man_icp_d, band_wval;
    logic [2:0] man_msel_d;
    logic [5:0] man_vsel_d;
    logic       start_evt, ratio_evt, band_evt;
    logic       st_busy, st_no_band, st_near_end;
    logic [2:0] st_state;
    logic [3:0] sticky_set;
    logic [7:0] count_q, gain_q;
    logic       lock_q;

    kagero_regs u_regs (
        .ref_clk, .rst_sync_n, .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata,
        .st_locked(lock), .st_busy, .st_no_band, .st_near_end, .st_state, .sticky_set,
        .count_in(count_q), .gain_in(gain_q),
        .band_live(band), .icp_live(icp), .vsel_live(vsel), .pd_live(pd),
        .auto_d, .standby_d, .man_cp_en_d, .man_preset_d, .man_band_d, .man_icp_d,
        .man_msel_d, .man_vsel_d, .start_evt, .ratio_evt, .band_evt, .band_wval);

    // PD: high in reset, so the bias starts from the release (doc/notes/240)
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) pd <= 1'b1;
        else             pd <= standby_d;
    end

    // TRIM LAW
    logic       trim_start, trim_busy, trim_done;
    logic [4:0] trim_n;
    logic [5:0] trim_tap;
    logic [9:0] trim_ct, c25, c50, c75;
    logic [3:0] trim_code;

    kagero_trim u_trim (
        .clk(ref_clk), .rst_n(rst_sync_n), .start(trim_start), .n(trim_n), .c25, .c50, .c75,
        .ct(trim_ct), .busy(trim_busy), .done(trim_done), .code(trim_code), .tap(trim_tap));

    // LOCK DETECTOR
    logic ld_run, ld_watch, lock_ok, lol;

    kagero_lockdet #(.W(W)) u_lockdet (
        .ref_clk, .rst_sync_n, .run(ld_run), .watch(ld_watch), .pfd_wide(wide_q), .rise_cnt,
        .no_fb, .gap_evt, .lock_ok, .lol);

    // SEQUENCER
    kagero_seq #(.W(W)) u_seq (
        .ref_clk, .rst_sync_n, .auto_d, .standby_d, .man_cp_en_d, .man_preset_d, .man_band_d,
        .man_icp_d, .man_msel_d, .man_vsel_d, .start_evt, .ratio_evt, .band_evt, .band_wval,
        .rise_cnt, .fall_cnt, .gap_evt, .vc_near, .lock_ok, .lol,
        .trim_start, .trim_n, .trim_ct, .c25, .c50, .c75, .trim_busy, .trim_done, .trim_code,
        .trim_tap, .band, .icp, .msel, .vsel, .cp_en, .preset, .div_hold, .ratio_chg, .lock_q,
        .ld_run, .ld_watch, .st_busy, .st_no_band, .st_near_end, .st_state, .sticky_set,
        .count_q, .gain_q);

    // LOCK PIN: the ref-domain flag, dropped at once by the fb-domain watchdog (R9)
    assign lock = lock_q & ~ref_lost;
endmodule
