// Sequencer of the reference domain: bias, band search, trim, preset, close, lock, standby.
module kagero_seq #(
    parameter int W = 10
) (
    input  logic         ref_clk,
    input  logic         rst_sync_n,
    // registers: next values and write events
    input  logic         auto_d,
    input  logic         standby_d,
    input  logic         man_cp_en_d,
    input  logic         man_preset_d,
    input  logic [3:0]   man_band_d,
    input  logic [3:0]   man_icp_d,
    input  logic [2:0]   man_msel_d,   // also the target ratio in automatic mode
    input  logic [5:0]   man_vsel_d,
    input  logic         start_evt,
    input  logic         ratio_evt,
    input  logic         band_evt,
    input  logic [3:0]   band_wval,
    // counters, watchdog, lock detector, trim
    input  logic [W-1:0] rise_cnt,
    input  logic [W-1:0] fall_cnt,
    input  logic         gap_evt,
    input  logic         vc_near,
    input  logic         lock_ok,
    input  logic         lol,
    output logic         trim_start,
    output logic [4:0]   trim_n,
    output logic [9:0]   trim_ct,
    output logic [9:0]   c25,
    output logic [9:0]   c50,
    output logic [9:0]   c75,
    input  logic         trim_busy,
    input  logic         trim_done,
    input  logic [3:0]   trim_code,
    input  logic [5:0]   trim_tap,
    // analog controls
    output logic [3:0]   band,
    output logic [3:0]   icp,
    output logic [2:0]   msel,
    output logic [5:0]   vsel,
    output logic         cp_en,
    output logic         preset,
    output logic         div_hold,
    output logic         ratio_chg,    // msel changed with the dividers running
    output logic         lock_q,
    // status
    output logic         ld_run,
    output logic         ld_watch,
    output logic         st_busy,
    output logic         st_no_band,
    output logic         st_near_end,
    output logic [2:0]   st_state,
    output logic [3:0]   sticky_set,   // {gap, lock_seen, search_fail, lol}
    output logic [7:0]   count_q,
    output logic [7:0]   gain_q
);
    // TIMING (reference cycles)
    localparam int BIAS_COLD  = 25;   // bias start-up 0.2 us, C1 precharged to v50
    localparam int BIAS_EXIT  = 10;   // bias core kept alive in standby (R11)
    localparam int SETTLE     = 6;    // released at cyc 6: 7 cycles of preset settle (R6)
    localparam int SYNC       = 3;    // two-flop synchroniser and Gray decode
    localparam int W_SEARCH   = 32;
    localparam int W_TRIM     = 64;
    localparam int PRESET_CYC = 16;   // slew from a rail at 100 uA (R17)
    localparam int CLOSE_TMO  = 256;
    localparam int TRIES      = 4;    // tries of a window voided by gaps
    // a window: dividers held through the settle, released on the edge at cyc SETTLE (R18); the snap
    // at T_SNAP reads the still counter of that edge, the end sample the count W cycles after it
    localparam int T_SNAP     = SETTLE + SYNC;
    localparam int T_SEARCH   = T_SNAP + W_SEARCH;
    localparam int T_TRIM     = T_SNAP + W_TRIM;

    localparam logic [5:0] TAP_V25 = 6'd0;
    localparam logic [5:0] TAP_V50 = 6'd16;
    localparam logic [5:0] TAP_V75 = 6'd32;
    localparam logic [1:0] PH_V25 = 2'd0;
    localparam logic [1:0] PH_V75 = 2'd1;
    localparam logic [1:0] PH_V50 = 2'd2;
    localparam logic [2:0] MSEL_N8  = 3'd0;
    localparam logic [2:0] MSEL_N16 = 3'd4;

    typedef enum logic [3:0] {
        S_IDLE, S_BIAS, S_SEARCH, S_TRIM, S_CALC, S_PRESET, S_CLOSE, S_LOCKED, S_FAIL, S_STANDBY
    } state_t;

    state_t       state;
    logic [8:0]   cyc;
    logic [1:0]   sbit;          // search bit under trial
    logic [1:0]   tphase;        // trim window: PH_V25, PH_V75, PH_V50
    logic         codes_valid;   // band, code, tap and counts from a completed trim
    logic         stepped;       // the trim stepped the band once
    logic         searched;      // a search ran since the last BAND write (R27)
    logic         rejected;      // the trim rejected its counts once
    logic         pend_trim;     // a BAND write: trim in that band next
    logic         gap_seen;      // a gap in this sequence
    logic         retried;       // FAIL after a gap retried once
    logic         win_gap;       // a gap in the open window
    logic [1:0]   voids;         // tries of the open window voided
    logic [W-1:0] snap_r, snap_f;
    logic [2:0]   tgt;           // target msel

    // COUNTS
    logic [W-1:0] win_r, win_f;
    logic [9:0]   win_both;
    logic [4:0]   n_tgt;         // 8 + 2 msel
    logic [9:0]   ct_d;          // target count 16 N of the next target
    logic [5:0]   srch_tgt;      // 2 N over 32 cycles at N = 16
    logic         in_band;
    logic         ratio_ok;
    logic         gap_bad;

    assign win_r    = rise_cnt - snap_r;
    assign win_f    = fall_cnt - snap_f;
    assign win_both = 10'(win_r) + 10'(win_f);
    assign n_tgt    = 5'd8 + {1'b0, tgt, 1'b0};
    assign srch_tgt = {n_tgt, 1'b0};
    assign ct_d     = 10'd128 + {2'b0, man_msel_d, 5'b0};
    assign in_band  = codes_valid && (c25 <= ct_d) && (ct_d <= c75);
    // c75 / c25 within 1.1 .. 1.6 (R18): the bands span 1.23-1.47 over the corners
    assign ratio_ok = (14'd10 * 14'(win_both) >= 14'd11 * 14'(c25)) &&
                      (14'd5 * 14'(win_both) <= 14'd8 * 14'(c25));
    assign gap_bad  = win_gap | gap_evt;

    assign trim_n  = n_tgt;
    assign trim_ct = {1'b0, n_tgt, 4'b0};

    function automatic logic [7:0] sat8(input logic [9:0] v);
        return (v > 10'd255) ? 8'd255 : v[7:0];
    endfunction

    // STATUS
    always_comb begin
        st_busy     = (state == S_BIAS) || (state == S_SEARCH) || (state == S_TRIM) ||
                      (state == S_CALC) || (state == S_PRESET) || (state == S_CLOSE);
        st_no_band  = (state == S_FAIL);
        st_near_end = (state == S_LOCKED) && vc_near;
        ld_run      = (state == S_CLOSE) || (state == S_LOCKED);
        ld_watch    = (state == S_LOCKED);
        case (state)
            S_BIAS:            st_state = 3'd1;
            S_SEARCH:          st_state = 3'd2;
            S_TRIM, S_CALC:    st_state = 3'd3;
            S_PRESET:          st_state = 3'd4;
            S_CLOSE:           st_state = 3'd5;
            S_LOCKED:          st_state = 3'd6;
            S_FAIL:            st_state = 3'd7;
            default:           st_state = 3'd0;   // idle, manual, standby
        endcase
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state       <= S_IDLE;
            cyc         <= '0;
            sbit        <= '0;
            tphase      <= PH_V25;
            codes_valid <= 1'b0;
            stepped     <= 1'b0;
            searched    <= 1'b0;
            rejected    <= 1'b0;
            pend_trim   <= 1'b0;
            gap_seen    <= 1'b0;
            retried     <= 1'b0;
            win_gap     <= 1'b0;
            voids       <= '0;
            snap_r      <= '0;
            snap_f      <= '0;
            tgt         <= 3'd4;
            c25         <= '0;
            c50         <= '0;
            c75         <= '0;
            band        <= 4'd0;
            icp         <= 4'd8;
            msel        <= 3'd4;
            vsel        <= TAP_V50;
            cp_en       <= 1'b0;
            preset      <= 1'b0;
            div_hold    <= 1'b0;
            ratio_chg   <= 1'b0;
            lock_q      <= 1'b0;
            trim_start  <= 1'b0;
            sticky_set  <= '0;
            count_q     <= '0;
            gain_q      <= '0;
        end else begin
            trim_start <= 1'b0;
            ratio_chg  <= 1'b0;
            sticky_set <= {gap_evt, 3'b000};
            tgt        <= man_msel_d;
            cyc        <= cyc + 1'b1;
            if (gap_evt) gap_seen <= 1'b1;
            // a gap from the release on voids the window
            win_gap    <= (cyc == 9'(SETTLE)) ? gap_evt : (win_gap | gap_evt);

            if (!auto_d) begin
                // MANUAL OR IDLE: the controls follow the registers
                state       <= S_IDLE;
                codes_valid <= 1'b0;
                band        <= man_band_d;
                icp         <= man_icp_d;
                msel        <= man_msel_d;
                ratio_chg   <= (man_msel_d != msel);
                vsel        <= man_vsel_d;
                cp_en       <= man_cp_en_d;
                preset      <= man_preset_d;
                div_hold    <= 1'b0;
                lock_q      <= 1'b0;
            end else if (start_evt) begin
                // COLD START
                codes_valid <= 1'b0;
                pend_trim   <= 1'b0;
                gap_seen    <= 1'b0;
                retried     <= 1'b0;
                go_bias(standby_d, 1'b0);
            end else if (standby_d && state != S_STANDBY) begin
                // STANDBY: pd from the register; codes and the lock-point tap kept
                state    <= S_STANDBY;
                cp_en    <= 1'b0;
                preset   <= 1'b0;
                div_hold <= 1'b0;
                lock_q   <= 1'b0;
            end else if (band_evt && state != S_FAIL) begin
                // BAND WRITE: always a new trim in that band (R19)
                band        <= band_wval;
                codes_valid <= 1'b0;
                stepped     <= 1'b0;
                searched    <= 1'b0;
                rejected    <= 1'b0;
                if (state == S_STANDBY) pend_trim <= 1'b1;
                else if (state == S_BIAS) pend_trim <= 1'b1;
                else go_trim();
            end else if (ratio_evt && state != S_FAIL) begin
                // RATIO WRITE: in-band rescale and preset, else search again (R19, C1)
                if (in_band) begin
                    trim_start <= 1'b1;
                    if (state != S_STANDBY) msel <= man_msel_d;
                    if (state != S_STANDBY && state != S_BIAS) begin
                        state    <= S_CALC;
                        cp_en    <= 1'b0;
                        lock_q   <= 1'b0;
                        preset   <= 1'b1;
                        div_hold <= 1'b1;
                    end
                end else begin
                    codes_valid <= 1'b0;
                    pend_trim   <= 1'b0;
                    if (state == S_BIAS) msel <= MSEL_N16;
                    else if (state != S_STANDBY) go_search();
                end
            end else begin
                case (state)
                    S_IDLE: go_bias(standby_d, 1'b0);

                    S_STANDBY: if (!standby_d) go_bias(1'b0, codes_valid);

                    // BIAS: cold 25 cycles at v50; exit 10 cycles at the kept tap
                    S_BIAS: begin
                        if (codes_valid) begin
                            if (cyc >= 9'(BIAS_EXIT - 1) && !trim_busy && !trim_start) begin
                                state <= S_PRESET;
                                cyc   <= '0;
                                vsel  <= trim_tap;
                                icp   <= trim_code;
                            end
                        end else if (cyc >= 9'(BIAS_COLD - 1)) begin
                            if (pend_trim) go_trim();
                            else           go_search();
                        end
                    end

                    // SEARCH: binary search on band, count over 32 cycles against 2 N at N = 16
                    S_SEARCH: begin
                        if (cyc == 9'(SETTLE)) begin
                            div_hold <= 1'b0;
                        end else if (cyc == 9'(T_SNAP)) begin
                            snap_r <= rise_cnt;
                        end else if (cyc == 9'(T_SEARCH)) begin
                            // next window, or this one again after a gap
                            cyc      <= '0;
                            div_hold <= 1'b1;
                            if (!gap_bad) begin
                                count_q <= sat8(10'(win_r));
                                // too fast: keep the bit (slower band)
                                if (win_r < W'(srch_tgt)) band[sbit] <= 1'b0;
                                if (sbit == 2'd0) begin
                                    go_trim_keep();
                                end else begin
                                    sbit             <= sbit - 1'b1;
                                    band[sbit - 1'b1] <= 1'b1;
                                end
                                voids <= '0;
                            end else begin
                                void_window();
                            end
                        end
                    end

                    // TRIM: both edges over 64 cycles at N = 8, at v25, v75, then (the band kept) v50
                    S_TRIM: begin
                        if (cyc == 9'(SETTLE)) begin
                            div_hold <= 1'b0;
                        end else if (cyc == 9'(T_SNAP)) begin
                            snap_r <= rise_cnt;
                            snap_f <= fall_cnt;
                        end else if (cyc == 9'(T_TRIM)) begin
                            // next window, or this one again after a gap
                            cyc      <= '0;
                            div_hold <= 1'b1;
                            if (!gap_bad) begin
                                count_q <= win_both[8:1];
                                case (tphase)
                                    PH_V25: begin
                                        c25    <= win_both;
                                        tphase <= PH_V75;
                                        vsel   <= TAP_V75;
                                    end
                                    PH_V75: begin
                                        c75    <= win_both;
                                        gain_q <= sat8(win_both - c25);
                                        trim_check(win_both);
                                    end
                                    default: begin
                                        c50        <= win_both;
                                        trim_start <= 1'b1;
                                        state      <= S_CALC;
                                        msel       <= tgt;
                                    end
                                endcase
                                voids <= '0;
                            end else begin
                                void_window();
                            end
                        end
                    end

                    // CALC: the trim law and the tap
                    S_CALC: begin
                        if (trim_done) begin
                            codes_valid <= 1'b1;
                            icp         <= trim_code;
                            vsel        <= trim_tap;
                            state       <= S_PRESET;
                            cyc         <= '0;
                        end
                    end

                    // PRESET: lock-point tap, dividers held, released on this reference edge
                    S_PRESET: begin
                        if (cyc == 9'(PRESET_CYC - 1)) begin
                            state    <= S_CLOSE;
                            cyc      <= '0;
                            preset   <= 1'b0;
                            div_hold <= 1'b0;
                        end
                    end

                    // CLOSE: the pump one edge after the release, so the detector's up pulse
                    // left from the held cycles ends at the first fb edge; lock within 256 cycles
                    S_CLOSE: begin
                        cp_en <= 1'b1;
                        if (lock_ok) begin
                            state         <= S_LOCKED;
                            lock_q        <= 1'b1;
                            sticky_set[2] <= 1'b1;
                        end else if (cyc == 9'(CLOSE_TMO - 1)) begin
                            sticky_set[0] <= 1'b1;
                            codes_valid   <= 1'b0;
                            go_search();
                        end
                    end

                    S_LOCKED: begin
                        if (lol) begin
                            sticky_set[0] <= 1'b1;
                            codes_valid   <= 1'b0;
                            go_search();
                        end
                    end

                    S_FAIL: ;

                    default: go_search();
                endcase
            end
        end
    end

    // TRANSITIONS
    task automatic go_bias(input logic sb, input logic warm);
        cyc      <= '0;
        cp_en    <= 1'b0;
        lock_q   <= 1'b0;
        if (sb) begin
            state    <= S_STANDBY;
            preset   <= 1'b0;
            div_hold <= 1'b0;
        end else begin
            state <= S_BIAS;
            preset <= 1'b1;
            if (warm) begin
                vsel     <= trim_tap;
                msel     <= tgt;
                div_hold <= 1'b1;
            end else begin
                vsel      <= TAP_V50;
                msel      <= MSEL_N16;
                ratio_chg <= (msel != MSEL_N16);
                div_hold  <= 1'b0;
            end
        end
    endtask

    task automatic go_search();
        state    <= S_SEARCH;
        cyc      <= '0;
        voids    <= '0;
        sbit     <= 2'd3;
        band     <= 4'd8;
        msel     <= MSEL_N16;
        vsel     <= TAP_V50;
        preset   <= 1'b1;
        cp_en    <= 1'b0;
        div_hold <= 1'b1;
        lock_q   <= 1'b0;
        stepped  <= 1'b0;
        searched <= 1'b1;
        rejected <= 1'b0;
        pend_trim <= 1'b0;
    endtask

    task automatic go_trim();
        state    <= S_TRIM;
        cyc      <= '0;
        voids    <= '0;
        tphase   <= PH_V25;
        msel     <= MSEL_N8;
        vsel     <= TAP_V25;
        preset   <= 1'b1;
        cp_en    <= 1'b0;
        div_hold <= 1'b1;
        lock_q   <= 1'b0;
        pend_trim <= 1'b0;
    endtask

    // the search's last bit decided in the same cycle: band keeps its other bits
    task automatic go_trim_keep();
        go_trim();
        stepped  <= 1'b0;
        rejected <= 1'b0;
    endtask

    // TRIM CHECK: counts plausible (R18), target inside the band (one step allowed, then the search)
    task automatic trim_check(input logic [9:0] c75_now);
        if (!ratio_ok) begin
            if (!rejected) begin
                rejected <= 1'b1;
                go_trim();
            end else begin
                fail_or_retry();
            end
        end else if (trim_ct < c25) begin
            if (!stepped && band != 4'd15) begin
                stepped <= 1'b1;
                band    <= band + 1'b1;
                go_trim();
            end else begin
                trim_miss();
            end
        end else if (trim_ct > c75_now) begin
            if (!stepped && band != 4'd0) begin
                stepped <= 1'b1;
                band    <= band - 1'b1;
                go_trim();
            end else begin
                trim_miss();
            end
        end else begin
            tphase <= PH_V50;
            vsel   <= TAP_V50;
        end
    endtask

    // VOIDED WINDOW: repeated whole; a fourth void in a row fails, or retries after a gap
    task automatic void_window();
        if (voids == 2'(TRIES - 1)) fail_or_retry();
        else                        voids <= voids + 1'b1;
    endtask

    // TRIM MISS: target outside the band and its step: the search once after a BAND write (R27), else FAIL
    task automatic trim_miss();
        if (!searched) go_search();
        else           fail_or_retry();
    endtask

    task automatic fail_or_retry();
        if (gap_seen && !retried) begin
            retried  <= 1'b1;
            gap_seen <= 1'b0;
            go_search();
        end else begin
            state         <= S_FAIL;
            sticky_set[1] <= 1'b1;
            preset        <= 1'b1;
            vsel          <= TAP_V50;
            cp_en         <= 1'b0;
            div_hold      <= 1'b0;
            lock_q        <= 1'b0;
        end
    endtask
endmodule
