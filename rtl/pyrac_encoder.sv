`timescale 1ns / 1ps
// pyrac_encoder: the PYRAC thermometer-to-binary encoder (PYRAC architecture,
// Blocks and ports).
//
//   c[k] = maj(t[k-1], t[k], t[k+1]),  k = 1..15,  t[0] = 1, t[16] = 0
//          three-input bubble correction: one wrong bit with both
//          neighbours agreeing is outvoted
//   h[k] = c[k] & ~c[k+1],  c[16] = 0
//          one-hot: the top of the run of ones
//   code = OR over k of (h[k] ? k : 0)
//          a ROM: row k holds the binary value k
//
// code is registered on the rising edge of clk, the clock buffer's ckb, which
// rises at the end of the 100 ns evaluation, after the comparators have decided, and 900 ns before t can
// change again (PYRAC architecture, Timing). An all-zero thermometer gives 0.
// No reset: code is unknown until the first clk edge.
// pyrac/encoder.py is the bit-true model of these equations.

module pyrac_encoder (
    input  logic        clk,
    input  logic [15:1] therm,  // t1 (tap 1, lowest) .. t15 from the hold latches
    output logic [3:0]  code
);

    logic [16:0] t;    // thermometer padded with t[0] = 1 and t[16] = 0
    logic [16:1] c;    // bubble-corrected thermometer, c[16] = 0
    logic [15:1] h;    // one-hot
    logic [3:0]  rom;  // ROM output, the code before the register

    assign t     = {1'b0, therm, 1'b1};
    assign c[16] = 1'b0;

    for (genvar k = 1; k <= 15; k++) begin : g_bit
        assign c[k] = (t[k-1] & t[k]) | (t[k-1] & t[k+1]) | (t[k] & t[k+1]);
        assign h[k] = c[k] & ~c[k+1];
    end

    always_comb begin
        rom = 4'd0;
        for (int k = 1; k <= 15; k++)
            rom = rom | (h[k] ? 4'(k) : 4'd0);
    end

    always_ff @(posedge clk)
        code <= rom;

endmodule
