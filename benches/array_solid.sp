* Forbit array alone, solid words read right after writes of their complement

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/replica_column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/forbit.spice
.include $ROOT/benches/inputs.inc
.include $ROOT/benches/stim_solid.inc
.include $ROOT/benches/cells_save.inc
.include $ROOT/benches/cells_ic.inc

* The output latch is not drawn yet, so each sense output drives a kit
* inverter and its estimated wire in its place, and Q is taken from outb.
.subckt sense_load outb out q vdd vss
xq  q   outb vdd vss sg13g2_inv_1
xqn qn  out  vdd vss sg13g2_inv_1
cwire_out  out  vss 2.24f
cwire_outb outb vss 2.24f
.ends sense_load

* control and array of the macro
.subckt array_bench CLK RST_N EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDA VSS
xctl CLK RST_N EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ wl_en pre_n we_en read_window wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl VDD VSS forbit_control
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_n we_en sae read_window rbl_done rbl
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7 outb8 outb9 outb10 outb11 outb12 outb13 outb14 outb15 VDD VDDA VSS array
xload0 outb0 out0 Q0 VDD VSS sense_load
xload1 outb1 out1 Q1 VDD VSS sense_load
xload2 outb2 out2 Q2 VDD VSS sense_load
xload3 outb3 out3 Q3 VDD VSS sense_load
xload4 outb4 out4 Q4 VDD VSS sense_load
xload5 outb5 out5 Q5 VDD VSS sense_load
xload6 outb6 out6 Q6 VDD VSS sense_load
xload7 outb7 out7 Q7 VDD VSS sense_load
xload8 outb8 out8 Q8 VDD VSS sense_load
xload9 outb9 out9 Q9 VDD VSS sense_load
xload10 outb10 out10 Q10 VDD VSS sense_load
xload11 outb11 out11 Q11 VDD VSS sense_load
xload12 outb12 out12 Q12 VDD VSS sense_load
xload13 outb13 out13 Q13 VDD VSS sense_load
xload14 outb14 out14 Q14 VDD VSS sense_load
xload15 outb15 out15 Q15 VDD VSS sense_load
.ends array_bench

xdut clk rst_n en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vdda 0 array_bench

.include $ROOT/benches/sense_run.inc

.end
