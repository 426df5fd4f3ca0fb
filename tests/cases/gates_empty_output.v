/* Gate netlist with an output connected to nothing by an empty pair of parentheses */

module small(CLK, A, Y);
  input CLK;
  input A;
  output Y;
  sg13g2_dfrbp_1 _1_ (
    .CLK(CLK),
    .D(A),
    .Q(Y),
    .Q_N(),
    .RESET_B(1'b1)
  );
endmodule
