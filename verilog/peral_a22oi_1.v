// peral_a22oi_1, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_a22oi_1 (Y, A1, A2, B1, B2);
  output Y;
  input A1, A2, B1, B2;

  assign Y = ~(A1&A2 | B1&B2);

  specify
    (A1 => Y) = (0.2413, 0.1896);
    (A2 => Y) = (0.2480, 0.1923);
    (B1 => Y) = (0.2311, 0.1775);
    (B2 => Y) = (0.2377, 0.1802);
  endspecify
endmodule
