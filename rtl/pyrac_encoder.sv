`timescale 1ns / 1ps
// pyrac_encoder: the PYRAC thermometer-to-binary encoder. A three-input
// majority vote corrects single bubbles, the top of the corrected run of ones
// selects a ROM row, and the code is registered on clk (the clock buffer's
// ckb, which rises at the end of the 100 ns evaluation). rst_n low clears
// the register at once, with or without a clock; pyrac/encoder.py is the
// bit-true model.
//
//   c[k] = maj(t[k-1], t[k], t[k+1]),  k = 1..15,  t[0] = 1, t[16] = 0
//   h[k] = c[k] & ~c[k+1],             c[16] = 0
//   code = OR over k of (h[k] ? k : 0)

module pyrac_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] therm,  // t1 (tap 1, lowest) .. t15 from the hold latches
    output logic [3:0]  code
);

    logic [16:0] t;    // thermometer padded with t[0] = 1 and t[16] = 0
    logic [16:1] c;    // bubble-corrected thermometer, c[16] = 0
    logic [15:1] h;    // one-hot
    logic [3:0]  rom;  // ROM output, the code before the register

    assign t     = {1'b0, therm, 1'b1};
    assign c[16] = 1'b0;

    // bubble correction and one-hot
    for (genvar k = 1; k <= 15; k++) begin : g_bit
        assign c[k] = (t[k-1] & t[k]) | (t[k-1] & t[k+1]) | (t[k] & t[k+1]);
        assign h[k] = c[k] & ~c[k+1];
    end

    // ROM: row k holds k
    always_comb begin
        rom = 4'd0;
        for (int k = 1; k <= 15; k++)
            rom = rom | (h[k] ? 4'(k) : 4'd0);
    end

    // The clear is asynchronous because the MCU's reset may come with the
    // clock stopped: a synchronous one would keep the old code until an edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= 4'd0;
        else
            code <= rom;

endmodule
