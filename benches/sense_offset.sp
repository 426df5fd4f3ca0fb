Forbit sense amplifier offset
* ============================================================================
* sense_offset.sp  Column sense amplifier input offset by binary search
* ============================================================================

.include $ROOT/spice/column.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* The differential reaches the column's own bitlines through 1 Mohm, so
* kick-back from the latch and the write driver stays on them as in a read.
vbl  bl_source  0 dc {vdd}
vblb blb_source 0 dc {vdd}
rbl  bl_source  bl  1meg
rblb blb_source blb 1meg

* D is registered on writes only, so d holds the last written value through a
* read. It is held low, the level with the wider offset spread at fs.
vd   d_source   0 dc 0
xbuffer_d   d   d_source   vdd 0 sg13g2_buf_1

* The operating point already has the column at rest with its differential
* applied, so sae can rise at 0.1 ns.
vsae sae_source 0 pwl(0 0 0.1n 0 0.2n {vdd})
xbuffer_sae sae sae_source vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Column and its output latch
* ----------------------------------------------------------------------------
* Word lines low, precharge off and we_en low for the whole decision. The
* sense enable driver drives 16 columns, and a buf_2 into one column and its
* own sae wire gives about the same edge.
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 d sae out outb bl blb vdd vdd 0 column

xlatch outb out q vdd 0 dout_latch
xload  q_load q vdd 0 sg13g2_inv_1
cload  q 0 10f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------
* The cells hold a checkerboard. The output latch starts from a set state,
* because the operating point can leave a NAND latch with both inputs high
* at its trip point.
.ic v(xcol.xcell0_q)=0      v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_q)={vdd}  v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0      v(xcol.xcell2_qb)={vdd}
.ic v(xcol.xcell3_q)={vdd}  v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0      v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)={vdd}  v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0      v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)={vdd}  v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0      v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)={vdd}  v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0     v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0     v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0     v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0
.ic v(xlatch.state)=0 v(xlatch.state_n)={vdd}

.option klu noinit
.csparam vsup={vdd}

* ----------------------------------------------------------------------------
* Search and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(bl) v(blb) v(out) v(outb) v(sae) v(xcol.xsense_latch_out) v(xcol.xsense_latch_outb)

let vhalf = $&vsup / 2
let range = 0.1
let low   = -range
let high  = range
let steps = 0
let failed = 0
let kick_mv = -1
let kick_cm_mv = -1
let t_sense_ns = -1

* decision, kick-back and delay at a read-like input of 100 mV
let dv = high
let vbl_value  = $&vsup - (abs(dv) - dv) / 2
let vblb_value = $&vsup - (abs(dv) + dv) / 2
alter vbl  dc = $&vbl_value
alter vblb dc = $&vblb_value
tran 20p 3n
meas tran out_end  find v(out)  at=3n > /dev/null
meas tran outb_end find v(outb) at=3n > /dev/null
if out_end < outb_end or abs(out_end - outb_end) < vhalf
  let failed = 1
end

let t_sae = -1
let t_resolved = -1
let t_outb = -1
meas tran t_sae when v(sae)=$&vhalf rise=1 > /dev/null
let split = v(xcol.xsense_latch_out) - v(xcol.xsense_latch_outb)
meas tran t_resolved when split=$&vhalf rise=1 > /dev/null
meas tran t_outb when v(outb)=$&vhalf fall=1 > /dev/null
if t_sae > 0 and t_resolved > t_sae and t_outb > t_sae
  let difference = v(bl) - v(blb)
  let common = (v(bl) + v(blb)) / 2
  meas tran difference_sae find difference at=$&t_sae > /dev/null
  meas tran common_sae find common at=$&t_sae > /dev/null
  meas tran difference_min min difference from=$&t_sae to=$&t_resolved > /dev/null
  meas tran difference_max max difference from=$&t_sae to=$&t_resolved > /dev/null
  meas tran common_min min common from=$&t_sae to=$&t_resolved > /dev/null
  let kick_mv = 1000 * max(difference_sae - difference_min, difference_max - difference_sae)
  let kick_cm_mv = 1000 * (common_sae - common_min)
  let t_sense_ns = 1e9 * (t_outb - t_sae)
else
  let failed = 1
end
destroy $curplot

* binary search on bl - blb, 9 steps to 0.4 mV
* Both outputs fall while the latch's common mode sags, and near the trip
* point they can still be low at the end of the run, so each step takes the
* sign of the latch's own split. At fs, 125 C that sign settles as late as
* 1.5 ns after sae at 0.2 mV from the trip point, which sets the stop time.
while steps < 9 and failed = 0
  let dv = (low + high) / 2
  let vbl_value  = $&vsup - (abs(dv) - dv) / 2
  let vblb_value = $&vsup - (abs(dv) + dv) / 2
  alter vbl  dc = $&vbl_value
  alter vblb dc = $&vblb_value
  tran 20p 3n
  let split = v(xcol.xsense_latch_out) - v(xcol.xsense_latch_outb)
  let split_end = 0
  meas tran split_end find split at=3n > /dev/null
  if split_end = 0
    let failed = 1
  end
  if split_end > 0
    let high = dv
  else
    let low = dv
  end
  destroy $curplot
  let steps = steps + 1
end

* An offset in the lowest step lies beyond the range, as the search never
* raised low.
if kick_mv < 0 or kick_cm_mv < 0 or t_sense_ns <= 0 or low = -range
  let failed = 1
end

if failed = 0
  let vcell_v = $&vsup
  let offset_mv = 1000 * (low + high) / 2
  print vcell_v
  print offset_mv
  print kick_mv
  print kick_cm_mv
  print t_sense_ns
else
  echo "sense_offset: no figure, the latch did not resolve or the offset is beyond 100 mV"
end
.endc

.end
