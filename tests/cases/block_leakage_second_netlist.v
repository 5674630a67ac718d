module second (CLK,
    D,
    EN,
    S,
    W,
    MATCH,
    Y);
 input CLK;
 input D;
 input EN;
 input S;
 input [4:0] W;
 output MATCH;
 output Y;

 wire care;
 wire clk_n;
 wire d_n;
 wire gclk;
 wire mux_n;
 wire s_n;

 peral_tiehl u_care (.HI(care),
    .LO());
 peral_inv_4 u_clk_n (.Y(clk_n),
    .A(CLK));
 peral_dlclkp_1 u_gate (.GCLK(gclk),
    .CLK(CLK),
    .GATE(EN));
 peral_inv_1 u_d_n (.Y(d_n),
    .A(D));
 peral_inv_1 u_s_n (.Y(s_n),
    .A(S));
 peral_cmp_1 u_cmp (.Y(MATCH),
    .D(D),
    .DN(d_n),
    .S(S),
    .SN(s_n));
 peral_a222oi_1 u_mux (.Y(mux_n),
    .A1(W[4]),
    .A2(W[3]),
    .B1(W[2]),
    .B2(W[1]),
    .C1(W[0]),
    .C2(care));
 peral_buf_4 u_out (.X(Y),
    .A(mux_n));
endmodule
