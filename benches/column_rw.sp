Forbit column write and read-back
* ============================================================================
* column_rw.sp  Write and read back two words of one column
* ============================================================================

.include $ROOT/spice/column.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The array is fed from vdd too, so that a supply set for the bench also
* reaches the cells.
vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Control sources
* ----------------------------------------------------------------------------
* Rising edges at 4, 24, 44 and 64 ns: write 1 to word 0, write 0 to
* word 15, read word 0, read word 15.
vpre_n pre_n_source 0 pwl(0 0 4n 0 4.1n {vdd} 18n {vdd} 18.1n 0 24n 0 24.1n {vdd}
+ 38n {vdd} 38.1n 0 44n 0 44.1n {vdd} 58n {vdd} 58.1n 0 64n 0 64.1n {vdd}
+ 78n {vdd} 78.1n 0)
vwl0   wl0_source 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 45n 0 45.1n {vdd}
+ 55n {vdd} 55.1n 0)
vwl15  wl15_source 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 65n 0 65.1n {vdd}
+ 75n {vdd} 75.1n 0)
vwe_en we_en_source 0 pwl(0 0 5n 0 5.1n {vdd} 18n {vdd} 18.1n 0 25n 0 25.1n {vdd}
+ 38n {vdd} 38.1n 0)
vd     d_source 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
vsae   sae_source 0 pwl(0 0 46.5n 0 46.6n {vdd} 55n {vdd} 55.1n 0 66.5n 0 66.6n {vdd}
+ 75n {vdd} 75.1n 0)

* input buffers
xbuffer_pre_n pre_n  pre_n_source vdd 0 sg13g2_buf_2
xbuffer_sae   sae    sae_source   vdd 0 sg13g2_buf_2
xbuffer_wl0   wl0    wl0_source   vdd 0 sg13g2_buf_1
xbuffer_wl15  wl15   wl15_source  vdd 0 sg13g2_buf_1
xbuffer_we_en we_en  we_en_source vdd 0 sg13g2_buf_1
xbuffer_d     d      d_source     vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Column and output
* ----------------------------------------------------------------------------
xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_n we_en d sae out outb bl blb
+ vdd vdd 0 column

xlatch outb out q vdd 0 dout_latch
xload  q_load q vdd 0 sg13g2_inv_1
cload  q 0 10f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* Words 0 and 15 start opposite to the data written to them, the others
* alternate, and the output latch starts opposite to the first read.
.ic v(xcol.xcell0.q)=0      v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xcol.xcell1.q)=0      v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)={vdd}  v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)=0      v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)={vdd}  v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)=0      v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)={vdd}  v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)=0      v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)={vdd}  v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)=0      v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)=0     v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)=0     v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(xlatch.state)=0       v(xlatch.state_n)={vdd}

.option klu
.csparam vsup={vdd}

.control
set num_threads=1
save v(vdd) v(pre_n) v(we_en) v(sae) v(bl) v(blb) v(q) v(xcol.xcell0.q) v(xcol.xcell0.qb)
+ v(xcol.xcell15.q) v(xcol.xcell15.qb)
tran 20p 84n

let vhalf = $&vsup / 2
let vlow  = 0.2 * $&vsup
let vhigh = 0.8 * $&vsup

* storage nodes when each read opens
meas tran q0_open   find v(xcol.xcell0.q)   at=45n > /dev/null
meas tran qb0_open  find v(xcol.xcell0.qb)  at=45n > /dev/null
meas tran q15_open  find v(xcol.xcell15.q)  at=65n > /dev/null
meas tran qb15_open find v(xcol.xcell15.qb) at=65n > /dev/null
let open_nodes = vector(4)
let open_nodes[0] = q0_open
let open_nodes[1] = qb0_open
let open_nodes[2] = q15_open
let open_nodes[3] = qb15_open
let midrail = 0
let index = 0
while index < 4
  if open_nodes[index] > vlow and open_nodes[index] < vhigh
    let midrail = midrail + 1
  end
  let index = index + 1
end

