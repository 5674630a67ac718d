// peral_rom4_3, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_rom4_3 (BL0, BL1, WL);
  output BL0, BL1;
  input WL;

  bufif1 (BL0, 1'b0, WL);
  bufif1 (BL1, 1'b0, WL);

  specify
    (WL => BL0) = (0.0014, 0.2235);
    (WL => BL1) = (0.0014, 0.2235);
  endspecify
endmodule
