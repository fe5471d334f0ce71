// tb_reset: reset test of the conversion logic in Icarus Verilog (4-state),
// row reset_unknowns (figure reset.unknowns). Run: make reset-test.
//
// Every register of bazring_logic starts at X (Icarus's power-up state). Both
// clocks run from time zero: the ring at 313.0 MHz (the project's row
// ring_fmax) and REFCLK at 20 MHz, at unrelated phases. SLEEP and TEST are
// driven from time zero: SLEEP rises from X to 1 at time zero (a nonblocking
// assignment, so every process of the design already waits on its edge) and
// TEST is 0. Then:
//   1.000 us + 7 ns   SLEEP falls (wake)
//   6.5 us            TEST rises (TOUT runs); 11.2 us TEST falls
//   13.0 us           SLEEP rises for 0.4 us (asynchronously, mid-window)
//   24.0 us           end
// From 1 ps after time zero (SLEEP high for 1 ps: in this zero-delay model the
// asynchronous reset clears each register in the time step of SLEEP's edge)
// to the end, code, valid and tout are sampled every 100 ps and at each of
// their changes; every sample with an X or Z bit counts as one unknown.
// Prints "samples", "valid_pulses", "tout_rises" and, last, "unknowns = N".
// The test only judges if it exercised the outputs: at least 6 VALID pulses
// (8 are due: 4 after each wake) and 15 TOUT rises (23 are due: 4.7 us of TEST
// at 204 ns a TOUT period), or it stops with $fatal (non-zero exit).
//
// Limits: a SLEEP that is already 1 before any process runs (no edge at all)
// would leave the registers at X until their first clock edge; the design
// takes SLEEP's edge at power-up (datasheet: SLEEP high at power-up), and
// silicon's asynchronous clear acts on the level.
`timescale 1ps / 1ps
module tb_reset;
    localparam int RING_HALF = 1597;    // ps: 313.1 MHz
    localparam int REF_HALF  = 25000;   // ps: 20 MHz
    localparam int SAMPLE    = 100;     // ps between samples

    logic        ring_clk = 1'b0;
    logic        ref_clk  = 1'b0;
    logic        sleep;
    logic        test;
    logic [11:0] code;
    logic        valid, tout;

    bazring_logic dut (
        .ring_clk(ring_clk), .ref_clk(ref_clk), .sleep(sleep), .test(test),
        .code(code), .valid(valid), .tout(tout));

    // both clocks from time zero, unrelated phases
    initial begin
        #700;
        forever #RING_HALF ring_clk = ~ring_clk;
    end
    initial begin
        #13100;
        forever #REF_HALF ref_clk = ~ref_clk;
    end

    initial begin
        sleep <= 1'b1;          // X -> 1 at time zero
        test  <= 1'b0;
        #1_000_007 sleep = 1'b0;
        #5_499_993 test  = 1'b1;
        #4_700_000 test  = 1'b0;
        #1_800_000 sleep = 1'b1;
        #400_000   sleep = 1'b0;
    end

    longint samples = 0, unknowns = 0, valid_pulses = 0, tout_rises = 0;
    bit     checking = 1'b0;

    task automatic sample();
        samples++;
        if ((^{code, valid, tout}) === 1'bx) begin   // any X or Z bit makes the XOR X
            unknowns++;
            if (unknowns <= 5)
                $display("unknown at %0t ps: code %b valid %b tout %b sleep %b", $time, code, valid, tout, sleep);
        end
    endtask

    initial begin
        #1 checking = 1'b1;
        forever begin
            sample();
            #SAMPLE;
        end
    end
    always @(code or valid or tout) if (checking) sample();
    always @(posedge valid) if (checking) valid_pulses++;
    always @(posedge tout)  if (checking) tout_rises++;

    initial begin
        #24_000_000;
        $display("samples = %0d", samples);
        $display("valid_pulses = %0d", valid_pulses);
        $display("tout_rises = %0d", tout_rises);
        if (valid_pulses < 6 || tout_rises < 15)
            $fatal(1, "reset test did not exercise the outputs (valid_pulses %0d, tout_rises %0d)",
                   valid_pulses, tout_rises);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end
endmodule
