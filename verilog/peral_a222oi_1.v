// peral_a222oi_1, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_a222oi_1 (Y, A1, A2, B1, B2, C1, C2);
  output Y;
  input A1, A2, B1, B2, C1, C2;

  assign Y = ~(A1&A2 | B1&B2 | C1&C2);

  specify
    (A1 => Y) = (0.4538, 0.2275);
    (A2 => Y) = (0.4643, 0.2301);
    (B1 => Y) = (0.4458, 0.2183);
    (B2 => Y) = (0.4559, 0.2207);
    (C1 => Y) = (0.4217, 0.2056);
    (C2 => Y) = (0.4316, 0.2080);
  endspecify
endmodule
