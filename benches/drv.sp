* Bitcell data retention voltage
* =============================================================================
* drv.sp  Hold butterflies of the bitcell over array supply
* =============================================================================

.csparam vsup={vdd}

* -----------------------------------------------------------------------------
* Cell and bias
* -----------------------------------------------------------------------------
* The array supply is stepped down while the word line stays low and both
* bitlines stay at the periphery supply, as precharge holds them in standby.
xcell bl blb wl vdda 0 bitcell
vdda  vdda 0 {vdd}
vbl   bl   0 {vdd}
vblb  blb  0 {vdd}
vwl   wl   0 0

* Loop break
vforce_q  force_q  0 0
rforce_q  force_q  xcell.q  1
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vcell_v = $&vsup"

* Supply steps of 10 mV from 0.65 V down to 20 mV
* Each sweep runs 50 mV past the array supply, because bitline leakage lifts
* the nodes above a very low supply and the curves must still cross.
* Steps above 0.65 V hold both states by a wide margin and set no figure, so
* the sweep starts at the first step of the same 10 mV grid below 0.65 V.
let supply = $&vsup
let skipped = ceil((supply - 0.65) / 0.01)
let supply = supply - 0.01 * skipped
let first = 1
while supply > 0.015
  alter vdda $&supply
  let top = supply + 0.05
  let step = top / 200
  if first
    unset appendwrite
  else
    set appendwrite
  end

  alter rforce_q  1
  alter rforce_qb 1e12
  dc vforce_q 0 $&top $&step
  wrdata drv_force_q.txt v(xcell.q) v(xcell.qb) v(vdda)

  alter rforce_q  1e12
  alter rforce_qb 1
  dc vforce_qb 0 $&top $&step
  wrdata drv_force_qb.txt v(xcell.q) v(xcell.qb) v(vdda)

  let supply = supply - 0.01
  let first = 0
end
.endc

.end