* cell and output states at the end of each cycle
meas tran q0_cycle0   find v(xcol.xcell0.q)   at=23.5n > /dev/null
meas tran qb0_cycle0  find v(xcol.xcell0.qb)  at=23.5n > /dev/null
meas tran q0_cycle1   find v(xcol.xcell0.q)   at=43.5n > /dev/null
meas tran qb0_cycle1  find v(xcol.xcell0.qb)  at=43.5n > /dev/null
meas tran q15_cycle1  find v(xcol.xcell15.q)  at=43.5n > /dev/null
meas tran qb15_cycle1 find v(xcol.xcell15.qb) at=43.5n > /dev/null
meas tran out_cycle2  find v(q)               at=63.5n > /dev/null
meas tran out_cycle3  find v(q)               at=83.5n > /dev/null
meas tran q0_cycle3   find v(xcol.xcell0.q)   at=83.5n > /dev/null
meas tran qb0_cycle3  find v(xcol.xcell0.qb)  at=83.5n > /dev/null
meas tran q15_cycle3  find v(xcol.xcell15.q)  at=83.5n > /dev/null
meas tran qb15_cycle3 find v(xcol.xcell15.qb) at=83.5n > /dev/null

let errors = 0
* write 1 to word 0
if q0_cycle0 < qb0_cycle0
  let errors = errors + 1
end
* write 0 to word 15, word 0 undisturbed
if q15_cycle1 > qb15_cycle1
  let errors = errors + 1
end
if q0_cycle1 < qb0_cycle1
  let errors = errors + 1
end
* read 1 from word 0, read 0 from word 15
if out_cycle2 < vhalf
  let errors = errors + 1
end
if out_cycle3 > vhalf
  let errors = errors + 1
end
* both words kept through the reads
if q0_cycle3 < qb0_cycle3
  let errors = errors + 1
end
if q15_cycle3 > qb15_cycle3
  let errors = errors + 1
end

* bitline differential at sense enable
meas tran t_sae1   when v(sae)=$&vhalf rise=1 > /dev/null
meas tran t_sae0   when v(sae)=$&vhalf rise=2 > /dev/null
meas tran bl_sae1  find v(bl)  at=$&t_sae1 > /dev/null
meas tran blb_sae1 find v(blb) at=$&t_sae1 > /dev/null
meas tran bl_sae0  find v(bl)  at=$&t_sae0 > /dev/null
meas tran blb_sae0 find v(blb) at=$&t_sae0 > /dev/null
let dv_read1 = bl_sae1 - blb_sae1
let dv_read0 = blb_sae0 - bl_sae0
let sae_ok = 0
if t_sae1 > 46n and t_sae1 < 48n and t_sae0 > 66n and t_sae0 < 68n
  let sae_ok = 1
end

* write and precharge delays
let v90 = 0.9 * $&vsup
meas tran t_write1 trig v(we_en) val=$&vhalf rise=1 targ v(blb) val=0.1 fall=1 > /dev/null
meas tran t_write0 trig v(we_en) val=$&vhalf rise=2 targ v(bl) val=0.1 fall=1 td=24n > /dev/null
meas tran t_precharge trig v(pre_n) val=$&vhalf fall=1 td=57n targ v(blb) val=$&v90 rise=1 td=57n > /dev/null

let vcell_v = v(vdd)[0]
if midrail = 0 and sae_ok = 1
  let column_errors = errors
  print vcell_v
  print column_errors
  let t_write_ns = 1e9 * max(t_write1, t_write0)
  let t_precharge_ns = 1e9 * t_precharge
  print t_write_ns
  print t_precharge_ns
  if dv_read1 > 0 and dv_read0 > 0
    let dv_mv = 1000 * min(dv_read1, dv_read0)
    let dv_read1_mv = 1000 * dv_read1
    let dv_read0_mv = 1000 * dv_read0
    print dv_mv
    print dv_read1_mv
    print dv_read0_mv
  end
else
  echo "column: no figure, storage node mid-rail or no sense enable"
end
.endc

.end
