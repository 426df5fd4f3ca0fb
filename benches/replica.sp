Forbit replica column timing
* ============================================================================
* replica.sp  Replica bitline delay beside a reading column
* ============================================================================

.include $ROOT/spice/column.spice
.include $ROOT/spice/replica_column.spice

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* Precharge off at 2 ns, word lines from 3 to 13 ns, precharge on at 16 ns.
vpre_n pre_n_source 0 pwl(0 0 2n 0 2.1n {vdd} 16n {vdd} 16.1n 0)
vwl    wl_source    0 pwl(0 0 3n 0 3.1n {vdd} 13n {vdd} 13.1n 0)

xbuffer_pre_n pre_n pre_n_source vdd 0 sg13g2_buf_2
xbuffer_rwl   rwl   wl_source    vdd 0 sg13g2_buf_1
xbuffer_wl0   wl0   wl_source    vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Replica column and a column reading word 0
* ----------------------------------------------------------------------------
xreplica rwl pre_n rbl_done rbl vdd vdd 0 replica_column
xgate    rbl_done_load rbl_done vdd 0 sg13g2_inv_1

xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 0 out outb bl blb
+ vdd vdd 0 column

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Word 0 holds 0, so bl discharges like rbl. The others alternate.
.ic v(xcol.xcell0.q)=0      v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd}  v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0      v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd}  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0      v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd}  v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0      v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd}  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0      v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd}  v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0     v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0     v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0     v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.option klu
.csparam vsup={vdd}

.control
set num_threads=1
save v(vdd) v(rwl) v(rbl) v(rbl_done) v(bl) v(blb) v(xcol.xcell0.q)
+ v(xcol.xcell0.qb)
tran 10p 20n

let vhalf = $&vsup / 2
let vlow  = 0.2 * $&vsup
let vhigh = 0.8 * $&vsup

* storage nodes when the read opens
meas tran q0_open  find v(xcol.xcell0.q)  at=3n > /dev/null
meas tran qb0_open find v(xcol.xcell0.qb) at=3n > /dev/null
let midrail = 0
if q0_open > vlow and q0_open < vhigh
  let midrail = 1
end
if qb0_open > vlow and qb0_open < vhigh
  let midrail = 1
end

* replica delay and the column at that moment
meas tran t_rwl  when v(rwl)=$&vhalf rise=1 > /dev/null
meas tran t_done when v(rbl_done)=$&vhalf rise=1 > /dev/null
meas tran bl_done  find v(bl)  at=$&t_done > /dev/null
meas tran blb_done find v(blb) at=$&t_done > /dev/null
meas tran rbl_at_done find v(rbl) at=$&t_done > /dev/null

let vcell_v = v(vdd)[0]
let dv_done = blb_done - bl_done
if midrail = 0 and t_done > t_rwl and dv_done > 0
  let t_done_ns = 1e9 * (t_done - t_rwl)
  let dv_done_mv = 1000 * dv_done
  let rbl_swing_mv = 1000 * ($&vsup - rbl_at_done)
  print vcell_v
  print t_done_ns
  print dv_done_mv
  print rbl_swing_mv
else
  echo "replica: no figure, storage node mid-rail or no detector edge"
end
.endc

.end
