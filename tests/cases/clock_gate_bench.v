// Gated clock of peral_dlclkp_1 with GATE set before a clock edge and changed while CLK is high.
`timescale 1ns/1ps
module bench;
  reg CLK, GATE;
  wire GCLK;

  peral_dlclkp_1 dut (.GCLK(GCLK), .GATE(GATE), .CLK(CLK));

  always @(GCLK)
    if ($realtime > 1)
      $display("GCLK %b %.4f", GCLK, $realtime);

  initial begin
    CLK = 0; GATE = 1; #2;
    CLK = 1; #1 $display("enabled_high %b", GCLK);
    GATE = 0; #1 $display("gate_falls_while_high %b", GCLK);
    CLK = 0; #1 $display("enabled_low %b", GCLK);
    CLK = 1; #1 $display("disabled_high %b", GCLK);
    GATE = 1; #1 $display("gate_rises_while_high %b", GCLK);
    CLK = 0; #1 $display("disabled_low %b", GCLK);
    $finish;
  end
endmodule
