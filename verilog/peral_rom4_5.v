// peral_rom4_5, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_rom4_5 (BL0, BL2, WL);
  output BL0, BL2;
  input WL;

  bufif1 (BL0, 1'b0, WL);
  bufif1 (BL2, 1'b0, WL);

  specify
    (WL => BL0) = (0.0014, 0.2235);
    (WL => BL2) = (0.0014, 0.2235);
  endspecify
endmodule
