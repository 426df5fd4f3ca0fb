* =============================================================================
* harness.inc  Supplies, input buffers and output loads of a macro bench
* =============================================================================

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/replica_column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/forbit.spice

.include $ROOT/benches/inputs.inc

* macro
xdut clk rst_n en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vdda 0 forbit

* output loads: kit inverter and 10 fF on every Q
xlq0  qn0  q0  vdd_tb 0 sg13g2_inv_1
xlq1  qn1  q1  vdd_tb 0 sg13g2_inv_1
xlq2  qn2  q2  vdd_tb 0 sg13g2_inv_1
xlq3  qn3  q3  vdd_tb 0 sg13g2_inv_1
xlq4  qn4  q4  vdd_tb 0 sg13g2_inv_1
xlq5  qn5  q5  vdd_tb 0 sg13g2_inv_1
xlq6  qn6  q6  vdd_tb 0 sg13g2_inv_1
xlq7  qn7  q7  vdd_tb 0 sg13g2_inv_1
xlq8  qn8  q8  vdd_tb 0 sg13g2_inv_1
xlq9  qn9  q9  vdd_tb 0 sg13g2_inv_1
xlq10 qn10 q10 vdd_tb 0 sg13g2_inv_1
xlq11 qn11 q11 vdd_tb 0 sg13g2_inv_1
xlq12 qn12 q12 vdd_tb 0 sg13g2_inv_1
xlq13 qn13 q13 vdd_tb 0 sg13g2_inv_1
xlq14 qn14 q14 vdd_tb 0 sg13g2_inv_1
xlq15 qn15 q15 vdd_tb 0 sg13g2_inv_1
cq0  q0  0 10f
cq1  q1  0 10f
cq2  q2  0 10f
cq3  q3  0 10f
cq4  q4  0 10f
cq5  q5  0 10f
cq6  q6  0 10f
cq7  q7  0 10f
cq8  q8  0 10f
cq9  q9  0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
