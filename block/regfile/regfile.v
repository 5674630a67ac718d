// A 4-word by 4-bit latch-array register file with one write port and one read port, built from PERAL cells.
module regfile (CLK, WE, WADDR, WDATA, RADDR, RDATA);
  input CLK;
  input WE;
  input [1:0] WADDR;
  input [3:0] WDATA;
  input [1:0] RADDR;
  output [3:0] RDATA;

  wire clk_n, clk_word_n;
  wire we_dn, we_d;
  wire [1:0] waddr_dn, waddr_d;
  wire [3:0] wdata_dn, wdata_d;
  wire we_l;
  wire [1:0] waddr_l, waddr_n, raddr_n;
  wire [3:0] wdata_l, select, enable_n, word, read;
  wire [3:0] q0, q1, q2, q3, low_pair, high_pair;

  // CLOCK
  // The input latches have an inverter of their own, so that their GATE falls soon after CLK rises.
  peral_inv_1 u_clk_n (.Y(clk_n), .A(CLK));
  peral_inv_1 u_clk_word_n (.Y(clk_word_n), .A(CLK));

  // HOLD DELAY
  // The flops that drive the write port can change before the input latches have closed, so each
  // write input passes through an inverter pair on its way to its latch.
  peral_inv_1 u_we_dn (.Y(we_dn), .A(WE));
  peral_inv_1 u_we_d (.Y(we_d), .A(we_dn));
  peral_inv_1 u_waddr_dn0 (.Y(waddr_dn[0]), .A(WADDR[0]));
  peral_inv_1 u_waddr_d0 (.Y(waddr_d[0]), .A(waddr_dn[0]));
  peral_inv_1 u_waddr_dn1 (.Y(waddr_dn[1]), .A(WADDR[1]));
  peral_inv_1 u_waddr_d1 (.Y(waddr_d[1]), .A(waddr_dn[1]));
  peral_inv_1 u_wdata_dn0 (.Y(wdata_dn[0]), .A(WDATA[0]));
  peral_inv_1 u_wdata_d0 (.Y(wdata_d[0]), .A(wdata_dn[0]));
  peral_inv_1 u_wdata_dn1 (.Y(wdata_dn[1]), .A(WDATA[1]));
  peral_inv_1 u_wdata_d1 (.Y(wdata_d[1]), .A(wdata_dn[1]));
  peral_inv_1 u_wdata_dn2 (.Y(wdata_dn[2]), .A(WDATA[2]));
  peral_inv_1 u_wdata_d2 (.Y(wdata_d[2]), .A(wdata_dn[2]));
  peral_inv_1 u_wdata_dn3 (.Y(wdata_dn[3]), .A(WDATA[3]));
  peral_inv_1 u_wdata_d3 (.Y(wdata_d[3]), .A(wdata_dn[3]));

  // INPUT LATCHES, OPEN WHILE CLK IS LOW
  peral_dlhq_1 u_we_l (.Q(we_l), .D(we_d), .GATE(clk_n));
  peral_dlhq_1 u_waddr_l0 (.Q(waddr_l[0]), .D(waddr_d[0]), .GATE(clk_n));
  peral_dlhq_1 u_waddr_l1 (.Q(waddr_l[1]), .D(waddr_d[1]), .GATE(clk_n));
  peral_dlhq_1 u_wdata_l0 (.Q(wdata_l[0]), .D(wdata_d[0]), .GATE(clk_n));
  peral_dlhq_1 u_wdata_l1 (.Q(wdata_l[1]), .D(wdata_d[1]), .GATE(clk_n));
  peral_dlhq_1 u_wdata_l2 (.Q(wdata_l[2]), .D(wdata_d[2]), .GATE(clk_n));
  peral_dlhq_1 u_wdata_l3 (.Q(wdata_l[3]), .D(wdata_d[3]), .GATE(clk_n));

  // WRITE DECODE AND WORD GATES
  // An AOI22 with its inputs paired is a NOR2 (A1=A2, B1=B2) or a NAND2 (A1=B1, A2=B2).
  peral_inv_1 u_waddr_n0 (.Y(waddr_n[0]), .A(waddr_l[0]));
  peral_inv_1 u_waddr_n1 (.Y(waddr_n[1]), .A(waddr_l[1]));
  peral_a22oi_1 u_select0 (.Y(select[0]), .A1(waddr_l[1]), .A2(waddr_l[1]), .B1(waddr_l[0]), .B2(waddr_l[0]));
  peral_a22oi_1 u_select1 (.Y(select[1]), .A1(waddr_l[1]), .A2(waddr_l[1]), .B1(waddr_n[0]), .B2(waddr_n[0]));
  peral_a22oi_1 u_select2 (.Y(select[2]), .A1(waddr_n[1]), .A2(waddr_n[1]), .B1(waddr_l[0]), .B2(waddr_l[0]));
  peral_a22oi_1 u_select3 (.Y(select[3]), .A1(waddr_n[1]), .A2(waddr_n[1]), .B1(waddr_n[0]), .B2(waddr_n[0]));
  peral_a22oi_1 u_enable_n0 (.Y(enable_n[0]), .A1(we_l), .A2(select[0]), .B1(we_l), .B2(select[0]));
  peral_a22oi_1 u_enable_n1 (.Y(enable_n[1]), .A1(we_l), .A2(select[1]), .B1(we_l), .B2(select[1]));
  peral_a22oi_1 u_enable_n2 (.Y(enable_n[2]), .A1(we_l), .A2(select[2]), .B1(we_l), .B2(select[2]));
  peral_a22oi_1 u_enable_n3 (.Y(enable_n[3]), .A1(we_l), .A2(select[3]), .B1(we_l), .B2(select[3]));
  peral_a22oi_1 u_word0 (.Y(word[0]), .A1(clk_word_n), .A2(clk_word_n), .B1(enable_n[0]), .B2(enable_n[0]));
  peral_a22oi_1 u_word1 (.Y(word[1]), .A1(clk_word_n), .A2(clk_word_n), .B1(enable_n[1]), .B2(enable_n[1]));
  peral_a22oi_1 u_word2 (.Y(word[2]), .A1(clk_word_n), .A2(clk_word_n), .B1(enable_n[2]), .B2(enable_n[2]));
  peral_a22oi_1 u_word3 (.Y(word[3]), .A1(clk_word_n), .A2(clk_word_n), .B1(enable_n[3]), .B2(enable_n[3]));

  // STORAGE
  peral_dlhq_1 u_bit0_0 (.Q(q0[0]), .D(wdata_l[0]), .GATE(word[0]));
  peral_dlhq_1 u_bit0_1 (.Q(q0[1]), .D(wdata_l[1]), .GATE(word[0]));
  peral_dlhq_1 u_bit0_2 (.Q(q0[2]), .D(wdata_l[2]), .GATE(word[0]));
  peral_dlhq_1 u_bit0_3 (.Q(q0[3]), .D(wdata_l[3]), .GATE(word[0]));
  peral_dlhq_1 u_bit1_0 (.Q(q1[0]), .D(wdata_l[0]), .GATE(word[1]));
  peral_dlhq_1 u_bit1_1 (.Q(q1[1]), .D(wdata_l[1]), .GATE(word[1]));
  peral_dlhq_1 u_bit1_2 (.Q(q1[2]), .D(wdata_l[2]), .GATE(word[1]));
  peral_dlhq_1 u_bit1_3 (.Q(q1[3]), .D(wdata_l[3]), .GATE(word[1]));
  peral_dlhq_1 u_bit2_0 (.Q(q2[0]), .D(wdata_l[0]), .GATE(word[2]));
  peral_dlhq_1 u_bit2_1 (.Q(q2[1]), .D(wdata_l[1]), .GATE(word[2]));
  peral_dlhq_1 u_bit2_2 (.Q(q2[2]), .D(wdata_l[2]), .GATE(word[2]));
  peral_dlhq_1 u_bit2_3 (.Q(q2[3]), .D(wdata_l[3]), .GATE(word[2]));
  peral_dlhq_1 u_bit3_0 (.Q(q3[0]), .D(wdata_l[0]), .GATE(word[3]));
  peral_dlhq_1 u_bit3_1 (.Q(q3[1]), .D(wdata_l[1]), .GATE(word[3]));
  peral_dlhq_1 u_bit3_2 (.Q(q3[2]), .D(wdata_l[2]), .GATE(word[3]));
  peral_dlhq_1 u_bit3_3 (.Q(q3[3]), .D(wdata_l[3]), .GATE(word[3]));

  // READ DECODE AND MUX
  peral_inv_1 u_raddr_n0 (.Y(raddr_n[0]), .A(RADDR[0]));
  peral_inv_1 u_raddr_n1 (.Y(raddr_n[1]), .A(RADDR[1]));
  peral_a22oi_1 u_read0 (.Y(read[0]), .A1(RADDR[1]), .A2(RADDR[1]), .B1(RADDR[0]), .B2(RADDR[0]));
  peral_a22oi_1 u_read1 (.Y(read[1]), .A1(RADDR[1]), .A2(RADDR[1]), .B1(raddr_n[0]), .B2(raddr_n[0]));
  peral_a22oi_1 u_read2 (.Y(read[2]), .A1(raddr_n[1]), .A2(raddr_n[1]), .B1(RADDR[0]), .B2(RADDR[0]));
  peral_a22oi_1 u_read3 (.Y(read[3]), .A1(raddr_n[1]), .A2(raddr_n[1]), .B1(raddr_n[0]), .B2(raddr_n[0]));
  peral_a22oi_1 u_low0 (.Y(low_pair[0]), .A1(q0[0]), .A2(read[0]), .B1(q1[0]), .B2(read[1]));
  peral_a22oi_1 u_low1 (.Y(low_pair[1]), .A1(q0[1]), .A2(read[0]), .B1(q1[1]), .B2(read[1]));
  peral_a22oi_1 u_low2 (.Y(low_pair[2]), .A1(q0[2]), .A2(read[0]), .B1(q1[2]), .B2(read[1]));
  peral_a22oi_1 u_low3 (.Y(low_pair[3]), .A1(q0[3]), .A2(read[0]), .B1(q1[3]), .B2(read[1]));
  peral_a22oi_1 u_high0 (.Y(high_pair[0]), .A1(q2[0]), .A2(read[2]), .B1(q3[0]), .B2(read[3]));
  peral_a22oi_1 u_high1 (.Y(high_pair[1]), .A1(q2[1]), .A2(read[2]), .B1(q3[1]), .B2(read[3]));
  peral_a22oi_1 u_high2 (.Y(high_pair[2]), .A1(q2[2]), .A2(read[2]), .B1(q3[2]), .B2(read[3]));
  peral_a22oi_1 u_high3 (.Y(high_pair[3]), .A1(q2[3]), .A2(read[2]), .B1(q3[3]), .B2(read[3]));
  peral_a22oi_1 u_rdata0 (.Y(RDATA[0]), .A1(low_pair[0]), .A2(high_pair[0]), .B1(low_pair[0]), .B2(high_pair[0]));
  peral_a22oi_1 u_rdata1 (.Y(RDATA[1]), .A1(low_pair[1]), .A2(high_pair[1]), .B1(low_pair[1]), .B2(high_pair[1]));
  peral_a22oi_1 u_rdata2 (.Y(RDATA[2]), .A1(low_pair[2]), .A2(high_pair[2]), .B1(low_pair[2]), .B2(high_pair[2]));
  peral_a22oi_1 u_rdata3 (.Y(RDATA[3]), .A1(low_pair[3]), .A2(high_pair[3]), .B1(low_pair[3]), .B2(high_pair[3]));
endmodule
