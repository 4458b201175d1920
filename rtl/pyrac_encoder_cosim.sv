`timescale 1ns / 1ps
// pyrac_encoder_cosim: pyrac_encoder with one input vector and one output
// vector, the top module of the Icarus image that ngspice's d_cosim runs
// (simulation "ivlng") in the transistor-level benches.
//
// ivlng lays the top module's ports out in declaration order and each port
// most significant bit first (ngspice, src/xspice/verilog/icarus_shim.c), so
// the A-device's vectors map as
//   input  [ckb rst_n t15 t14 .. t1]  ->  din  = {clk, rst_n, therm[15:1]}
//   output [d3 d2 d1 d0]              ->  dout = code[3:0]
// benches/encoder_cosim.inc holds that A-device.

module pyrac_encoder_cosim (
    input  logic [16:0] din,   // {clk, rst_n, therm[15:1]}
    output logic [3:0]  dout   // code[3:0]
);

    pyrac_encoder u_encoder (
        .clk  (din[16]),
        .rst_n(din[15]),
        .therm(din[14:0]),
        .code (dout)
    );

endmodule
