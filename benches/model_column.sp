Forbit model, column read through the macro's control
* ============================================================================
* model_column.sp  Extracted column read, sae through the real chain
* ============================================================================

.include $ROOT/benches/model_front.inc

* ----------------------------------------------------------------------------
* Extracted columns reading word 0, and fourteen more cells on wl0
* ----------------------------------------------------------------------------
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_en d_q0 sae out outb bl blb vdd vdd 0 column

* The second column holds its sense amplifier off, so its bitlines show the
* differential without the latch's kick-back, as the model gives it at any
* time. Its precharge and write driver add a seventeenth load on pre_n and
* we_en, which move before the word line.
xfree wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n we_en d_q1 0 out_free outb_free bl_free blb_free vdd vdd 0 column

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
cwire_wl0 wl0 0 {14 * cwire_wl}
cwire_sae sae 0 {15 * cwire_sae}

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
.ic v(xfree.xcell0_q)=0 v(xfree.xcell0_qb)={vdd}
.ic v(xfree.xcell1_q)={vdd} v(xfree.xcell1_qb)=0
.ic v(xfree.xcell2_q)=0 v(xfree.xcell2_qb)={vdd}
.ic v(xfree.xcell3_q)={vdd} v(xfree.xcell3_qb)=0
.ic v(xfree.xcell4_q)=0 v(xfree.xcell4_qb)={vdd}
.ic v(xfree.xcell5_q)={vdd} v(xfree.xcell5_qb)=0
.ic v(xfree.xcell6_q)=0 v(xfree.xcell6_qb)={vdd}
.ic v(xfree.xcell7_q)={vdd} v(xfree.xcell7_qb)=0
.ic v(xfree.xcell8_q)=0 v(xfree.xcell8_qb)={vdd}
.ic v(xfree.xcell9_q)={vdd} v(xfree.xcell9_qb)=0
.ic v(xfree.xcell10_q)=0 v(xfree.xcell10_qb)={vdd}
.ic v(xfree.xcell11_q)={vdd} v(xfree.xcell11_qb)=0
.ic v(xfree.xcell12_q)=0 v(xfree.xcell12_qb)={vdd}
.ic v(xfree.xcell13_q)={vdd} v(xfree.xcell13_qb)=0
.ic v(xfree.xcell14_q)=0 v(xfree.xcell14_qb)={vdd}
.ic v(xfree.xcell15_q)={vdd} v(xfree.xcell15_qb)=0

.option klu reltol=1e-3
.csparam vsup={vdd}

.control
set num_threads=1
save v(clk) v(wl_en) v(wl0) v(sae) v(bl) v(blb) v(bl_free) v(blb_free) v(q) v(xcol.xcell0_q) v(xcol.xcell0_qb)
tran 20p 12n

let vhalf = $&vsup / 2
meas tran t_clk   when v(clk)=$&vhalf rise=1 td=3n
meas tran t_wl_en when v(wl_en)=$&vhalf rise=1 td=3n
meas tran t_wl_50 when v(wl0)=$&vhalf rise=1 td=3n
meas tran t_sae   when v(sae)=$&vhalf rise=1 td=3n
meas tran t_q     when v(q)=$&vhalf cross=1 td=3n
meas tran bl_sae  find v(bl)  at=$&t_sae
meas tran blb_sae find v(blb) at=$&t_sae
meas tran q_open  find v(xcol.xcell0_q)  at=$&t_wl_en
meas tran qb_open find v(xcol.xcell0_qb) at=$&t_wl_en
print t_clk t_wl_en t_wl_50 t_sae t_q bl_sae blb_sae q_open qb_open

* differentials against time, for the datasheet and the fixed-time comparison
set wr_singlescale
set wr_vecnames
let dv_column = v(blb) - v(bl)
let dv_free = v(blb_free) - v(bl_free)
wrdata dv_column.txt dv_column dv_free
.endc

.end
