// Trim law and preset tap: pump code and lock-point tap from the three trim counts.
module kagero_trim
    import kagero_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] n,      // ratio N = 8..16
    input  logic [9:0] c25,    // both fb edges over 64 cycles at N = 8, tap v25
    input  logic [9:0] c50,    // likewise at v50
    input  logic [9:0] c75,    // likewise at v75
    input  logic [9:0] ct,     // target count 16 N
    output logic       busy,
    output logic       done,   // one-cycle pulse, code and tap valid from here
    output logic [3:0] code,   // the three-point law, 1..15
    output logic [5:0] tap     // lock-point tap 0..32, (48 + tap)/128 vdd
);
    // The law: the chord law K N c25 c75 / (Delta ct^2) divided by 1 + G s, s the slope correction of a
    // quadratic in 1/f through the three counts at the first-order lock position:
    //   code = round(K N c25 c75 c50^2 Delta / (ct^2 c50^2 Delta^2 + 4 G ct c25 c75 E (c50 - ct)))
    //   E = c50 (c25 + c75) - 2 c25 c75 (E = 0: the chord law); denominator <= 0 or Delta <= 0: 15.
    // In integers, X = K_FIX N c25 c75 c50^2 Delta, D = 2^(G_SHIFT-2) (ct c50 Delta)^2 + G_NUM ct c25 c75 E
    // (c50 - ct), code = floor((X + 2^(SH-1) D) / 2^SH D) = (floor(X / 2^(SH-1) D) + 1) >> 1.
    // The tap interpolates 1/ct in the half that holds it when c25 < c50 < c75, (ca, cb, h) = (c25, c50, 0)
    // for ct <= c50, else (c50, c75, 16): tap = h + min(16, (floor(32 cb (ct - ca) / ct (cb - ca)) + 1) >> 1);
    // otherwise along the chord: tap = min(32, (floor(64 c75 (ct - c25) / ct Delta) + 1) >> 1); ct < ca
    // gives h, Delta <= 0 gives 32.

    // WIDTHS, every count up to 1023
    // X < 2^15 2^5 2^50 = 2^70; (ct c50 Delta)^2 < 2^60; |E| < 2^21, so |G_NUM ct c25 c75 E (c50 - ct)|
    // < 2^3 2^10 2^20 2^21 2^10 = 2^64 and |D| < 2^61 + 2^64 < 2^65; the divisor 2^(SH-1) D from
    // quotient bit 5, 2^11 D < 2^76 (d, 77 bits signed); X < 2^70 (p, 72 bits); the tap's dividend
    // 64 c75 (ct - c25) < 2^26 and divisor 2^6 ct Delta < 2^26
    localparam int SH = K_FRAC - G_SHIFT + 2;   // 7
    localparam int PW = 72;                     // three 24-bit limbs
    localparam int DW = 77;

    typedef enum logic [1:0] {T_IDLE, T_RUN, T_DIV} tstate_t;
    typedef enum logic [1:0] {OP_LOAD, OP_MUL, OP_CODE} op_t;
    tstate_t st;

    // OPERANDS
    logic [9:0]  dl, dc_abs;
    logic        dl_bad;
    logic [20:0] ep;            // c50 (c25 + c75)
    logic [19:0] cc;            // c25 c75
    logic [22:0] e_s;           // E, signed
    logic [20:0] e_abs;
    logic        t2_neg;        // E (c50 - ct) < 0
    logic        mid;           // c25 < c50 < c75: interpolate in a half
    logic        upper;         // the upper half, ct > c50
    logic [9:0]  ca, cb;        // the interval's end counts
    logic [9:0]  dab, ct_off;
    logic [2:0]  tsh;           // the tap quotient's top bit
    assign dl       = c75 - c25;
    assign dl_bad   = (c75 <= c25);
    assign dc_abs   = (c50 >= ct) ? c50 - ct : ct - c50;
    assign e_s      = 23'(ep) - 23'({cc, 1'b0});
    assign e_abs    = e_s[22] ? 21'(-e_s) : e_s[20:0];
    assign t2_neg   = (e_s[22] != (c50 < ct));

    // TAP INTERVAL
    assign mid    = (c25 < c50) && (c50 < c75);
    assign upper  = mid && (ct > c50);
    assign ca     = upper ? c50 : c25;
    assign cb     = (mid && !upper) ? c50 : c75;
    assign dab    = cb - ca;
    assign ct_off = (ct > ca) ? ct - ca : 10'd0;   // 0 below ca
    assign tsh    = mid ? 3'd5 : 3'd6;

    // PROGRAM: a load is one product; a step multiplies p by a count, one 24-bit limb a cycle from the
    // low end, over the nl limbs p can fill at that step
    logic [4:0]  ps;            // program step 0..20
    logic [1:0]  li;            // limb
    op_t         op;
    logic [10:0] fac;
    logic [1:0]  nl;
    logic [23:0] ld_a;
    logic [10:0] ld_b;

    always_comb begin
        op   = OP_MUL;
        fac  = '0;
        nl   = 2'd1;
        ld_a = '0;
        ld_b = '0;
        case (ps)
            // E
            5'd0:  begin op = OP_LOAD; ld_a = 24'(c25) + 24'(c75); ld_b = 11'(c50); end   // c50 (c25 + c75)
            5'd1:  begin op = OP_LOAD; ld_a = 24'(c25); ld_b = 11'(c75);             end   // c25 c75
            // T1 = (ct c50 Delta)^2
            5'd2:  begin op = OP_LOAD; ld_a = 24'(ct);  ld_b = 11'(c50);             end   // < 2^20
            5'd3:  begin fac = 11'(dl);     nl = 2'd1; end                                 // < 2^30
            5'd4:  begin fac = 11'(ct);     nl = 2'd2; end                                 // < 2^40
            5'd5:  begin fac = 11'(c50);    nl = 2'd2; end                                 // < 2^50
            5'd6:  begin fac = 11'(dl);     nl = 2'd3; end                                 // < 2^60
            // T2 = G_NUM |E| ct c25 c75 |c50 - ct|
            5'd7:  begin op = OP_LOAD; ld_a = 24'(e_abs); ld_b = 11'(G_NUM);         end   // < 2^24
            5'd8:  begin fac = 11'(ct);     nl = 2'd1; end                                 // < 2^34
            5'd9:  begin fac = 11'(c25);    nl = 2'd2; end                                 // < 2^44
            5'd10: begin fac = 11'(c75);    nl = 2'd2; end                                 // < 2^54
            5'd11: begin fac = 11'(dc_abs); nl = 2'd3; end                                 // < 2^64
            // X = K_FIX N c25 c75 c50^2 Delta
            5'd12: begin op = OP_LOAD; ld_a = 24'(K_FIX); ld_b = 11'(n);             end   // < 2^20
            5'd13: begin fac = 11'(c25);    nl = 2'd1; end                                 // < 2^30
            5'd14: begin fac = 11'(c75);    nl = 2'd2; end                                 // < 2^40
            5'd15: begin fac = 11'(c50);    nl = 2'd2; end                                 // < 2^50
            5'd16: begin fac = 11'(c50);    nl = 2'd3; end                                 // < 2^60
            5'd17: begin fac = 11'(dl);     nl = 2'd3; end                                 // < 2^70
            5'd18: op = OP_CODE;
            // TAP: ct (cb - ca), then cb (ct - ca)
            5'd19: begin op = OP_LOAD; ld_a = 24'(ct);  ld_b = 11'(dab);             end
            default: begin op = OP_LOAD; ld_a = 24'(cb);  ld_b = 11'(ct_off);       end
        endcase
    end

    // ONE MULTIPLIER, 24 x 11 bits, plus the carry of the limb below
    logic [PW-1:0]    p;
    logic [23:0]      limb, mul_a;
    logic [10:0]      mul_b, carry;
    logic [34:0]      prod;
    always_comb begin
        case (li)
            2'd0:    limb = p[23:0];
            2'd1:    limb = p[47:24];
            default: limb = p[71:48];
        endcase
    end
    assign mul_a = (op == OP_MUL) ? limb : ld_a;
    assign mul_b = (op == OP_MUL) ? fac : ld_b;
    assign prod  = 35'(mul_a) * 35'(mul_b) + ((op == OP_MUL) ? 35'(carry) : 35'd0);

    // RESTORING DIVISION, one quotient bit a cycle from the top bit (5, or 6 for the chord's tap),
    // the divisor halved each cycle; the top bit set saturates (code 15, tap h + 16 or 32)
    logic signed [DW-1:0] d;
    logic [DW:0]          diff;
    logic                 ge;
    logic [6:0]           q, qn;
    logic [2:0]           bitn, top;
    logic                 second;      // dividing for the tap
    logic                 t_up;        // the tap's upper half
    logic [5:0]           t_max;       // 16 in a half, 32 on the chord
    logic [5:0]           t_q;         // the rounded quotient, saturated
    assign diff  = {(DW + 1 - PW)'(0), p} - {1'b0, d};
    assign ge    = !diff[DW];
    assign qn    = q | (ge ? 7'(1) << bitn : 7'd0);
    assign t_max = (top == 3'd5) ? 6'd16 : 6'd32;
    assign t_q   = (bitn == top && ge) ? t_max : 6'((qn + 1'b1) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st     <= T_IDLE;
            ps     <= '0;
            li     <= '0;
            carry  <= '0;
            p      <= '0;
            d      <= '0;
            ep     <= '0;
            cc     <= '0;
            q      <= '0;
            bitn   <= '0;
            top    <= '0;
            second <= 1'b0;
            t_up   <= 1'b0;
            done   <= 1'b0;
            code   <= 4'd8;
            tap    <= 6'd16;
        end else begin
            done <= 1'b0;
            // a start, even mid-way, begins again with the present inputs
            if (start) begin
                st    <= T_RUN;
                ps    <= '0;
                li    <= '0;
                carry <= '0;
            end else case (st)
                T_IDLE: ;
                T_RUN: begin
                    case (op)
                        // p times a count, limb li; the last limb's carry fills the limb above
                        OP_MUL: begin
                            case (li)
                                2'd0:    p[23:0]  <= prod[23:0];
                                2'd1:    p[47:24] <= prod[23:0];
                                default: p[71:48] <= prod[23:0];
                            endcase
                            if (li == nl - 2'd1) begin
                                if (li == 2'd0) p[47:24] <= 24'(prod[34:24]);
                                if (li == 2'd1) p[71:48] <= 24'(prod[34:24]);
                                carry <= '0;
                                li    <= '0;
                                ps    <= ps + 1'b1;
                            end else begin
                                carry <= prod[34:24];
                                li    <= li + 1'b1;
                            end
                        end
                        OP_LOAD: begin
                            ps <= ps + 1'b1;
                            case (ps)
                                5'd0: begin
                                    ep <= prod[20:0];
                                    if (dl_bad) begin      // no gain measured
                                        code <= 4'd15;
                                        tap  <= 6'd32;
                                        done <= 1'b1;
                                        st   <= T_IDLE;
                                    end
                                end
                                5'd1: cc <= prod[19:0];
                                5'd2: p  <= PW'(prod);
                                // D = 2^(G_SHIFT-2) T1; then T2
                                5'd7: begin
                                    d <= DW'(p) <<< (G_SHIFT - 2);
                                    p <= PW'(prod);
                                end
                                // D += sign G_NUM T2; then X
                                5'd12: begin
                                    d <= d + (DW'(p) ^ {DW{t2_neg}}) + DW'(t2_neg);
                                    p <= PW'(prod);
                                end
                                5'd19: d <= DW'(prod) << tsh;        // ct (cb - ca), from the top bit
                                // floor(2^tsh cb (ct - ca) / ct (cb - ca))
                                default: begin
                                    p      <= PW'(prod) << tsh;
                                    q      <= '0;
                                    bitn   <= tsh;
                                    top    <= tsh;
                                    t_up   <= upper;
                                    second <= 1'b1;
                                    st     <= T_DIV;
                                end
                            endcase
                        end
                        // floor(X / 2^(SH-1) D), or code 15 for D <= 0
                        default: begin
                            if (d <= 0) begin
                                code <= 4'd15;
                                ps   <= ps + 1'b1;
                            end else begin
                                d      <= d <<< (SH - 1 + 5);
                                q      <= '0;
                                bitn   <= 3'd5;
                                top    <= 3'd5;
                                second <= 1'b0;
                                st     <= T_DIV;
                            end
                        end
                    endcase
                end
                // rounded: (quotient + 1) >> 1
                T_DIV: begin
                    if (ge) p <= diff[PW-1:0];
                    d <= d >>> 1;
                    if ((bitn == top && ge) || bitn == 3'd0) begin
                        if (!second) begin
                            code <= (qn < 7'd2) ? 4'd1 : (qn > 7'd30) ? 4'd15 : 4'((qn + 1'b1) >> 1);
                            st   <= T_RUN;
                            ps   <= 5'd19;
                        end else begin
                            tap  <= (t_up ? 6'd16 : 6'd0) + t_q;
                            done <= 1'b1;
                            st   <= T_IDLE;
                        end
                    end else begin
                        q    <= qn;
                        bitn <= bitn - 1'b1;
                    end
                end
                default: st <= T_IDLE;
            endcase
        end
    end

    assign busy = (st != T_IDLE);
endmodule
