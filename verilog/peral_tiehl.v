// peral_tiehl, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_tiehl (HI, LO);
  output HI, LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
