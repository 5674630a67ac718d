// peral_nor2_0, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_nor2_0 (Y, A, B);
  output Y;
  input A, B;

  assign Y = ~(A|B);

  specify
    (A => Y) = (0.5562, 0.2365);
    (B => Y) = (0.5586, 0.2359);
  endspecify
endmodule
