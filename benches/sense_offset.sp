Forbit sense amplifier offset
* ============================================================================
* sense_offset.sp  Sense amplifier input offset by binary search
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* The bitlines float on their own capacitance behind 1 Mohm, so kick-back
* from the latch stays on them as it would on a column.
vbl  bl_source  0 dc {vdd}
vblb blb_source 0 dc {vdd}
rbl  bl_source  bl  1meg
rblb blb_source blb 1meg
cbl  bl  0 18f
cblb blb 0 18f

vsae sae_source 0 pwl(0 0 1n 0 1.1n {vdd})
xbuffer_sae sae sae_source vdd 0 sg13g2_buf_2

* The macro drives sae with a buf_8 into 16 amplifiers and 120 fF of
* extracted wire. A quarter of that load on this buf_2 gives the same edge.
csae sae 0 50f

* ----------------------------------------------------------------------------
* Sense amplifier and its load
* ----------------------------------------------------------------------------
xsense bl blb sae out outb vdd 0 sense_amp
xlatch outb out q vdd 0 dout_latch
xload  q_load q vdd 0 sg13g2_inv_1
cload  q 0 10f

* The output latch starts from a set state, because the operating point can
* leave a NAND latch with both inputs high at its trip point.
.ic v(xlatch.state)=0 v(xlatch.state_n)={vdd}

.option klu noinit
.csparam vsup={vdd}

.control
set num_threads=1
save v(bl) v(blb) v(out) v(outb) v(sae) v(xsense.latch_out) v(xsense.latch_outb)

let vhalf = $&vsup / 2
let range = 0.1
let low   = -range
let high  = range
let steps = 0
let failed = 0
let kick_mv = -1
let kick_cm_mv = -1
let t_sense_ns = -1

* decision at both ends of the range
let dv = low
let vbl_value  = $&vsup - (abs(dv) - dv) / 2
let vblb_value = $&vsup - (abs(dv) + dv) / 2
alter vbl  dc = $&vbl_value
alter vblb dc = $&vblb_value
tran 5p 3n
meas tran out_end  find v(out)  at=3n > /dev/null
meas tran outb_end find v(outb) at=3n > /dev/null
if out_end > outb_end or abs(out_end - outb_end) < vhalf
  let failed = 1
end
destroy $curplot

let dv = high
let vbl_value  = $&vsup - (abs(dv) - dv) / 2
let vblb_value = $&vsup - (abs(dv) + dv) / 2
alter vbl  dc = $&vbl_value
alter vblb dc = $&vblb_value
tran 5p 3n
meas tran out_end  find v(out)  at=3n > /dev/null
meas tran outb_end find v(outb) at=3n > /dev/null
if out_end < outb_end or abs(out_end - outb_end) < vhalf
  let failed = 1
end

* kick-back and delay at a read-like input of 100 mV
meas tran t_sae when v(sae)=$&vhalf rise=1 > /dev/null
let split = v(xsense.latch_out) - v(xsense.latch_outb)
meas tran t_resolved when split=$&vhalf rise=1 > /dev/null
let difference = v(bl) - v(blb)
let common = (v(bl) + v(blb)) / 2
meas tran difference_min min difference from=$&t_sae to=$&t_resolved > /dev/null
meas tran difference_max max difference from=$&t_sae to=$&t_resolved > /dev/null
meas tran common_min min common from=$&t_sae to=$&t_resolved > /dev/null
let kick_mv = 1000 * max(range - difference_min, difference_max - range)
let kick_cm_mv = 1000 * ($&vsup - range / 2 - common_min)
meas tran t_outb when v(outb)=$&vhalf fall=1 > /dev/null
let t_sense_ns = 1e9 * (t_outb - t_sae)
destroy $curplot

* binary search on bl - blb, 11 steps to 0.1 mV
* Near the trip point the latch may still be deciding at 3 ns, so only the
* sign of out - outb is used here.
while steps < 11 and failed = 0
  let dv = (low + high) / 2
  let vbl_value  = $&vsup - (abs(dv) - dv) / 2
  let vblb_value = $&vsup - (abs(dv) + dv) / 2
  alter vbl  dc = $&vbl_value
  alter vblb dc = $&vblb_value
  tran 5p 3n
  meas tran out_end  find v(out)  at=3n > /dev/null
  meas tran outb_end find v(outb) at=3n > /dev/null
  if out_end > outb_end
    let high = dv
  else
    let low = dv
  end
  destroy $curplot
  let steps = steps + 1
end

if kick_mv < 0 or kick_cm_mv < 0 or t_sense_ns <= 0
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
