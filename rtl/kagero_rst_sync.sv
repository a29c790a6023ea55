// Reset synchroniser: asynchronous assertion, release on the second rising clock edge.
module kagero_rst_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    // CDC: rst_n (asynchronous) -> clk, two-flop synchroniser on the release only
    logic meta_q;  // first stage; reset 0

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta_q     <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta_q     <= 1'b1;
            rst_sync_n <= meta_q;
        end
    end
endmodule
