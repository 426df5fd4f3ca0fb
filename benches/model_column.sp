Forbit model, column read through the replica chain
* ============================================================================
* model_column.sp  Extracted column read, sae through the real chain
* ============================================================================

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Clock to wl_en and the read window, as in the sequencer
* ----------------------------------------------------------------------------
vclk clk_source 0 pwl(0 0 1n 0 1.1n {vdd})
xbuffer_clk clk clk_source vdd 0 sg13g2_buf_4

xclock_gate     gclk clk vdd vdd 0 sg13g2_lgcp_1
xwl_delay0      wl_phase_early gclk vdd 0 sg13g2_dlygate4sd3_1
xwl_delay1      wl_phase_late wl_phase_early vdd 0 sg13g2_dlygate4sd1_1
xwl_delay2      wl_phase wl_phase_late vdd 0 sg13g2_dlygate4sd1_1
xwl_en          wl_en_seq wl_phase vdd vdd vdd 0 sg13g2_and3_1
xread_window    read_window wl_phase vdd vdd vdd 0 sg13g2_and3_1
xdrv_wl_en      wl_en wl_en_seq vdd 0 sg13g2_buf_4

* the rest of wl_phase: precharge gap and write window
xgap_delay      gap_first wl_phase vdd 0 sg13g2_dlygate4sd3_1
xwrite_window   write_window wl_phase 0 vdd 0 sg13g2_or2_1

* The fifteen other row drivers and the wl_en wire are lumped, at about
* 2 fF a NAND3 input and the decoder's 8 fF of wire.
cwl_en wl_en 0 38f

* precharge off with the clock edge
xbuffer_pre_n pre_n clk vdd 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Word line 0 and the replica word line
* ----------------------------------------------------------------------------
xrow0        vdd vdd wl_en wl0 vdd 0 row_driver
xrow_replica vdd vdd wl_en rwl vdd 0 row_driver
cwl0  wl0 0 1f
crwl  rwl 0 1f

* the read column and fifteen more on wl0
xload_cell1  vdd vdd wl0 vdd 0 bitcell
xload_cell2  vdd vdd wl0 vdd 0 bitcell
xload_cell3  vdd vdd wl0 vdd 0 bitcell
xload_cell4  vdd vdd wl0 vdd 0 bitcell
xload_cell5  vdd vdd wl0 vdd 0 bitcell
xload_cell6  vdd vdd wl0 vdd 0 bitcell
xload_cell7  vdd vdd wl0 vdd 0 bitcell
xload_cell8  vdd vdd wl0 vdd 0 bitcell
xload_cell9  vdd vdd wl0 vdd 0 bitcell
xload_cell10 vdd vdd wl0 vdd 0 bitcell
xload_cell11 vdd vdd wl0 vdd 0 bitcell
xload_cell12 vdd vdd wl0 vdd 0 bitcell
xload_cell13 vdd vdd wl0 vdd 0 bitcell
xload_cell14 vdd vdd wl0 vdd 0 bitcell
xload_cell15 vdd vdd wl0 vdd 0 bitcell
cwire_wl0 wl0 0 {15 * cwire_wl}

.ic v(xload_cell1.q)=0 v(xload_cell1.qb)={vdd}
.ic v(xload_cell2.q)=0 v(xload_cell2.qb)={vdd}
.ic v(xload_cell3.q)=0 v(xload_cell3.qb)={vdd}
.ic v(xload_cell4.q)=0 v(xload_cell4.qb)={vdd}
.ic v(xload_cell5.q)=0 v(xload_cell5.qb)={vdd}
.ic v(xload_cell6.q)=0 v(xload_cell6.qb)={vdd}
.ic v(xload_cell7.q)=0 v(xload_cell7.qb)={vdd}
.ic v(xload_cell8.q)=0 v(xload_cell8.qb)={vdd}
.ic v(xload_cell9.q)=0 v(xload_cell9.qb)={vdd}
.ic v(xload_cell10.q)=0 v(xload_cell10.qb)={vdd}
.ic v(xload_cell11.q)=0 v(xload_cell11.qb)={vdd}
.ic v(xload_cell12.q)=0 v(xload_cell12.qb)={vdd}
.ic v(xload_cell13.q)=0 v(xload_cell13.qb)={vdd}
.ic v(xload_cell14.q)=0 v(xload_cell14.qb)={vdd}
.ic v(xload_cell15.q)=0 v(xload_cell15.qb)={vdd}

