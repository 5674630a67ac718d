// peral_dlhq_1, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_dlhq_1 (Q, D, GATE);
  output reg Q;
  input D, GATE;

  always @(D or GATE)
    if (GATE)
      Q = D;

  specify
    (D => Q) = (0.3980, 0.3459);
    (posedge GATE => (Q +: D)) = (0.3908, 0.3852);
    $setuphold(negedge GATE, D, 0.7688, 0.1223);
    $width(posedge GATE, 0.5099);
  endspecify
endmodule
