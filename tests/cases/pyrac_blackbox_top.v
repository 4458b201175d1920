// The macro's black box by named ports, its supplies connected only with USE_POWER_PINS
module pyrac_blackbox_top (
      input  wire       vin, refp, refn, clk, rst_n
    , output wire [3:0] code
`ifdef USE_POWER_PINS
    , inout  wire       vdda, vddd, vss
`endif
);

    pyrac converter (
          .VIN(vin), .REFP(refp), .REFN(refn), .CLK(clk), .RST_N(rst_n)
        , .D0(code[0]), .D1(code[1]), .D2(code[2]), .D3(code[3])
`ifdef USE_POWER_PINS
        , .VDDA(vdda), .VDDD(vddd), .VSS(vss)
`endif
    );

endmodule
