module tiny (A,
    B,
    Y,
    VSS,
    VDD);
 input A;
 input [1:0] B;
 output Y;
 inout VSS;
 inout VDD;

 wire gate_n;
 wire \held.q[0] ;
 wire [1:0] bus;

 /* an escaped instance name and a latch on an escaped net */
 peral_inv_1 \u_gate.n (.Y(gate_n),
    .A(A));
 peral_dlhq_1 u_latch (.Q(\held.q[0] ),
    .D(B[1]),
    .GATE(gate_n));
 peral_inv_1 u_bus1 (.Y(bus[1]),
    .A(B[0]));
 peral_inv_1 u_bus0 (.Y(bus[0]),
    .A(B[1]));
 peral_a22oi_1 u_aoi (.Y(Y),
    .A1(\held.q[0] ),
    .A2(B[0]),
    .B1(bus[1]),
    .B2(bus[0]));
endmodule
