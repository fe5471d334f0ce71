// sync2: two-flop synchroniser, W bits wide, cleared by the domain's reset.
// Used for the 12 Gray bits on REFCLK (only one bit may change near a REFCLK
// edge, so the sampled word is the old or the new count, never a mix) and,
// one bit wide on the ring clock, for TEST.
module sync2 #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,   // asynchronous assert
    input  logic [W-1:0] d,       // from the other clock domain
    output logic [W-1:0] q        // two clock edges later
);
    logic [W-1:0] meta;           // first stage, may go metastable

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