* ----------------------------------------------------------------------------
* Replica column and sense enable
* ----------------------------------------------------------------------------
xreplica rwl pre_n read_window rbl_done rbl sae vdd vdd 0 replica_column

* read window wire, as estimated in the macro
cwire_window read_window 0 16.5f
cwire_sae    sae 0 {15 * cwire_sae}

* ----------------------------------------------------------------------------
* Extracted column reading word 0, and fifteen more sense amplifiers
* ----------------------------------------------------------------------------
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae out outb bl blb
+ vdd vdd 0 column

xlatch outb out q vdd 0 dout_latch
xload  q_load q vdd 0 sg13g2_inv_1
cload  q 0 10f

vbl_load bl_load 0 {vdd - 0.1}
xsense0 bl_load vdd sae out0 outb0 vdd 0 sense_amp
xsense1 bl_load vdd sae out1 outb1 vdd 0 sense_amp
xsense2 bl_load vdd sae out2 outb2 vdd 0 sense_amp
xsense3 bl_load vdd sae out3 outb3 vdd 0 sense_amp
xsense4 bl_load vdd sae out4 outb4 vdd 0 sense_amp
xsense5 bl_load vdd sae out5 outb5 vdd 0 sense_amp
xsense6 bl_load vdd sae out6 outb6 vdd 0 sense_amp
xsense7 bl_load vdd sae out7 outb7 vdd 0 sense_amp
xsense8 bl_load vdd sae out8 outb8 vdd 0 sense_amp
xsense9 bl_load vdd sae out9 outb9 vdd 0 sense_amp
xsense10 bl_load vdd sae out10 outb10 vdd 0 sense_amp
xsense11 bl_load vdd sae out11 outb11 vdd 0 sense_amp
xsense12 bl_load vdd sae out12 outb12 vdd 0 sense_amp
xsense13 bl_load vdd sae out13 outb13 vdd 0 sense_amp
xsense14 bl_load vdd sae out14 outb14 vdd 0 sense_amp

* Word 0 holds 0, so bl discharges. The others alternate, and the output
* latch starts from the opposite value.
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd}
.ic v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0
.ic v(xlatch.state)={vdd} v(xlatch.state_n)=0

.option klu reltol=1e-3
.csparam vsup={vdd}

.control
set num_threads=1
save v(clk) v(wl_en) v(wl0) v(sae) v(bl) v(blb) v(q) v(xcol.xcell0_q) v(xcol.xcell0_qb)
tran 20p 8n

let vhalf = $&vsup / 2
meas tran t_clk   when v(clk)=$&vhalf rise=1
meas tran t_wl_en when v(wl_en)=$&vhalf rise=1
meas tran t_sae   when v(sae)=$&vhalf rise=1
meas tran t_q     when v(q)=$&vhalf cross=1
meas tran bl_sae  find v(bl)  at=$&t_sae
meas tran blb_sae find v(blb) at=$&t_sae
meas tran q_open  find v(xcol.xcell0_q)  at=$&t_wl_en
meas tran qb_open find v(xcol.xcell0_qb) at=$&t_wl_en
print t_clk t_wl_en t_sae t_q bl_sae blb_sae q_open qb_open

* differential against time, for the datasheet's curve
set wr_singlescale
set wr_vecnames
let dv_column = v(blb) - v(bl)
wrdata dv_column.txt dv_column
.endc

.end
