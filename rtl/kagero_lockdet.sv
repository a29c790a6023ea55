// Lock and loss-of-lock detector of the reference domain.
module kagero_lockdet #(
    parameter int W = 10
) (
    input  logic         ref_clk,
    input  logic         rst_sync_n,
    input  logic         run,        // CLOSE or LOCKED: look for lock
    input  logic         watch,      // LOCKED: look for loss of lock
    input  logic         pfd_wide,   // sampled wide-pulse flag of the last cycle
    input  logic [W-1:0] rise_cnt,   // fb rising count, ref domain
    input  logic         no_fb,
    input  logic         gap_evt,
    output logic         lock_ok,    // 32 clean cycles, count within one: pulse
    output logic         lol         // loss of lock: pulse
);
    // LOCK: 32 consecutive cycles without pfd_wide, 31..33 fb edges in them
    localparam int RUN = 32;
    logic [5:0]   clean;
    logic [W-1:0] run_start;
    logic [W-1:0] run_cnt;
    assign run_cnt = rise_cnt - run_start;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            clean     <= '0;
            run_start <= '0;
            lock_ok   <= 1'b0;
        end else begin
            lock_ok <= 1'b0;
            if (!run || pfd_wide || no_fb) begin
                clean     <= '0;
                run_start <= rise_cnt;
            end else if (clean == 6'(RUN - 1)) begin
                lock_ok   <= (run_cnt >= W'(RUN - 1)) && (run_cnt <= W'(RUN + 1));
                clean     <= '0;
                run_start <= rise_cnt;
            end else begin
                clean <= clean + 1'b1;
            end
        end
    end

    // LOSS OF LOCK: pfd_wide in 4 of 16 cycles, count off by 2 over 256, no fb, a gap
    logic [15:0]  wide_hist;
    logic [4:0]   wide_n;
    logic [7:0]   win;
    logic [W-1:0] win_start;
    logic [W-1:0] win_cnt;
    assign win_cnt = rise_cnt - win_start;

    always_comb begin
        wide_n = '0;
        for (int i = 0; i < 16; i++) wide_n = wide_n + 5'(wide_hist[i]);
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            wide_hist <= '0;
            win       <= '0;
            win_start <= '0;
            lol       <= 1'b0;
        end else begin
            lol <= 1'b0;
            if (!watch) begin
                wide_hist <= '0;
                win       <= '0;
                win_start <= rise_cnt;
            end else begin
                wide_hist <= {wide_hist[14:0], pfd_wide};
                win       <= win + 1'b1;
                if (win == 8'd255) begin
                    win_start <= rise_cnt;
                    if (win_cnt < W'(255) || win_cnt > W'(257)) lol <= 1'b1;
                end
                if (wide_n >= 5'd4 || no_fb || gap_evt) lol <= 1'b1;
            end
        end
    end
endmodule
