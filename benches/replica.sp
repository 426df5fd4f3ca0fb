Forbit replica column timing
* ============================================================================
* replica.sp  Replica word line, detector and sense enable against word 0
* ============================================================================

.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/replica_column.spice

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* Precharge off at 2 ns, read window at 2.5 ns, word lines from 3 to 13 ns,
* precharge on at 16 ns.
vpre_n    pre_n_source  0 pwl(0 0 2n 0 2.1n {vdd} 16n {vdd} 16.1n 0)
vwindow   window_source 0 pwl(0 0 2.5n 0 2.6n {vdd} 13n {vdd} 13.1n 0)
vwl_en    wl_en_source  0 pwl(0 0 3n 0 3.1n {vdd} 13n {vdd} 13.1n 0)

* the macro's control drivers
xbuffer_pre_n  pre_n_mid pre_n_source vdd 0 sg13g2_buf_1
xdrv_pre_n     pre_n     pre_n_mid    vdd 0 sg13g2_buf_16
xbuffer_wl_en  wl_en_mid wl_en_source vdd 0 sg13g2_buf_1
xdrv_wl_en     wl_en     wl_en_mid    vdd 0 sg13g2_buf_4
xread_window   read_window window_source vdd vdd vdd 0 sg13g2_and3_1

* ----------------------------------------------------------------------------
* Row decoder at address 0, replica column and the column reading word 0
* ----------------------------------------------------------------------------
xdec 0 0 0 0 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd 0 row_decoder

xreplica rwl pre_n read_window rbl_done rbl sae vdd vdd 0 replica_column

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n 0 0 sae out outb bl blb vdd vdd 0 column

* ----------------------------------------------------------------------------
* The fifteen other columns as loads
* ----------------------------------------------------------------------------
* On wl0: a bitcell each on bitlines held at vdd, and the extracted word-line
* wire of a column (1.52 fF). On sae: a sense amplifier each on a read-like
* input, and the extracted sae wire of a column (7.49 fF).
.subckt other_column wl sae vdd vss
xcell vdd vdd wl vdd vss bitcell
xsense bl_read vdd sae out outb vdd vss sense_amp
vread bl_read vss {vdd - 0.1}
cwire_wl  wl  vss 1.52f
cwire_sae sae vss 7.49f
.ends other_column

xother1  wl0 sae vdd 0 other_column
xother2  wl0 sae vdd 0 other_column
xother3  wl0 sae vdd 0 other_column
xother4  wl0 sae vdd 0 other_column
xother5  wl0 sae vdd 0 other_column
xother6  wl0 sae vdd 0 other_column
xother7  wl0 sae vdd 0 other_column
xother8  wl0 sae vdd 0 other_column
xother9  wl0 sae vdd 0 other_column
xother10 wl0 sae vdd 0 other_column
xother11 wl0 sae vdd 0 other_column
xother12 wl0 sae vdd 0 other_column
xother13 wl0 sae vdd 0 other_column
xother14 wl0 sae vdd 0 other_column
xother15 wl0 sae vdd 0 other_column

* read window wire from the sequencer to the replica column
cwire_window read_window 0 16.5f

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
.ic v(xother1.xcell.q)=0  v(xother1.xcell.qb)={vdd}
.ic v(xother2.xcell.q)=0  v(xother2.xcell.qb)={vdd}
.ic v(xother3.xcell.q)=0  v(xother3.xcell.qb)={vdd}
.ic v(xother4.xcell.q)=0  v(xother4.xcell.qb)={vdd}
.ic v(xother5.xcell.q)=0  v(xother5.xcell.qb)={vdd}
.ic v(xother6.xcell.q)=0  v(xother6.xcell.qb)={vdd}
.ic v(xother7.xcell.q)=0  v(xother7.xcell.qb)={vdd}
.ic v(xother8.xcell.q)=0  v(xother8.xcell.qb)={vdd}
.ic v(xother9.xcell.q)=0  v(xother9.xcell.qb)={vdd}
.ic v(xother10.xcell.q)=0 v(xother10.xcell.qb)={vdd}
.ic v(xother11.xcell.q)=0 v(xother11.xcell.qb)={vdd}
.ic v(xother12.xcell.q)=0 v(xother12.xcell.qb)={vdd}
.ic v(xother13.xcell.q)=0 v(xother13.xcell.qb)={vdd}
.ic v(xother14.xcell.q)=0 v(xother14.xcell.qb)={vdd}
.ic v(xother15.xcell.q)=0 v(xother15.xcell.qb)={vdd}

* noopiter skips a direct operating-point solve that always fails
.option klu noopiter
.csparam vsup={vdd}

.control
set num_threads=1
save v(vdd) v(wl0) v(rwl) v(rbl) v(rbl_done) v(sae) v(bl) v(blb) v(xcol.xcell0.q)
+ v(xcol.xcell0.qb)
tran 10p 20n

let vhalf = $&vsup / 2
let vlow  = 0.2 * $&vsup
let vhigh = 0.8 * $&vsup
let v90   = 0.9 * $&vsup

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

* word lines, detector and sense enable, and the column at each
meas tran t_wl_90  when v(wl0)=$&v90 rise=1 > /dev/null
meas tran t_rwl_90 when v(rwl)=$&v90 rise=1 > /dev/null
meas tran t_rwl    when v(rwl)=$&vhalf rise=1 > /dev/null
meas tran t_done   when v(rbl_done)=$&vhalf rise=1 > /dev/null
meas tran t_sae    when v(sae)=$&vhalf rise=1 > /dev/null
meas tran bl_done  find v(bl)  at=$&t_done > /dev/null
meas tran blb_done find v(blb) at=$&t_done > /dev/null
meas tran bl_sae   find v(bl)  at=$&t_sae > /dev/null
meas tran blb_sae  find v(blb) at=$&t_sae > /dev/null
meas tran rbl_at_done find v(rbl) at=$&t_done > /dev/null

let vcell_v = v(vdd)[0]
let dv_done = blb_done - bl_done
let dv_sae = blb_sae - bl_sae
if midrail = 0 and t_done > t_rwl and t_sae > t_done and dv_done > 0
  let t_done_ns = 1e9 * (t_done - t_rwl)
  let t_sae_after_detector_ns = 1e9 * (t_sae - t_done)
  let rwl_lag_ps = 1e12 * (t_rwl_90 - t_wl_90)
  let dv_done_mv = 1000 * dv_done
  let dv_sae_mv = 1000 * dv_sae
  let rbl_swing_mv = 1000 * ($&vsup - rbl_at_done)
  print vcell_v
  print t_done_ns
  print t_sae_after_detector_ns
  print rwl_lag_ps
  print dv_done_mv
  print dv_sae_mv
  print rbl_swing_mv
else
  echo "replica: no figure, storage node mid-rail, or no detector or sae edge after rwl"
end
.endc

.end
