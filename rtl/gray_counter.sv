// gray_counter: 12-bit binary count on the ring clock, registered Gray output.
// count increments on every rising ring edge; gray is gray(count) taken one
// ring edge later, so gray (the only bus that crosses to REFCLK) comes
// straight from flops and changes exactly one bit per ring edge.
// After n ring edges counted since reset: count = n, gray = gray(n - 1)
// (gray = 0 for n = 0 and 1). The constant lag cancels in the window difference.
module gray_counter #(
    parameter int W = 12
) (
    input  logic         clk,     // ring clock
    input  logic         rst_n,   // ring-domain reset, asynchronous assert
    output logic [W-1:0] count,   // binary count (bit 5 feeds testdiv)
    output logic [W-1:0] gray     // registered Gray code, crosses to REFCLK
);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 1'b1;          // wraps modulo 2^W
            gray  <= count ^ (count >> 1);  // binary to Gray, registered
        end
    end
endmodule
