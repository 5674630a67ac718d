// peral_inv_1, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_inv_1 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.1278, 0.1221);
  endspecify
endmodule
