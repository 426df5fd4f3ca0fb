/* Gate netlist with an input pin left open */

module small(A, Y);
  input A;
  output Y;
  sg13g2_nand2_1 _1_ (
    .A(A),
    .Y(Y)
  );
endmodule
