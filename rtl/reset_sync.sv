// reset_sync: reset synchroniser for one clock domain [R9].
// SLEEP asserts the domain's reset at once (asynchronously, no clock needed,
// so it works with the ring stopped); the release is synchronous: rst_n rises
// on the second rising clock edge after SLEEP falls, so no flop of the domain
// sees reset removed close to its clock edge.
module reset_sync (
    input  logic clk,     // the domain's clock
    input  logic sleep,   // active high, asynchronous
    output logic rst_n    // active-low reset for the domain
);
    logic [1:0] stage;

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) stage <= 2'b00;
        else       stage <= {stage[0], 1'b1};
    end

    assign rst_n = stage[1];
endmodule
