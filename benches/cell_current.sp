* Bitcell read current
* =============================================================================
* cell_current.sp  Read current of a bitcell storing 0
* =============================================================================

.csparam vsup={vdd}
.option klu

* -----------------------------------------------------------------------------
* Supplies and bitlines
* -----------------------------------------------------------------------------
* Both bitlines are held at the supply, so the current in vbl is the cell
* current. The replica cell beside it sits on its own bitline.
vdda vdda 0 {vdd}
vdd  vdd  0 {vdd}
vbl  bl   0 {vdd}
vblb blb  0 {vdd}
vrbl rbl  0 {vdd}

* -----------------------------------------------------------------------------
* Word line
* -----------------------------------------------------------------------------
vwl_src wl_src 0 pulse 0 {vdd} 1n 100p 100p 20n 40n
xwl     wl wl_src vdd 0 sg13g2_buf_1
xcell   bl blb wl vdda 0 bitcell
xrep    rbl wl vdda 0 replica_cell

.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
save v(xcell.q) v(xcell.qb) v(wl) i(vbl) i(vrbl)
tran 0.1n 10n

let high = 0.8 * $&vsup
let low = 0.2 * $&vsup
echo "vcell_v = $&vsup"

* Storage nodes settled at 0 and 1
meas tran q_end find v(xcell.q) at=10n
meas tran qb_end find v(xcell.qb) at=10n
meas tran wl_end find v(wl) at=10n
if (q_end < low) & (qb_end > high) & (wl_end > high)
  meas tran cell_current avg i(vbl) from=8n to=10n
  meas tran replica_current avg i(vrbl) from=8n to=10n
  let icell_ua = -cell_current * 1e6
  let ireplica_ua = -replica_current * 1e6
  print icell_ua
  print ireplica_ua
else
  echo "cell_current: storage nodes or word line not settled"
end
.endc

.end
