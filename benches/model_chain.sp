Forbit model, word-line edges and sense enable chain
* ============================================================================
* model_chain.sp  Word-line edges and the replica to sae chain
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

* sixteen columns on wl0: access devices and drawn wire
xload_cell0  vdd vdd wl0 vdd 0 bitcell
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
cwire_wl0 wl0 0 {16 * cwire_wl}

.ic v(xload_cell0.q)=0 v(xload_cell0.qb)={vdd}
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
cwire_sae    sae 0 {16 * cwire_sae}

* ----------------------------------------------------------------------------
* Sixteen sense amplifiers on sae
* ----------------------------------------------------------------------------
* Fifteen see a shared read-like input. The sixteenth reads the budget's
* 170 mV from floating bitlines and drives an output latch and the Q load.
vbl_load bl_load 0 {vdd - 0.1}

xsense0  bl_load vdd sae out0  outb0  vdd 0 sense_amp
xsense1  bl_load vdd sae out1  outb1  vdd 0 sense_amp
xsense2  bl_load vdd sae out2  outb2  vdd 0 sense_amp
xsense3  bl_load vdd sae out3  outb3  vdd 0 sense_amp
xsense4  bl_load vdd sae out4  outb4  vdd 0 sense_amp
xsense5  bl_load vdd sae out5  outb5  vdd 0 sense_amp
xsense6  bl_load vdd sae out6  outb6  vdd 0 sense_amp
xsense7  bl_load vdd sae out7  outb7  vdd 0 sense_amp
xsense8  bl_load vdd sae out8  outb8  vdd 0 sense_amp
xsense9  bl_load vdd sae out9  outb9  vdd 0 sense_amp
xsense10 bl_load vdd sae out10 outb10 vdd 0 sense_amp
xsense11 bl_load vdd sae out11 outb11 vdd 0 sense_amp
xsense12 bl_load vdd sae out12 outb12 vdd 0 sense_amp
xsense13 bl_load vdd sae out13 outb13 vdd 0 sense_amp
xsense14 bl_load vdd sae out14 outb14 vdd 0 sense_amp

vbl_timed  bl_timed_source  0 {vdd - 0.17}
vblb_timed blb_timed_source 0 {vdd}
rbl_timed  bl_timed_source  bl_timed  1meg
rblb_timed blb_timed_source blb_timed 1meg
cbl_timed  bl_timed  0 {cbl}
cblb_timed blb_timed 0 {cbl}
xsense15 bl_timed blb_timed sae out outb vdd 0 sense_amp

xlatch outb out q vdd 0 dout_latch
xload  q_load q vdd 0 sg13g2_inv_1
cload  q 0 10f
.ic v(xlatch.state)={vdd} v(xlatch.state_n)=0

.option klu reltol=1e-3
.csparam vsup={vdd}
.csparam vtrip={vtrip}

.control
set num_threads=1
save v(clk) v(wl_en) v(wl0) v(rwl) v(rbl) v(sae) v(out) v(outb) v(q)
tran 20p 8n

let vhalf = $&vsup / 2
let v10 = 0.1 * $&vsup
let v90 = 0.9 * $&vsup
meas tran t_clk     when v(clk)=$&vhalf rise=1
meas tran t_wl_en   when v(wl_en)=$&vhalf rise=1
meas tran t_wl_10   when v(wl0)=$&v10 rise=1
meas tran t_wl_90   when v(wl0)=$&v90 rise=1
meas tran t_rwl_10  when v(rwl)=$&v10 rise=1
meas tran t_rwl_90  when v(rwl)=$&v90 rise=1
meas tran t_trip    when v(rbl)=$&vtrip fall=1
meas tran t_sae     when v(sae)=$&vhalf rise=1
let out_split = abs(v(out) - v(outb))
meas tran t_out     when out_split=$&vhalf rise=1
meas tran t_q       when v(q)=$&vhalf cross=1
print t_clk t_wl_en t_wl_10 t_wl_90 t_rwl_10 t_rwl_90 t_trip t_sae t_out t_q
.endc

.end
