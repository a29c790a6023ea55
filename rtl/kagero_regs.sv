// kagero_regs: register block of kagero-clk and its manual path to the analog controls.
//
// The map (addresses, fields, reset values, access) is sw/kagero_regs.h; the localparams below
// copy it and tests/test_regmap.py checks this module against that header.
//
// Ports (all in the ref_clk domain; every flop here is clocked by the rising edge of ref_clk):
//   ref_clk          in   50 MHz reference
//   rst_sync_n       in   synchronised reset (kagero_rst_sync): asynchronous assert, synchronous release
//   reg_addr[3:0]    in   register address, sampled with reg_we / reg_re at the rising edge
//   reg_wdata[7:0]   in   write data
//   reg_we           in   write strobe: one rising edge with reg_we = 1 writes reg_addr
//   reg_re           in   read strobe: one rising edge with reg_re = 1 loads reg_rdata
//   reg_rdata[7:0]   out  read data, registered: set at the edge that samples reg_re, held until
//                         the next read; reset 0
//   st_locked, st_busy, st_no_band, st_near_end, st_state[2:0]
//                    in   STATUS fields from the lock detector and sequencer (next issue; the logic
//                         top ties them to 0 in this issue)
//   sticky_set[2:0]  in   set pulses for STICKY {lock_seen, search_fail, lol} (next issue; tied 0)
//   count_in[7:0]    in   COUNT read value (fb counters, next issue; tied 0)
//   gain_in[7:0]     in   GAIN read value (trim, next issue; tied 0)
//   band[3:0]        out  ring bank code, BAND.band; reset 0 (no caps, fastest)
//   icp[3:0]         out  pump code, TRIM.icp; reset 8
//   msel[2:0]        out  ratio select, RATIO.msel, M = 4 + msel, N = 2M; reset 4 (N = 16)
//   vsel[4:0]        out  preset tap 0..16, TAP.vsel; reset 8 (v50)
//   cp_en            out  pump live = CTRL.manual & CTRL.cp_en & ~CTRL.standby; reset 0
//   preset           out  preset drive = CTRL.manual & CTRL.preset & ~CTRL.standby; reset 0
//   pd               out  standby = CTRL.standby; reset 0
//
// Timing: a write sampled at rising edge k changes its register and the analog controls at that
// same edge k (every control is a flop output: no glitch when several CTRL bits change at once).
// band, icp, msel and vsel follow their registers whatever CTRL.manual is, until the sequencer
// (next issue) drives them in automatic mode; cp_en and preset stay 0 outside manual mode.
module kagero_regs (
    input  logic       ref_clk,
    input  logic       rst_sync_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    input  logic       st_locked,
    input  logic       st_busy,
    input  logic       st_no_band,
    input  logic       st_near_end,
    input  logic [2:0] st_state,
    input  logic [2:0] sticky_set,
    input  logic [7:0] count_in,
    input  logic [7:0] gain_in,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [2:0] msel,
    output logic [4:0] vsel,
    output logic       cp_en,
    output logic       preset,
    output logic       pd
);
    // ---- map, as sw/kagero_regs.h ----------------------------------------------------------
    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_RATIO  = 4'h1;
    localparam logic [3:0] ADDR_BAND   = 4'h2;
    localparam logic [3:0] ADDR_TRIM   = 4'h3;
    localparam logic [3:0] ADDR_TAP    = 4'h4;
    localparam logic [3:0] ADDR_STATUS = 4'h5;
    localparam logic [3:0] ADDR_STICKY = 4'h6;
    localparam logic [3:0] ADDR_COUNT  = 4'h7;
    localparam logic [3:0] ADDR_GAIN   = 4'h8;

    // CTRL bits
    localparam int CTRL_ENABLE  = 0;
    localparam int CTRL_STANDBY = 1;
    localparam int CTRL_MANUAL  = 2;
    // bit 3, restart, is outside CTRL_RW_MASK: never stored, reads 0 (its pulse goes to the
    // sequencer in the next issue)
    localparam int CTRL_CP_EN   = 4;
    localparam int CTRL_PRESET  = 5;
    localparam logic [7:0] CTRL_RW_MASK = 8'((1 << CTRL_ENABLE) | (1 << CTRL_STANDBY) |
        (1 << CTRL_MANUAL) | (1 << CTRL_CP_EN) | (1 << CTRL_PRESET));  // 0x37

    localparam logic [7:0] CTRL_RESET  = 8'h00;
    localparam logic [2:0] MSEL_RESET  = 3'd4;   // N = 16
    localparam logic [2:0] MSEL_MAX    = 3'd4;   // pcount counts M = 4..8
    localparam logic [3:0] BAND_RESET  = 4'd0;
    localparam logic [3:0] ICP_RESET   = 4'd8;
    localparam logic [4:0] VSEL_RESET  = 5'd8;   // v50
    localparam logic [4:0] VSEL_MAX    = 5'd16;  // 17 ladder taps

    // ---- storage ---------------------------------------------------------------------------
    logic [7:0] ctrl_q, ctrl_d;      // CTRL, RW bits only (restart is not stored)
    logic [2:0] sticky_q, sticky_d;  // STICKY {lock_seen, search_fail, lol}
    logic [2:0] msel_d;
    logic [3:0] band_d, icp_d;
    logic [4:0] vsel_d;

    logic wr_ctrl, wr_ratio, wr_band, wr_trim, wr_tap, wr_sticky;
    assign wr_ctrl   = reg_we && (reg_addr == ADDR_CTRL);
    assign wr_ratio  = reg_we && (reg_addr == ADDR_RATIO);
    assign wr_band   = reg_we && (reg_addr == ADDR_BAND);
    assign wr_trim   = reg_we && (reg_addr == ADDR_TRIM);
    assign wr_tap    = reg_we && (reg_addr == ADDR_TAP);
    assign wr_sticky = reg_we && (reg_addr == ADDR_STICKY);

    // next values; out-of-range msel and vsel saturate at their maxima
    always_comb begin
        ctrl_d = wr_ctrl ? (reg_wdata & CTRL_RW_MASK) : ctrl_q;
        msel_d = msel;
        if (wr_ratio) msel_d = (reg_wdata[2:0] > MSEL_MAX) ? MSEL_MAX : reg_wdata[2:0];
        band_d = wr_band ? reg_wdata[3:0] : band;
        icp_d  = wr_trim ? reg_wdata[3:0] : icp;
        vsel_d = vsel;
        if (wr_tap) vsel_d = (reg_wdata[4:0] > VSEL_MAX) ? VSEL_MAX : reg_wdata[4:0];
        // STICKY: a set wins over a clear written in the same cycle (no event is lost)
        sticky_d = (sticky_q & ~(wr_sticky ? reg_wdata[2:0] : 3'b000)) | sticky_set;
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ctrl_q   <= CTRL_RESET;
            sticky_q <= 3'b000;
            msel     <= MSEL_RESET;
            band     <= BAND_RESET;
            icp      <= ICP_RESET;
            vsel     <= VSEL_RESET;
            cp_en    <= 1'b0;
            preset   <= 1'b0;
            pd       <= CTRL_RESET[CTRL_STANDBY];
        end else begin
            ctrl_q   <= ctrl_d;
            sticky_q <= sticky_d;
            msel     <= msel_d;
            band     <= band_d;
            icp      <= icp_d;
            vsel     <= vsel_d;
            // manual path: the pump and the preset follow CTRL only in manual mode, out of standby
            cp_en    <= ctrl_d[CTRL_MANUAL] & ctrl_d[CTRL_CP_EN]  & ~ctrl_d[CTRL_STANDBY];
            preset   <= ctrl_d[CTRL_MANUAL] & ctrl_d[CTRL_PRESET] & ~ctrl_d[CTRL_STANDBY];
            pd       <= ctrl_d[CTRL_STANDBY];
        end
    end

    // ---- read port -------------------------------------------------------------------------
    logic [7:0] rd_mux;
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   rd_mux = ctrl_q;
            ADDR_RATIO:  rd_mux = {5'b0, msel};
            ADDR_BAND:   rd_mux = {4'b0, band};
            ADDR_TRIM:   rd_mux = {4'b0, icp};
            ADDR_TAP:    rd_mux = {3'b0, vsel};
            ADDR_STATUS: rd_mux = {st_state, st_near_end, st_no_band, pd, st_busy, st_locked};
            ADDR_STICKY: rd_mux = {5'b0, sticky_q};
            ADDR_COUNT:  rd_mux = count_in;
            ADDR_GAIN:   rd_mux = gain_in;
            default:     rd_mux = 8'h00;  // 0x9..0xF unused
        endcase
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)  reg_rdata <= 8'h00;
        else if (reg_re)  reg_rdata <= rd_mux;
    end
endmodule
