// peral_rom4_A, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_rom4_A (BL1, BL3, WL);
  output BL1, BL3;
  input WL;

  bufif1 (BL1, 1'b0, WL);
  bufif1 (BL3, 1'b0, WL);

  specify
    (WL => BL1) = (0.0014, 0.2235);
    (WL => BL3) = (0.0014, 0.2235);
  endspecify
endmodule
