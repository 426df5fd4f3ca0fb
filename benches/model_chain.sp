Forbit model, word-line edges and sense enable chain
* ============================================================================
* model_chain.sp  Word-line edges and the replica to sae chain
* ============================================================================

.include $ROOT/benches/model_front.inc

* ----------------------------------------------------------------------------
* Word line 0 across sixteen columns
* ----------------------------------------------------------------------------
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
cwire_sae sae 0 {16 * cwire_sae}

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
* Timed sense amplifier
* ----------------------------------------------------------------------------
* It reads the budget's 170 mV from floating bitlines of the column's
* capacitance and drives the output latch.
vbl_timed  bl_timed_source  0 {vdd - 0.17}
vblb_timed blb_timed_source 0 {vdd}
rbl_timed  bl_timed_source  bl_timed  1meg
rblb_timed blb_timed_source blb_timed 1meg
cbl_timed  bl_timed  0 {cbl}
cblb_timed blb_timed 0 {cbl}
xsense bl_timed blb_timed sae out outb vdd 0 sense_amp

.option klu reltol=1e-3
.csparam vsup={vdd}
.csparam vtrip={vtrip}

.control
set num_threads=1
save v(clk) v(wl_en) v(wl0) v(rwl) v(rbl) v(sae) v(out) v(outb) v(q)
tran 20p 12n

let vhalf = $&vsup / 2
let v90 = 0.9 * $&vsup
meas tran t_clk     when v(clk)=$&vhalf rise=1 td=3n
meas tran t_wl_en   when v(wl_en)=$&vhalf rise=1 td=3n
meas tran t_wl_50   when v(wl0)=$&vhalf rise=1 td=3n
meas tran t_wl_90   when v(wl0)=$&v90 rise=1 td=3n
meas tran t_rwl_50  when v(rwl)=$&vhalf rise=1 td=3n
meas tran t_rwl_90  when v(rwl)=$&v90 rise=1 td=3n
meas tran t_trip    when v(rbl)=$&vtrip fall=1 td=3n
meas tran t_sae     when v(sae)=$&vhalf rise=1 td=3n
let out_split = abs(v(out) - v(outb))
meas tran t_out     when out_split=$&vhalf rise=1 td=3n
meas tran t_q       when v(q)=$&vhalf cross=1 td=3n
print t_clk t_wl_en t_wl_50 t_wl_90 t_rwl_50 t_rwl_90 t_trip t_sae t_out t_q
.endc

.end
