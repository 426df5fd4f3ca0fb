/* Gate netlist in the form that Yosys writes */

module small(CLK, RST_N, A, Y, Z, W);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input [1:0] A;
  wire [1:0] A;
  output [1:0] Y;
  wire [1:0] Y;
  output Z;
  wire Z;
  output W;
  wire W;
  wire n1;
  wire [1:0] stage;
  sg13g2_dfrbp_1 \g_reg[0].u_flop  (
    .CLK(CLK),
    .D(A[1]),
    .Q(Y[0]),
    .RESET_B(RST_N)
  );
  sg13g2_dfrbp_1 _1_ (
    .CLK(CLK),
    .D(stage[1]),
    .Q(Y[1]),
    .RESET_B(1'b1)
  );
  sg13g2_nand2_1 _2_ (
    .A(A[0]),
    .B(1'b0),
    .Y(n1)
  );
  sg13g2_inv_1 _3_ (
    .A(n1),
    .Y(W)
  );
  assign stage[1] = n1;
  assign Z = 1'b0;
endmodule
