// Word-line clock gate whose enable comes through an inverter and whose gated clock opens a latch.
module clock_gating (CLK, EN, D, Q);
  input CLK, EN, D;
  output Q;
  wire enable, gated;

  peral_inv_1 u_enable (.Y(enable), .A(EN));
  peral_dlclkp_1 u_gate (.GCLK(gated), .GATE(enable), .CLK(CLK));
  peral_dlhq_1 u_latch (.Q(Q), .D(D), .GATE(gated));
endmodule
