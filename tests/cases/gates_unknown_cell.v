/* Gate netlist with a cell that the kit does not have */

module small(A, Y);
  input A;
  output Y;
  sg13g2_inv_3 _1_ (
    .A(A),
    .Y(Y)
  );
endmodule
