// peral_pchg_1, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_pchg_1 (Y, LINE, PRE_B);
  output Y;
  inout LINE;
  input PRE_B;
  wire keep;

  bufif0 (strong1, highz0) #(0.3017, 0.3017, 0) precharge (LINE, 1'b1, PRE_B);
  not (keep, Y);
  bufif1 (weak1, highz0) keeper (LINE, 1'b1, keep);
  assign Y = ~LINE;

  specify
    (LINE => Y) = (0.2276, 0.1920);
    $width(negedge PRE_B, 1.1501);
  endspecify
endmodule
