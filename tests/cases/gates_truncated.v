/* Gate netlist cut off inside an instance */

module small(CLK, A, Y);
  input CLK;
  input A;
  output Y;
  sg13g2_dfrbp_1 _1_ (
    .CLK(CLK),
    .D(A),
