/* The netlist of gates_small.v with its ports sorted, as OpenROAD writes them */

module small(CLK, RST_N, W, Z, A, Y);
  input CLK;
  input RST_N;
  output W;
  output Z;
  input [1:0] A;
  output [1:0] Y;
  wire n1;
  sg13g2_dfrbp_1 \g_reg[0].u_flop  (.CLK(CLK), .D(A[1]), .Q(Y[0]), .RESET_B(RST_N));
  sg13g2_dfrbp_1 _1_ (.CLK(CLK), .D(n1), .Q(Y[1]), .RESET_B(1'b1));
  sg13g2_nand2_1 _2_ (.A(A[0]), .B(1'b0), .Y(n1));
  sg13g2_inv_1 _3_ (.A(n1), .Y(W));
  sg13g2_tielo _4_ (.L_LO(Z));
endmodule
