// peral_dlhq_1, written by peral.verilog from the cell description.
`timescale 1ns/1ps

module peral_dlhq_1 (Q, D, GATE);
  output reg Q;
  input D, GATE;

  always @(D or GATE)
    if (GATE)
      Q = D;
endmodule
