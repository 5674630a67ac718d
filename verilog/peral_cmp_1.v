// peral_cmp_1, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_cmp_1 (Y, D, DN, S, SN);
  output Y;
  input D, DN, S, SN;

  assign Y = ~(D&SN | DN&S);

  specify
    (D => Y) = (0.2202, 0.1799);
    (DN => Y) = (0.2202, 0.1799);
    (S => Y) = (0.2370, 0.1838);
    (SN => Y) = (0.2370, 0.1838);
  endspecify
endmodule
