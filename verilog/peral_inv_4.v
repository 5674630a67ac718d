// peral_inv_4, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_inv_4 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.0809, 0.0757);
  endspecify
endmodule
