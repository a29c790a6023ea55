// Trim law and preset tap: pump code and lock-point tap from the two trim counts.
module kagero_trim
    import kagero_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] n,      // ratio N = 8..16
    input  logic [9:0] c25,    // both fb edges over 64 cycles at N = 8, tap v25
    input  logic [9:0] c75,    // likewise at v75
    input  logic [9:0] ct,     // target count 16 N
    output logic       busy,
    output logic       done,   // one-cycle pulse, code and tap valid from here
    output logic [3:0] code,   // round(K N c25 c75 / (Delta ct^2)), 1..15
    output logic [4:0] tap     // round(16 c75 (ct - c25) / (ct Delta)), 0..16
);
    // The law: Kvco at the lock point from 1/f linear in vctrl over v25..v75,
    // f_c = code rho VDD Kvco / (2 pi N); the tap interpolates 1/ct between 1/c25 and 1/c75.
    localparam int DW = 44;    // 2X + Y below 2^41
    localparam int QW = 5;     // quotient 0..31, saturating

    typedef enum logic [1:0] {T_IDLE, T_MUL, T_DIV} tstate_t;
    tstate_t st;

    // ONE MULTIPLIER, 20 x 10 bits, one product a cycle
    logic [3:0]  ms;           // product step 0..8
    logic [19:0] mul_a;
    logic [9:0]  mul_b;
    logic [29:0] prod;
    assign prod = 30'(mul_a) * 30'(mul_b);

    logic [19:0] kn, cc, ct2, t1;
    logic [29:0] y0, xl;
    logic [9:0]  dl, ct_above;
    assign dl       = c75 - c25;
    assign ct_above = (ct > c25) ? ct - c25 : 10'd0;   // 0 below v25

    always_comb begin
        case (ms)
            4'd0:    begin mul_a = 20'(K_FIX); mul_b = 10'(n);       end   // K_FIX N
            4'd1:    begin mul_a = 20'(c25);   mul_b = c75;          end   // c25 c75
            4'd2:    begin mul_a = 20'(ct);    mul_b = ct;           end   // ct^2
            4'd3:    begin mul_a = ct2;        mul_b = dl;           end   // Delta ct^2
            4'd4:    begin mul_a = kn;         mul_b = cc[9:0];      end   // X, low half
            4'd5:    begin mul_a = kn;         mul_b = cc[19:10];    end   // X, high half
            4'd6:    begin mul_a = 20'(c75);   mul_b = ct_above;     end   // c75 (ct - c25)
            default: begin mul_a = 20'(ct);    mul_b = dl;           end   // ct Delta
        endcase
    end

    // RESTORING DIVISION, one quotient bit a cycle
    logic [DW-1:0] num, den, rem, den_sh;
    logic [QW-1:0] q;
    logic [2:0]    bitn;       // next quotient bit; QW = saturation check, 7 = finished
    logic          second;     // dividing for the tap
    assign den_sh = den << bitn;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st     <= T_IDLE;
            ms     <= '0;
            kn     <= '0;
            cc     <= '0;
            ct2    <= '0;
            y0     <= '0;
            xl     <= '0;
            t1     <= '0;
            num    <= '0;
            den    <= '0;
            rem    <= '0;
            q      <= '0;
            bitn   <= '0;
            second <= 1'b0;
            done   <= 1'b0;
            code   <= 4'd8;
            tap    <= 5'd8;
        end else begin
            done <= 1'b0;
            // a start, even mid-way, begins again with the present inputs
            if (start) begin
                st <= T_MUL;
                ms <= '0;
            end else case (st)
                T_IDLE: ;
                // PRODUCTS
                T_MUL: begin
                    ms <= ms + 1'b1;
                    case (ms)
                        4'd0: kn  <= prod[19:0];
                        4'd1: cc  <= prod[19:0];
                        4'd2: ct2 <= prod[19:0];
                        4'd3: y0  <= prod;
                        4'd4: xl  <= prod;
                        // code = floor((2X + Y) / 2Y), X = K_FIX N c25 c75, Y = Delta ct^2 2^K_FRAC
                        4'd5: begin
                            num    <= ((DW'(xl) + (DW'(prod) << 10)) << 1) + (DW'(y0) << K_FRAC);
                            den    <= DW'(y0) << (K_FRAC + 1);
                            q      <= '0;
                            bitn   <= 3'(QW);
                            second <= 1'b0;
                            st     <= T_DIV;
                        end
                        4'd6: t1 <= prod[19:0];
                        // tap = floor((2 X2 + Y2) / 2 Y2), X2 = 16 c75 (ct - c25), Y2 = ct Delta
                        default: begin
                            num    <= (DW'(t1) << 5) + DW'(prod);
                            den    <= DW'(prod) << 1;
                            q      <= '0;
                            bitn   <= 3'(QW);
                            second <= 1'b1;
                            st     <= T_DIV;
                        end
                    endcase
                end
                T_DIV: begin
                    if (bitn == 3'd7) begin
                        if (!second) begin
                            code <= (q == '0) ? 4'd1 : (q > 5'd15) ? 4'd15 : q[3:0];
                            st   <= T_MUL;       // on to step 6
                        end else begin
                            tap  <= (q > 5'd16) ? 5'd16 : q;
                            done <= 1'b1;
                            st   <= T_IDLE;
                        end
                    end else if (bitn == 3'(QW)) begin
                        rem <= num;
                        if (num >= den_sh) begin
                            q    <= '1;
                            bitn <= 3'd7;
                        end else begin
                            bitn <= bitn - 1'b1;
                        end
                    end else begin
                        if (rem >= den_sh) begin
                            rem <= rem - den_sh;
                            q   <= q | (QW'(1) << bitn);
                        end
                        bitn <= (bitn == 3'd0) ? 3'd7 : bitn - 1'b1;
                    end
                end
                default: st <= T_IDLE;
            endcase
        end
    end

    assign busy = (st != T_IDLE);
endmodule
