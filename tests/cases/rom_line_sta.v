// A ROM line of one word for OpenSTA: a word-line driver, a ROM cell, the line-end cell and its output latch.
module rom_line (CLK, SEL_B, Q);
  input CLK;
  input [1:0] SEL_B;
  output Q;
  wire pre_b, wl0, wl1, line, y, unused;

  peral_inv_1 u_clk_b (.Y(pre_b), .A(CLK));
  peral_nor2_0 u_driver0 (.Y(wl0), .A(CLK), .B(SEL_B[0]));
  peral_nor2_0 u_driver1 (.Y(wl1), .A(CLK), .B(SEL_B[1]));
  peral_rom4_5 u_word0 (.BL0(line), .BL2(unused), .WL(wl0));
  peral_pchg_1 u_end (.Y(y), .LINE(line), .PRE_B(pre_b));
  peral_dlhq_1 u_latch (.Q(Q), .D(y), .GATE(pre_b));
endmodule
