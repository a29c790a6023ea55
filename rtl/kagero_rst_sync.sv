// kagero_rst_sync: reset synchroniser for the ref_clk domain.
//
// Ports: clk      in  ref_clk (50 MHz)
//        rst_n    in  asynchronous reset from the pin, active low
//        rst_sync_n out reset for every ref_clk flop: asserted asynchronously with rst_n,
//                       released synchronously, on the second rising edge of clk after rst_n rises.
//
// Clock-domain crossing: rst_n is asynchronous to ref_clk. Its assertion reaches rst_sync_n at
// once (asynchronous clear of both flops); its release passes a two-flop synchroniser, so the
// flops it resets all leave reset at the same edge and a metastable first flop has a full
// ref cycle (20 ns) to settle.
module kagero_rst_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic meta_q;  // first stage, may go metastable at the release; reset 0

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
