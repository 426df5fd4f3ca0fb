* Bitcell write butterfly
* =============================================================================
* write_snm.sp  Write butterfly curves, bl driven to 0
* =============================================================================

.csparam vsup={vdd}

* -----------------------------------------------------------------------------
* Cell and bias
* -----------------------------------------------------------------------------
* Write 0: word line high, bl at 0, blb at the supply
xcell bl blb wl vdda 0 bitcell
vdda  vdda 0 {vdd}
vbl   bl   0 0
vblb  blb  0 {vdd}
vwl   wl   0 {vdd}

* Loop break
* Each storage node has its own forcing source behind a resistor that the
* control block switches between 1 ohm and 1 Tohm. Both transfer curves then
* come from the same six devices and the same mismatch draw.
vforce_q  force_q  0 0
rforce_q  force_q  xcell.q  1
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* qb against q
dc vforce_q 0 $&vsup 2m
wrdata write_force_q.txt v(xcell.q) v(xcell.qb)

* q against qb
alter rforce_q  1e12
alter rforce_qb 1
dc vforce_qb 0 $&vsup 2m
wrdata write_force_qb.txt v(xcell.q) v(xcell.qb)

echo "vcell_v = $&vsup"
.endc

.end
