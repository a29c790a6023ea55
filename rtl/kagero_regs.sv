// Register block: the map of sw/kagero_regs.h, its write rules and the manual values.
module kagero_regs (
    input  logic       ref_clk,
    input  logic       rst_sync_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    // STATUS, STICKY, COUNT, GAIN sources
    input  logic       st_locked,
    input  logic       st_busy,
    input  logic       st_no_band,
    input  logic       st_near_end,
    input  logic [2:0] st_state,
    input  logic [3:0] sticky_set,
    input  logic [7:0] count_in,
    input  logic [7:0] gain_in,
    // live controls, read back by BAND, TRIM, TAP
    input  logic [3:0] band_live,
    input  logic [3:0] icp_live,
    input  logic [5:0] vsel_live,
    input  logic       pd_live,
    // next values: the controls take them at this edge
    output logic       auto_d,      // CTRL.enable and not CTRL.manual
    output logic       standby_d,
    output logic       man_cp_en_d,
    output logic       man_preset_d,
    output logic [3:0] man_band_d,
    output logic [3:0] man_icp_d,
    output logic [2:0] man_msel_d,
    output logic [5:0] man_vsel_d,
    // write events of this edge
    output logic       start_evt,   // enable written from 0 to 1, or restart, in automatic mode
    output logic       ratio_evt,   // RATIO changed
    output logic       band_evt,    // BAND written with a band other than the live one
    output logic [3:0] band_wval
);
    // MAP (sw/kagero_regs.h; tests/test_regmap.py checks it)
    localparam logic [3:0] ADDR_CTRL   = 4'h0;
    localparam logic [3:0] ADDR_RATIO  = 4'h1;
    localparam logic [3:0] ADDR_BAND   = 4'h2;
    localparam logic [3:0] ADDR_TRIM   = 4'h3;
    localparam logic [3:0] ADDR_TAP    = 4'h4;
    localparam logic [3:0] ADDR_STATUS = 4'h5;
    localparam logic [3:0] ADDR_STICKY = 4'h6;
    localparam logic [3:0] ADDR_COUNT  = 4'h7;
    localparam logic [3:0] ADDR_GAIN   = 4'h8;

    // CTRL bits; restart (bit 3) is a pulse, never stored
    localparam int CTRL_ENABLE  = 0;
    localparam int CTRL_STANDBY = 1;
    localparam int CTRL_MANUAL  = 2;
    localparam int CTRL_RESTART = 3;
    localparam int CTRL_CP_EN   = 4;
    localparam int CTRL_PRESET  = 5;
    localparam logic [7:0] CTRL_RW_MASK = 8'h37;
    localparam logic [3:0] STICKY_W1C_MASK = 4'hF;

    // RESET VALUES
    localparam logic [7:0] CTRL_RESET = 8'h00;
    localparam logic [2:0] MSEL_RESET = 3'd4;   // N = 16
    localparam logic [2:0] MSEL_MAX   = 3'd4;   // pcount counts M = 4..8
    localparam logic [3:0] BAND_RESET = 4'd0;
    localparam logic [3:0] ICP_RESET  = 4'd8;
    localparam logic [5:0] VSEL_RESET = 6'd16;  // v50
    localparam logic [5:0] VSEL_MAX   = 6'd32;  // 33 taps and half-taps

    // STORAGE
    logic [7:0] ctrl_q, ctrl_d;
    logic [3:0] sticky_q;
    logic [2:0] msel_q;
    logic [3:0] band_q, icp_q;
    logic [5:0] vsel_q;

    logic wr_ctrl, wr_ratio, wr_band, wr_trim, wr_tap, wr_sticky;
    assign wr_ctrl   = reg_we && (reg_addr == ADDR_CTRL);
    assign wr_ratio  = reg_we && (reg_addr == ADDR_RATIO);
    assign wr_band   = reg_we && (reg_addr == ADDR_BAND);
    assign wr_trim   = reg_we && (reg_addr == ADDR_TRIM);
    assign wr_tap    = reg_we && (reg_addr == ADDR_TAP);
    assign wr_sticky = reg_we && (reg_addr == ADDR_STICKY);

    logic auto_q;
    assign auto_q = ctrl_q[CTRL_ENABLE] & ~ctrl_q[CTRL_MANUAL];

    // NEXT VALUES; out-of-range msel and vsel saturate
    always_comb begin
        ctrl_d       = wr_ctrl ? (reg_wdata & CTRL_RW_MASK) : ctrl_q;
        man_msel_d   = msel_q;
        if (wr_ratio) man_msel_d = (reg_wdata[2:0] > MSEL_MAX) ? MSEL_MAX : reg_wdata[2:0];
        man_band_d   = wr_band ? reg_wdata[3:0] : band_q;
        man_icp_d    = wr_trim ? reg_wdata[3:0] : icp_q;
        man_vsel_d   = vsel_q;
        if (wr_tap) man_vsel_d = (reg_wdata[5:0] > VSEL_MAX) ? VSEL_MAX : reg_wdata[5:0];
        auto_d       = ctrl_d[CTRL_ENABLE] & ~ctrl_d[CTRL_MANUAL];
        standby_d    = ctrl_d[CTRL_STANDBY];
        // the pump and the preset buffer stay off with enable = 0
        man_cp_en_d  = ctrl_d[CTRL_ENABLE] & ctrl_d[CTRL_MANUAL] & ctrl_d[CTRL_CP_EN]  & ~ctrl_d[CTRL_STANDBY];
        man_preset_d = ctrl_d[CTRL_ENABLE] & ctrl_d[CTRL_MANUAL] & ctrl_d[CTRL_PRESET] & ~ctrl_d[CTRL_STANDBY];
        // WRITE RULES: a write that changes nothing does nothing
        start_evt = auto_d && (!auto_q || (wr_ctrl && reg_wdata[CTRL_RESTART]));
        ratio_evt = wr_ratio && (man_msel_d != msel_q);
        band_evt  = wr_band && (reg_wdata[3:0] != band_live);
        band_wval = reg_wdata[3:0];
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ctrl_q   <= CTRL_RESET;
            sticky_q <= '0;
            msel_q   <= MSEL_RESET;
            band_q   <= BAND_RESET;
            icp_q    <= ICP_RESET;
            vsel_q   <= VSEL_RESET;
        end else begin
            ctrl_q   <= ctrl_d;
            // a set wins over a clear written in the same cycle
            sticky_q <= (sticky_q & ~(wr_sticky ? reg_wdata[3:0] & STICKY_W1C_MASK : 4'h0))
                        | sticky_set;
            msel_q   <= man_msel_d;
            band_q   <= man_band_d;
            icp_q    <= man_icp_d;
            vsel_q   <= man_vsel_d;
        end
    end

    // READ PORT: BAND, TRIM, TAP read the live controls (the stored values in manual mode)
    logic [7:0] rd_mux;
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   rd_mux = ctrl_q;
            ADDR_RATIO:  rd_mux = {5'b0, msel_q};
            ADDR_BAND:   rd_mux = {4'b0, band_live};
            ADDR_TRIM:   rd_mux = {4'b0, icp_live};
            ADDR_TAP:    rd_mux = {2'b0, vsel_live};
            ADDR_STATUS: rd_mux = {st_state, st_near_end, st_no_band, pd_live, st_busy, st_locked};
            ADDR_STICKY: rd_mux = {4'b0, sticky_q};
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
