// The smallest MCU-side top around the PYRAC macro, as an integrator writes it (PYRAC architecture,
// Views and integration): the macro, and four registers that take its code D0..D3 on the MCU's own
// clock. VIN, REFP and REFN run from the top's pins straight to the macro's; CLK and RST_N come
// from the top's pins too. The supplies are not ports here: the flow's power grid makes them
// (flow/integration/pdn.tcl).
module pyrac_mcu (
  input  wire        mcu_clk,  // the MCU's clock; its rising edge comes as CLK rises
  input  wire        CLK,      // the converter's clock: high for the 100 ns evaluation of each 1 us
  input  wire        RST_N,    // clears the macro's code register, low active
  input  wire        VIN,      // analog input, REFN to REFP
  input  wire        REFP,     // upper reference, 1.05 V
  input  wire        REFN,     // lower reference, 0.55 V
  output logic [3:0] code      // the code, registered on mcu_clk
);
  logic [3:0] d;

  pyrac u_adc (
    .VIN(VIN), .REFP(REFP), .REFN(REFN), .CLK(CLK), .RST_N(RST_N),
    .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3])
  );

  // D changes just after CLK falls and holds for the 900 ns until the next fall: the register
  // samples it as CLK rises
  always_ff @(posedge mcu_clk) code <= d;
endmodule
