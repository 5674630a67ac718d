// A 4-word by 4-bit latch-array register file with a write, a read and a compare port, built from every PERAL core cell.
module regfile (CLK, WE, WADDR, WDATA, RADDR, RDATA, SKEY, MATCH);
  input CLK;
  input WE;
  input [1:0] WADDR;
  input [3:0] WDATA;
  input [1:0] RADDR;
  output [3:0] RDATA;
  input [3:0] SKEY;
  output [3:0] MATCH;

  wire clk_n;
  wire we_dn, we_d;
  wire [1:0] waddr_dn, waddr_d;
  wire [3:0] wdata_dn, wdata_d;
  wire we_l, we_n;
  wire [1:0] waddr_l, waddr_n, raddr_n;
  wire [3:0] wdata_l, select_n, enable, gclk, read;
  wire [3:0] q0, q1, q2, q3, qn0, qn1, qn2, qn3;
  wire [3:0] skey_n, hit0, hit1, hit2, hit3, hit_low_n, hit_high_n, matched;
  wire [3:0] first_n, last_n, read_out;
  wire care, tie_low;

  // CLOCK
  // peral_inv_4 drives the seven input latches' GATE, so that they close soon after CLK rises.
  peral_inv_4 u_clk_n (.Y(clk_n), .A(CLK));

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

  // WRITE DECODE
  // An AOI22 with its inputs paired is a NAND2 (A1=B1, A2=B2) or a NOR2 (A1=A2, B1=B2). A word's
  // enable is NOR(we_n, select_n), high when WE_l is high and WADDR_l names the word.
  peral_inv_1 u_we_n (.Y(we_n), .A(we_l));
  peral_inv_1 u_waddr_n0 (.Y(waddr_n[0]), .A(waddr_l[0]));
  peral_inv_1 u_waddr_n1 (.Y(waddr_n[1]), .A(waddr_l[1]));
  peral_a22oi_1 u_select_n0 (.Y(select_n[0]), .A1(waddr_n[1]), .A2(waddr_n[0]), .B1(waddr_n[1]), .B2(waddr_n[0]));
  peral_a22oi_1 u_select_n1 (.Y(select_n[1]), .A1(waddr_n[1]), .A2(waddr_l[0]), .B1(waddr_n[1]), .B2(waddr_l[0]));
  peral_a22oi_1 u_select_n2 (.Y(select_n[2]), .A1(waddr_l[1]), .A2(waddr_n[0]), .B1(waddr_l[1]), .B2(waddr_n[0]));
  peral_a22oi_1 u_select_n3 (.Y(select_n[3]), .A1(waddr_l[1]), .A2(waddr_l[0]), .B1(waddr_l[1]), .B2(waddr_l[0]));
  peral_a22oi_1 u_enable0 (.Y(enable[0]), .A1(we_n), .A2(we_n), .B1(select_n[0]), .B2(select_n[0]));
  peral_a22oi_1 u_enable1 (.Y(enable[1]), .A1(we_n), .A2(we_n), .B1(select_n[1]), .B2(select_n[1]));
  peral_a22oi_1 u_enable2 (.Y(enable[2]), .A1(we_n), .A2(we_n), .B1(select_n[2]), .B2(select_n[2]));
  peral_a22oi_1 u_enable3 (.Y(enable[3]), .A1(we_n), .A2(we_n), .B1(select_n[3]), .B2(select_n[3]));

  // WORD CLOCK GATES
  // Each gate latches its enable while CLK is low, and its GCLK drives the word's storage latches'
  // GATE directly, so that a word is open only while CLK is high in a cycle that writes it.
  peral_dlclkp_1 u_gate0 (.GCLK(gclk[0]), .GATE(enable[0]), .CLK(CLK));
  peral_dlclkp_1 u_gate1 (.GCLK(gclk[1]), .GATE(enable[1]), .CLK(CLK));
  peral_dlclkp_1 u_gate2 (.GCLK(gclk[2]), .GATE(enable[2]), .CLK(CLK));
  peral_dlclkp_1 u_gate3 (.GCLK(gclk[3]), .GATE(enable[3]), .CLK(CLK));

  // STORAGE
  peral_dlhq_1 u_bit0_0 (.Q(q0[0]), .D(wdata_l[0]), .GATE(gclk[0]));
  peral_dlhq_1 u_bit0_1 (.Q(q0[1]), .D(wdata_l[1]), .GATE(gclk[0]));
  peral_dlhq_1 u_bit0_2 (.Q(q0[2]), .D(wdata_l[2]), .GATE(gclk[0]));
  peral_dlhq_1 u_bit0_3 (.Q(q0[3]), .D(wdata_l[3]), .GATE(gclk[0]));
  peral_dlhq_1 u_bit1_0 (.Q(q1[0]), .D(wdata_l[0]), .GATE(gclk[1]));
  peral_dlhq_1 u_bit1_1 (.Q(q1[1]), .D(wdata_l[1]), .GATE(gclk[1]));
  peral_dlhq_1 u_bit1_2 (.Q(q1[2]), .D(wdata_l[2]), .GATE(gclk[1]));
  peral_dlhq_1 u_bit1_3 (.Q(q1[3]), .D(wdata_l[3]), .GATE(gclk[1]));
  peral_dlhq_1 u_bit2_0 (.Q(q2[0]), .D(wdata_l[0]), .GATE(gclk[2]));
  peral_dlhq_1 u_bit2_1 (.Q(q2[1]), .D(wdata_l[1]), .GATE(gclk[2]));
  peral_dlhq_1 u_bit2_2 (.Q(q2[2]), .D(wdata_l[2]), .GATE(gclk[2]));
  peral_dlhq_1 u_bit2_3 (.Q(q2[3]), .D(wdata_l[3]), .GATE(gclk[2]));
  peral_dlhq_1 u_bit3_0 (.Q(q3[0]), .D(wdata_l[0]), .GATE(gclk[3]));
  peral_dlhq_1 u_bit3_1 (.Q(q3[1]), .D(wdata_l[1]), .GATE(gclk[3]));
  peral_dlhq_1 u_bit3_2 (.Q(q3[2]), .D(wdata_l[2]), .GATE(gclk[3]));
  peral_dlhq_1 u_bit3_3 (.Q(q3[3]), .D(wdata_l[3]), .GATE(gclk[3]));

  // COMPARE
  // The latch has no QN, so each stored bit's complement line comes from an inverter, and the
  // search key's from one inverter per bit. peral_cmp_1 is high where its stored bit equals SKEY's.
  peral_inv_1 u_qn0_0 (.Y(qn0[0]), .A(q0[0]));
  peral_inv_1 u_qn0_1 (.Y(qn0[1]), .A(q0[1]));
  peral_inv_1 u_qn0_2 (.Y(qn0[2]), .A(q0[2]));
  peral_inv_1 u_qn0_3 (.Y(qn0[3]), .A(q0[3]));
  peral_inv_1 u_qn1_0 (.Y(qn1[0]), .A(q1[0]));
  peral_inv_1 u_qn1_1 (.Y(qn1[1]), .A(q1[1]));
  peral_inv_1 u_qn1_2 (.Y(qn1[2]), .A(q1[2]));
  peral_inv_1 u_qn1_3 (.Y(qn1[3]), .A(q1[3]));
  peral_inv_1 u_qn2_0 (.Y(qn2[0]), .A(q2[0]));
  peral_inv_1 u_qn2_1 (.Y(qn2[1]), .A(q2[1]));
  peral_inv_1 u_qn2_2 (.Y(qn2[2]), .A(q2[2]));
  peral_inv_1 u_qn2_3 (.Y(qn2[3]), .A(q2[3]));
  peral_inv_1 u_qn3_0 (.Y(qn3[0]), .A(q3[0]));
  peral_inv_1 u_qn3_1 (.Y(qn3[1]), .A(q3[1]));
  peral_inv_1 u_qn3_2 (.Y(qn3[2]), .A(q3[2]));
  peral_inv_1 u_qn3_3 (.Y(qn3[3]), .A(q3[3]));
  peral_inv_1 u_skey_n0 (.Y(skey_n[0]), .A(SKEY[0]));
  peral_inv_1 u_skey_n1 (.Y(skey_n[1]), .A(SKEY[1]));
  peral_inv_1 u_skey_n2 (.Y(skey_n[2]), .A(SKEY[2]));
  peral_inv_1 u_skey_n3 (.Y(skey_n[3]), .A(SKEY[3]));
  peral_cmp_1 u_cmp0_0 (.Y(hit0[0]), .D(q0[0]), .DN(qn0[0]), .S(SKEY[0]), .SN(skey_n[0]));
  peral_cmp_1 u_cmp0_1 (.Y(hit0[1]), .D(q0[1]), .DN(qn0[1]), .S(SKEY[1]), .SN(skey_n[1]));
  peral_cmp_1 u_cmp0_2 (.Y(hit0[2]), .D(q0[2]), .DN(qn0[2]), .S(SKEY[2]), .SN(skey_n[2]));
  peral_cmp_1 u_cmp0_3 (.Y(hit0[3]), .D(q0[3]), .DN(qn0[3]), .S(SKEY[3]), .SN(skey_n[3]));
  peral_cmp_1 u_cmp1_0 (.Y(hit1[0]), .D(q1[0]), .DN(qn1[0]), .S(SKEY[0]), .SN(skey_n[0]));
  peral_cmp_1 u_cmp1_1 (.Y(hit1[1]), .D(q1[1]), .DN(qn1[1]), .S(SKEY[1]), .SN(skey_n[1]));
  peral_cmp_1 u_cmp1_2 (.Y(hit1[2]), .D(q1[2]), .DN(qn1[2]), .S(SKEY[2]), .SN(skey_n[2]));
  peral_cmp_1 u_cmp1_3 (.Y(hit1[3]), .D(q1[3]), .DN(qn1[3]), .S(SKEY[3]), .SN(skey_n[3]));
  peral_cmp_1 u_cmp2_0 (.Y(hit2[0]), .D(q2[0]), .DN(qn2[0]), .S(SKEY[0]), .SN(skey_n[0]));
  peral_cmp_1 u_cmp2_1 (.Y(hit2[1]), .D(q2[1]), .DN(qn2[1]), .S(SKEY[1]), .SN(skey_n[1]));
  peral_cmp_1 u_cmp2_2 (.Y(hit2[2]), .D(q2[2]), .DN(qn2[2]), .S(SKEY[2]), .SN(skey_n[2]));
  peral_cmp_1 u_cmp2_3 (.Y(hit2[3]), .D(q2[3]), .DN(qn2[3]), .S(SKEY[3]), .SN(skey_n[3]));
  peral_cmp_1 u_cmp3_0 (.Y(hit3[0]), .D(q3[0]), .DN(qn3[0]), .S(SKEY[0]), .SN(skey_n[0]));
  peral_cmp_1 u_cmp3_1 (.Y(hit3[1]), .D(q3[1]), .DN(qn3[1]), .S(SKEY[1]), .SN(skey_n[1]));
  peral_cmp_1 u_cmp3_2 (.Y(hit3[2]), .D(q3[2]), .DN(qn3[2]), .S(SKEY[2]), .SN(skey_n[2]));
  peral_cmp_1 u_cmp3_3 (.Y(hit3[3]), .D(q3[3]), .DN(qn3[3]), .S(SKEY[3]), .SN(skey_n[3]));

  // MATCH LINES
  // A word matches when all four of its bits do: two NAND2 terms and a NOR of them. The NAND2 terms
  // are AOI22s with their B term tied low, so that each compare output drives one pin. care is the
  // compare logic's mask bit, tied high so that every word is compared; low, it would report every
  // word as a match.
  peral_tiehl u_care (.HI(care), .LO(tie_low));
  peral_a22oi_1 u_hit_low_n0 (.Y(hit_low_n[0]), .A1(hit0[0]), .A2(hit0[1]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_hit_high_n0 (.Y(hit_high_n[0]), .A1(hit0[2]), .A2(hit0[3]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_hit_low_n1 (.Y(hit_low_n[1]), .A1(hit1[0]), .A2(hit1[1]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_hit_high_n1 (.Y(hit_high_n[1]), .A1(hit1[2]), .A2(hit1[3]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_hit_low_n2 (.Y(hit_low_n[2]), .A1(hit2[0]), .A2(hit2[1]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_hit_high_n2 (.Y(hit_high_n[2]), .A1(hit2[2]), .A2(hit2[3]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_hit_low_n3 (.Y(hit_low_n[3]), .A1(hit3[0]), .A2(hit3[1]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_hit_high_n3 (.Y(hit_high_n[3]), .A1(hit3[2]), .A2(hit3[3]), .B1(tie_low), .B2(tie_low));
  peral_a22oi_1 u_match0 (.Y(matched[0]), .A1(hit_low_n[0]), .A2(care), .B1(hit_high_n[0]), .B2(care));
  peral_a22oi_1 u_match1 (.Y(matched[1]), .A1(hit_low_n[1]), .A2(care), .B1(hit_high_n[1]), .B2(care));
  peral_a22oi_1 u_match2 (.Y(matched[2]), .A1(hit_low_n[2]), .A2(care), .B1(hit_high_n[2]), .B2(care));
  peral_a22oi_1 u_match3 (.Y(matched[3]), .A1(hit_low_n[3]), .A2(care), .B1(hit_high_n[3]), .B2(care));
  peral_buf_4 u_match_buf0 (.X(MATCH[0]), .A(matched[0]));
  peral_buf_4 u_match_buf1 (.X(MATCH[1]), .A(matched[1]));
  peral_buf_4 u_match_buf2 (.X(MATCH[2]), .A(matched[2]));
  peral_buf_4 u_match_buf3 (.X(MATCH[3]), .A(matched[3]));

  // READ DECODE
  peral_inv_1 u_raddr_n0 (.Y(raddr_n[0]), .A(RADDR[0]));
  peral_inv_1 u_raddr_n1 (.Y(raddr_n[1]), .A(RADDR[1]));
  peral_a22oi_1 u_read0 (.Y(read[0]), .A1(RADDR[1]), .A2(RADDR[1]), .B1(RADDR[0]), .B2(RADDR[0]));
  peral_a22oi_1 u_read1 (.Y(read[1]), .A1(RADDR[1]), .A2(RADDR[1]), .B1(raddr_n[0]), .B2(raddr_n[0]));
  peral_a22oi_1 u_read2 (.Y(read[2]), .A1(raddr_n[1]), .A2(raddr_n[1]), .B1(RADDR[0]), .B2(RADDR[0]));
  peral_a22oi_1 u_read3 (.Y(read[3]), .A1(raddr_n[1]), .A2(raddr_n[1]), .B1(raddr_n[0]), .B2(raddr_n[0]));

  // READ MUX
  // Words 0 to 2 go through one AOI222, word 3 through a NAND2, and a NAND2 of the two gives the bit.
  peral_a222oi_1 u_first0 (.Y(first_n[0]), .A1(q0[0]), .A2(read[0]), .B1(q1[0]), .B2(read[1]), .C1(q2[0]), .C2(read[2]));
  peral_a222oi_1 u_first1 (.Y(first_n[1]), .A1(q0[1]), .A2(read[0]), .B1(q1[1]), .B2(read[1]), .C1(q2[1]), .C2(read[2]));
  peral_a222oi_1 u_first2 (.Y(first_n[2]), .A1(q0[2]), .A2(read[0]), .B1(q1[2]), .B2(read[1]), .C1(q2[2]), .C2(read[2]));
  peral_a222oi_1 u_first3 (.Y(first_n[3]), .A1(q0[3]), .A2(read[0]), .B1(q1[3]), .B2(read[1]), .C1(q2[3]), .C2(read[2]));
  peral_a22oi_1 u_last0 (.Y(last_n[0]), .A1(q3[0]), .A2(read[3]), .B1(q3[0]), .B2(read[3]));
  peral_a22oi_1 u_last1 (.Y(last_n[1]), .A1(q3[1]), .A2(read[3]), .B1(q3[1]), .B2(read[3]));
  peral_a22oi_1 u_last2 (.Y(last_n[2]), .A1(q3[2]), .A2(read[3]), .B1(q3[2]), .B2(read[3]));
  peral_a22oi_1 u_last3 (.Y(last_n[3]), .A1(q3[3]), .A2(read[3]), .B1(q3[3]), .B2(read[3]));
  peral_a22oi_1 u_rdata0 (.Y(read_out[0]), .A1(first_n[0]), .A2(last_n[0]), .B1(first_n[0]), .B2(last_n[0]));
  peral_a22oi_1 u_rdata1 (.Y(read_out[1]), .A1(first_n[1]), .A2(last_n[1]), .B1(first_n[1]), .B2(last_n[1]));
  peral_a22oi_1 u_rdata2 (.Y(read_out[2]), .A1(first_n[2]), .A2(last_n[2]), .B1(first_n[2]), .B2(last_n[2]));
  peral_a22oi_1 u_rdata3 (.Y(read_out[3]), .A1(first_n[3]), .A2(last_n[3]), .B1(first_n[3]), .B2(last_n[3]));
  peral_buf_4 u_rdata_buf0 (.X(RDATA[0]), .A(read_out[0]));
  peral_buf_4 u_rdata_buf1 (.X(RDATA[1]), .A(read_out[1]));
  peral_buf_4 u_rdata_buf2 (.X(RDATA[2]), .A(read_out[2]));
  peral_buf_4 u_rdata_buf3 (.X(RDATA[3]), .A(read_out[3]));
endmodule
