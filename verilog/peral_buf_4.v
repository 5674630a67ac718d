// peral_buf_4, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_buf_4 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.1282, 0.1329);
  endspecify
endmodule
