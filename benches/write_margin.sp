* Bitcell write margin
* =============================================================================
* write_margin.sp  Bitline voltage that flips the bitcell
* =============================================================================

.csparam vsup={vdd}
.option klu

* -----------------------------------------------------------------------------
* Bitline ramp
* -----------------------------------------------------------------------------
* bl falls from the supply to 0 in 200 ns, slow enough that the cell follows
* its DC curve, while blb stays at the supply.
vramp ramp 0 pwl 0 {vdd} 1n {vdd} 201n 0
vblb  blb  0 {vdd}
vdda  vdda 0 {vdd}

* -----------------------------------------------------------------------------
* Word line at the supply
* -----------------------------------------------------------------------------
vwl   wl_src   0 {vdd}
rwl   wl_src   wl     1k
rbl   ramp     bl     1k
cbl   bl       0      25f
xcell bl blb wl vdda 0 bitcell

* -----------------------------------------------------------------------------
* Word line at 0.93 V
* -----------------------------------------------------------------------------
vwl_low wl_low_src 0 0.93
rwl_low wl_low_src wl_low 1k
rbl_low ramp       bl_low 1k
cbl_low bl_low     0      25f
xlow    bl_low blb wl_low vdda 0 bitcell

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(xlow.q)={vdd} v(xlow.qb)=0

.control
set num_threads=1
save v(bl) v(bl_low) v(xcell.q) v(xcell.qb) v(xlow.q) v(xlow.qb)
tran 0.1n 202n 0 0.2n

let half = $&vsup / 2
let high = 0.8 * $&vsup
let low = 0.2 * $&vsup
echo "vcell_v = $&vsup"

* Word line at the supply
meas tran q_start find v(xcell.q) at=0.9n
meas tran q_end find v(xcell.q) at=202n
if (q_start > high) & (q_end < low)
  let wm = -1
  meas tran wm find v(bl) when v(xcell.q)=$&half fall=1
  if wm > 0
    let wm_mv = wm * 1000
    print wm_mv
  end
else
  echo "write_margin: cell with the word line at the supply not flipped"
end

* Word line at 0.93 V
* At 1.32 V this cell may not flip at all, and then it prints no figure.
meas tran q_start_low find v(xlow.q) at=0.9n
meas tran q_end_low find v(xlow.q) at=202n
if (q_start_low > high) & (q_end_low < low)
  let wm_low = -1
  meas tran wm_low find v(bl_low) when v(xlow.q)=$&half fall=1
  if wm_low > 0
    let wm_wl093_mv = wm_low * 1000
    print wm_wl093_mv
  end
else
  echo "write_margin: cell with the word line at 0.93 V not flipped"
end
.endc

.end
