// tb_bazring: bench top for the Verilator bench (tb_logic.cpp).
// Instantiates the product top bazring_logic unchanged and brings out, by
// hierarchical reference, the internal state that the checks look at.
module tb_bazring (
    input  logic        ring_clk,
    input  logic        ref_clk,
    input  logic        sleep,
    input  logic        test,
    output logic [11:0] code,
    output logic        valid,
    output logic        tout,
    // observation only
    output logic [11:0] obs_count,   // ring-domain binary count
    output logic [11:0] obs_gray,    // the word that crosses to REFCLK (first sync flops' input)
    output logic [5:0]  obs_wcnt,    // window counter
    output logic        obs_rst_ring_n,
    output logic        obs_rst_ref_n
);
    bazring_logic u_dut (
        .ring_clk(ring_clk), .ref_clk(ref_clk), .sleep(sleep), .test(test),
        .code(code), .valid(valid), .tout(tout));

    assign obs_count      = u_dut.u_count.count;
    assign obs_gray       = u_dut.u_sync_gray.d;
    assign obs_wcnt       = u_dut.u_window.wcnt;
    assign obs_rst_ring_n = u_dut.rst_ring_n;
    assign obs_rst_ref_n  = u_dut.rst_ref_n;
endmodule
