/* Routed netlist in the form that OpenROAD writes, ports sorted and one net name escaped */

module small (A,
    CLK,
    RST_N,
    W,
    Y,
    Z);
 input [1:0] A;
 input CLK;
 input RST_N;
 output W;
 output [1:0] Y;
 output Z;

 wire n1;
 wire \gap[0] ;

 sg13g2_dfrbp_1 \g_reg[0].u_flop  (.CLK(CLK),
    .D(A[1]),
    .Q(Y[0]),
    .RESET_B(RST_N));
 sg13g2_dfrbp_1 _1_ (.CLK(CLK),
    .D(\gap[0] ),
    .Q(Y[1]),
    .RESET_B(RST_N));
 sg13g2_nand2_1 _2_ (.A(A[0]),
    .B(RST_N),
    .Y(n1));
 sg13g2_inv_1 _3_ (.A(n1),
    .Y(W));
 sg13g2_buf_1 _4_ (.A(n1),
    .X(\gap[0] ));
 sg13g2_tielo _5_ (.L_LO(Z));
endmodule
