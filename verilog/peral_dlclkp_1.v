// peral_dlclkp_1, written by peral.verilog from the typical Liberty.
`timescale 1ns/1ps

module peral_dlclkp_1 (GCLK, GATE, CLK);
  output GCLK;
  input GATE, CLK;
  reg enable;

  always @(CLK or GATE)
    if (!CLK)
      enable = GATE;

  assign GCLK = CLK & enable;

  specify
    (posedge CLK => (GCLK : CLK)) = (0.1920, 0.1737);
    (negedge CLK => (GCLK : CLK)) = (0.1920, 0.1737);
    $setuphold(posedge CLK, posedge GATE, 0.5046, 0.0333);
    $setuphold(posedge CLK, negedge GATE, 1.1012, -0.1487);
    $width(posedge CLK, 0.2595);
    $width(negedge CLK, 0.6525);
  endspecify
endmodule
