// ref_gap: notices a REFCLK gap in the ring domain [F4].
//
// REFCLK is brought onto the ring clock through two flops; rcnt counts the
// ring edges since the last synchronised REFCLK rising edge and stops at B.
// The ring edge at which rcnt reaches B flips gap_tgl, once per gap; the
// REFCLK domain synchronises gap_tgl and discards the window in progress.
// gap_tgl comes straight from a flop and changes once per gap, so its
// two-flop crossing back to REFCLK needs no handshake.
//
// The bound B = 24 ring edges (the plan of record, Logic; design review F4):
//   - no false gap: two synchronised REFCLK edges lie at most
//     ceil(f * 50 ns) + 1 ring edges apart (one edge for where each lands in
//     its synchroniser), so a running REFCLK never lets rcnt reach 24 while
//     f * 50 ns <= 23, i.e. a ring up to 460 MHz. The ring runs at 50 to
//     about 320 MHz (the project's row ring_fmax: 313.15 MHz), at most 16
//     ring edges in a REFCLK period, and the logic is timed at 391.44 MHz
//     (1.25 x ring_fmax, design review F2), 20 edges: both clear of 24.
//   - a gap is always seen: a REFCLK interval longer than B + 4 = 28 ring
//     periods (two synchroniser edges, the detecting edge, one more for a
//     late resolving first flop) flips gap_tgl before REFCLK returns (less
//     the REFCLK flop's setup time, some 0.1 ns): 560 ns
//     at 50 MHz, 89 ns at 313 MHz (one lost REFCLK edge is a gap there).
//   - intervals of 24 to 28 ring periods may or may not count as a gap;
//     either way the code still counts the ring edges between its two
//     sampling REFCLK edges, so a short stop lengthens its window by at most
//     28 ring periods.
module ref_gap #(
    parameter int B = 24
) (
    input  logic clk,      // ring clock
    input  logic rst_n,    // ring-domain reset, asynchronous assert
    input  logic ref_clk,  // REFCLK, asynchronous to clk
    output logic gap_tgl   // flips once for every gap
);
    localparam int CW = $clog2(B + 1);
    localparam logic [CW-1:0] BOUND = CW'(B);

    logic [2:0]    ref_q;   // [0] may go metastable, [1] synchronised, [2] its last value
    logic [CW-1:0] rcnt;

    wire ref_edge = ref_q[1] & ~ref_q[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_q   <= '0;
            rcnt    <= '0;
            gap_tgl <= 1'b0;
        end else begin
            ref_q <= {ref_q[1:0], ref_clk};
            if (ref_edge) begin
                rcnt <= '0;
            end else if (rcnt != BOUND) begin
                rcnt <= rcnt + 1'b1;
                if (rcnt == BOUND - 1'b1) gap_tgl <= ~gap_tgl;
            end
        end
    end
endmodule
