// window: the 2.000 us conversion window on REFCLK (40 cycles at 20 MHz).
//
// The window counter wcnt runs 0..N-1; a boundary is the REFCLK edge at which
// wcnt = N-1. It is self-correcting: from N-1 and from any unused state
// (40..63) it goes to 0 at the next edge; an unused state is no boundary. At each boundary the synchronised Gray word is
// turned to binary B[k] and code = B[k] - B[k-1] mod 2^W.
//
// Latency: the Gray word seen at REFCLK edge m was sampled (first sync2 flop)
// at edge m-2. So the code registered at edge m (VALID high from edge m to
// edge m+1) counts the ring rising edges between REFCLK edges m-42 and m-2.
//
// Start-up [R9]: wcnt resets to N-2, so the first boundary is edge R+2 (R is
// the edge that releases reset); its word, sampled at R, is only stored.
// The second boundary (R+42, word sampled at R+40) opens the first window,
// the third (R+82) closes it and is the first VALID. R is at least one full
// REFCLK cycle after SLEEP falls (two-flop release), so the first window
// starts more than 41 cycles (2.05 us) after wake.
//
// REFCLK gap [F4]: gap_tgl_s is the ring domain's gap toggle (ref_gap),
// synchronised on REFCLK. For a gap that ref_gap is sure to see, with j the
// first REFCLK edge after it, the flip is seen (gap high) at edge j+2; one
// edge later for a stop near ref_gap's bound. Where gap is high, armed clears:
// no VALID there, and the next boundary only opens a window, so no window
// that holds a gap raises VALID (its closing boundary is at j+2 or later),
// and the first VALID after REFCLK returns, at most 82 REFCLK edges after
// edge j, comes from a window that starts after the gap.
module window #(
    parameter int W = 12,   // counter width
    parameter int N = 40    // REFCLK cycles per window
) (
    input  logic         clk,     // REFCLK
    input  logic         rst_n,   // REFCLK-domain reset, asynchronous assert
    input  logic [W-1:0] gray_s,  // Gray count, synchronised to REFCLK
    input  logic         gap_tgl_s, // gap toggle, synchronised to REFCLK
    output logic [W-1:0] code,    // ring edges in the last window, mod 2^W
    output logic         valid    // one REFCLK cycle per new code
);
    localparam int CW = $clog2(N);
    localparam logic [CW-1:0] LAST  = CW'(N - 1);
    localparam logic [CW-1:0] START = CW'(N - 2);

    logic [CW-1:0] wcnt;
    logic [W-1:0]  bin;       // gray_s in binary
    logic [W-1:0]  prev;      // binary word of the previous boundary
    logic          primed;    // one boundary seen since reset (prev unusable)
    logic          armed;     // prev opens a full window with no gap
    logic          gap_tgl_d; // gap_tgl_s one REFCLK edge earlier

    // Gray to binary: bin[i] = XOR of gray_s[W-1:i].
    always_comb begin
        bin[W-1] = gray_s[W-1];
        for (int i = W - 2; i >= 0; i--) bin[i] = bin[i+1] ^ gray_s[i];
    end

    wire boundary = (wcnt == LAST);
    wire gap      = gap_tgl_s ^ gap_tgl_d;   // a gap seen at this edge

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wcnt   <= START;
            prev   <= '0;
            code   <= '0;
            valid  <= 1'b0;
            primed <= 1'b0;
            armed  <= 1'b0;
            gap_tgl_d <= 1'b0;
        end else begin
            valid     <= 1'b0;
            gap_tgl_d <= gap_tgl_s;
            if (boundary) begin
                wcnt   <= '0;
                prev   <= bin;
                primed <= 1'b1;
                armed  <= primed;
                if (armed && !gap) begin
                    code  <= bin - prev;   // modulo 2^W
                    valid <= 1'b1;
                end
            end else if (wcnt > LAST) begin
                wcnt <= '0;                // unused state: back to the count
            end else begin
                wcnt <= wcnt + 1'b1;
            end
            if (gap) armed <= 1'b0;    // the window in progress holds a gap (wins)
        end
    end
endmodule
