// bazring_cosim: simulation-only wrapper of bazring_logic for ngspice d_cosim.
// Not product RTL (not in rtl/, not synthesised).
//
// The model that Verilator generates lists ports in its own order; d_cosim maps
// its digital nodes onto the inputs and outputs in that order, so the wrapper
// has exactly one input vector and one output vector. d_cosim takes vector
// bits from the MSB down: node list position 0 is in[3] and out[13].
//   in[3:0]   = {test, sleep, ref_clk, ring_clk}
//   out[13:0] = {tout, valid, code[11:0]}
// So the SPICE instance lists inputs as [test sleep ref_clk ring_clk] and
// outputs as [tout valid c11 c10 ... c0] (see sim/bazring_logic.spice).
module bazring_cosim (
    input  logic [3:0]  in,
    output logic [13:0] out
);
    bazring_logic u_logic (
        .ring_clk(in[0]),
        .ref_clk (in[1]),
        .sleep   (in[2]),
        .test    (in[3]),
        .code    (out[11:0]),
        .valid   (out[12]),
        .tout    (out[13]));
endmodule
