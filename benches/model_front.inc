* ============================================================================
* model_front.inc  Macro control and loads for the model's reads
* ============================================================================

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/forbit.spice

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Reset ends at 2 ns and CLK rises at 4 ns, which reads word 0. The inputs
* reach the pins through kit buffers, as in the macro benches.
vclk clk_source   0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
vrst rst_n_source 0 pwl(0 0 2n 0 2.1n {vdd})

xbclk clk   clk_source   vdd 0 sg13g2_buf_4
xbrst rst_n rst_n_source vdd 0 sg13g2_buf_1
xben  en    vdd          vdd 0 sg13g2_buf_1
xbwe  we    0            vdd 0 sg13g2_buf_1
xba   a     0            vdd 0 sg13g2_buf_1
xbd   d     0            vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sequencer, drivers and row decoder of the macro
* ----------------------------------------------------------------------------
xctl clk rst_n en we a a a a
+ d d d d d d d d d d d d d d d d
+ a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ wl_en pre_n we_en read_window
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd 0 forbit_control

* ----------------------------------------------------------------------------
* Replica column and sense enable
* ----------------------------------------------------------------------------
xreplica rwl pre_n read_window rbl_done rbl sae vdd vdd 0 replica_column

* ----------------------------------------------------------------------------
* Fifteen column peripheries
* ----------------------------------------------------------------------------
* Their sense amplifiers see a read-like 100 mV on held bitlines, so their
* load on sae follows a read.
vbl_load bl_load 0 {vdd - 0.1}

.subckt column_periphery bl_in pre_n we_en d sae vdd vss
xprecharge vdd vdd pre_n vdd precharge
xwrite     vdd vdd d we_en vdd vss write_driver
xsense     bl_in vdd sae out outb vdd vss sense_amp
.ends column_periphery

xperiphery1  bl_load pre_n we_en d_q1  sae vdd 0 column_periphery
xperiphery2  bl_load pre_n we_en d_q2  sae vdd 0 column_periphery
xperiphery3  bl_load pre_n we_en d_q3  sae vdd 0 column_periphery
xperiphery4  bl_load pre_n we_en d_q4  sae vdd 0 column_periphery
xperiphery5  bl_load pre_n we_en d_q5  sae vdd 0 column_periphery
xperiphery6  bl_load pre_n we_en d_q6  sae vdd 0 column_periphery
xperiphery7  bl_load pre_n we_en d_q7  sae vdd 0 column_periphery
xperiphery8  bl_load pre_n we_en d_q8  sae vdd 0 column_periphery
xperiphery9  bl_load pre_n we_en d_q9  sae vdd 0 column_periphery
xperiphery10 bl_load pre_n we_en d_q10 sae vdd 0 column_periphery
xperiphery11 bl_load pre_n we_en d_q11 sae vdd 0 column_periphery
xperiphery12 bl_load pre_n we_en d_q12 sae vdd 0 column_periphery
xperiphery13 bl_load pre_n we_en d_q13 sae vdd 0 column_periphery
xperiphery14 bl_load pre_n we_en d_q14 sae vdd 0 column_periphery
xperiphery15 bl_load pre_n we_en d_q15 sae vdd 0 column_periphery

* ----------------------------------------------------------------------------
* Output of the read column
* ----------------------------------------------------------------------------
xoutput outb out q vdd 0 forbit_output
xload   q_load q vdd 0 sg13g2_inv_1
cload   q 0 10f
.ic v(xoutput.xlat.state)={vdd} v(xoutput.xlat.state_n)=0
