// Free-running Gray counters of both feedback edges, read in the reference domain.
module kagero_fbcount #(
    parameter int W = 10            // 732 edges in 256 cycles at 143 MHz fit
) (
    input  logic         fb_clk,
    input  logic         fb_rst_n,  // fb domain reset, released on a rising fb edge
    input  logic         ref_clk,
    input  logic         rst_sync_n,
    output logic [W-1:0] rise_cnt,  // rising edges, binary, counter value 3 ref cycles ago
    output logic [W-1:0] fall_cnt,  // falling edges, likewise
    output logic         no_fb      // no rising edge seen over 16 reference cycles
);
    // FB DOMAIN: one Gray counter on each edge
    logic [W-1:0] gray_r, gray_f;

    function automatic logic [W-1:0] gray_inc(input logic [W-1:0] g);
        logic [W-1:0] b;
        b[W-1] = g[W-1];
        for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        b = b + 1'b1;
        return b ^ (b >> 1);
    endfunction

    function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
        logic [W-1:0] b;
        b[W-1] = g[W-1];
        for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) gray_r <= '0;
        else           gray_r <= gray_inc(gray_r);
    end

    always_ff @(negedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) gray_f <= '0;
        else           gray_f <= gray_inc(gray_f);
    end

    // CDC: gray_r, gray_f (fb domain) -> ref domain, two-flop synchronisers on Gray
    // codes: one bit changes a step, so a sample taken mid-change is off by one, never torn
    logic [W-1:0] meta_r, meta_f, sync_r, sync_f;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            meta_r   <= '0;
            meta_f   <= '0;
            sync_r   <= '0;
            sync_f   <= '0;
            rise_cnt <= '0;
            fall_cnt <= '0;
        end else begin
            meta_r   <= gray_r;
            meta_f   <= gray_f;
            sync_r   <= meta_r;
            sync_f   <= meta_f;
            rise_cnt <= gray2bin(sync_r);
            fall_cnt <= gray2bin(sync_f);
        end
    end

    // NO FB: the rising count unchanged for 16 cycles
    logic [W-1:0] last_r;
    logic [4:0]   still;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            last_r <= '0;
            still  <= '0;
        end else begin
            last_r <= rise_cnt;
            if (rise_cnt != last_r) still <= '0;
            else if (!still[4])     still <= still + 1'b1;
        end
    end

    assign no_fb = still[4];
endmodule
