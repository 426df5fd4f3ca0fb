Forbit model, read current samples of bitcells and replica cells
* ============================================================================
* model_cells.sp  Read currents of bitcell and replica cell samples
* ============================================================================

vsupply vdd 0 {vdd}
vwl wl 0 {vdd}

* ----------------------------------------------------------------------------
* Samples
* ----------------------------------------------------------------------------
* The model bench repeats each *@repeat block once a sample, with @ as the
* sample's index. Every bitcell reads 0 onto its own bitline, held at the supply, as does
* every replica cell.

*@repeat
vbl@  bl@  0 {vdd}
vrbl@ rbl@ 0 {vdd}
xcell@    bl@ vdd wl vdd 0 bitcell
xreplica@ rbl@ wl vdd 0 replica_cell
.nodeset v(xcell@.q)=0 v(xcell@.qb)={vdd}
*@end

.csparam vsup={vdd}

.control
set num_threads=1
op
*@repeat
let icell@ = -i(vbl@)
let ireplica@ = -i(vrbl@)
let q@ = v(xcell@.q)
let qb@ = v(xcell@.qb)
print icell@ ireplica@ q@ qb@
*@end
.endc

.end
