// Reference watchdog of the feedback domain: a stopped reference drops lock and flags a gap.
module kagero_watchdog (
    input  logic ref_clk,
    input  logic rst_sync_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    input  logic hist_clr,   // ref domain: dividers held or ratio changed, restarts the history
    output logic ref_lost,   // fb domain: reference stopped, held 15 fb cycles after it returns
    output logic gap_evt     // ref domain: one-cycle pulse per gap, 3 cycles after the reference returns
);
    // REF DOMAIN: Gray count of reference cycles
    logic [3:0] ref_gray;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) ref_gray <= '0;
        else             ref_gray <= ref_gray ^ gray_step(ref_gray);
    end

    // one-bit change from g to its Gray successor
    function automatic logic [3:0] gray_step(input logic [3:0] g);
        logic [3:0] b, n;
        b[3] = g[3];
        for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        n = b + 1'b1;
        return g ^ (n ^ (n >> 1));
    endfunction

    function automatic logic [3:0] gray2bin(input logic [3:0] g);
        logic [3:0] b;
        b[3] = g[3];
        for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    // CDC: ref_gray (ref domain) -> fb domain, two-flop synchroniser on a Gray code
    logic [3:0] meta_g, sync_g, last_b, now_b;
    logic       adv;       // the reference advanced during this fb cycle
    logic       armed;     // the reference count has moved since the reset (R25)
    logic [7:0] adv_hist;  // last 8 advances each came with no quiet fb cycle before it
    logic [4:0] quiet;     // fb cycles since the last advance, saturating
    logic [4:0] quiet_max;
    logic       in_gap;
    logic [3:0] hold;
    logic       gap_tog;

    assign now_b = gray2bin(sync_g);
    assign adv   = (now_b != last_b);
    // 2 quiet fb cycles when every fb cycle holds a reference edge, else 4 (143 MHz: 2.9 a cycle)
    assign quiet_max = (&adv_hist) ? 5'd2 : 5'd4;

    // CDC: hist_clr (ref domain) -> fb domain, asynchronous clear of the history, released through
    // two fb flops: the dividers stop fb while held, and the history restarts at 4 quiet cycles (R26)
    logic hist_run_n;

    kagero_rst_sync u_hist (.clk(fb_clk), .rst_n(fb_rst_n & ~hist_clr), .rst_sync_n(hist_run_n));

    always_ff @(posedge fb_clk or negedge hist_run_n) begin
        if (!hist_run_n) adv_hist <= '0;
        else if (adv)    adv_hist <= {adv_hist[6:0], quiet == 5'd0};
    end

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            meta_g   <= '0;
            sync_g   <= '0;
            last_b   <= '0;
            armed    <= 1'b0;
            quiet    <= '0;
            in_gap   <= 1'b0;
            hold     <= '0;
            ref_lost <= 1'b0;
            gap_tog  <= 1'b0;
        end else begin
            meta_g <= ref_gray;
            sync_g <= meta_g;
            last_b <= now_b;
            if (adv) begin
                armed  <= 1'b1;
                quiet  <= '0;
                in_gap <= 1'b0;
            end else if (quiet != 5'd31) begin
                quiet <= quiet + 1'b1;
            end
            // GAP: one toggle a stop; the lock pin low through it and 15 fb cycles after
            if (armed && !adv && !in_gap && quiet + 1'b1 >= quiet_max) begin
                gap_tog  <= ~gap_tog;
                in_gap   <= 1'b1;
                ref_lost <= 1'b1;
                hold     <= 4'd15;
            end else if (ref_lost && !in_gap) begin
                if (hold == 4'd0) ref_lost <= 1'b0;
                else              hold <= hold - 1'b1;
            end
        end
    end

    // CDC: gap_tog (fb domain) -> ref domain, two-flop synchroniser on a toggle, edge detect
    logic tog_meta, tog_sync, tog_last;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            tog_meta <= 1'b0;
            tog_sync <= 1'b0;
            tog_last <= 1'b0;
            gap_evt  <= 1'b0;
        end else begin
            tog_meta <= gap_tog;
            tog_sync <= tog_meta;
            tog_last <= tog_sync;
            gap_evt  <= tog_sync ^ tog_last;
        end
    end
endmodule
