Forbit model, cell current and detector threshold
* ============================================================================
* model_dc.sp  Cell and replica currents, detector threshold
* ============================================================================

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Bitcell reading 0 onto bl
* ----------------------------------------------------------------------------
vwl  wl  0 0
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* ----------------------------------------------------------------------------
* Replica column, its bitline following bl
* ----------------------------------------------------------------------------
* rbl copies bl through a controlled source so that one sweep gives both
* currents. vrbl_sense carries the replica column's whole current.
erbl       rbl_copy 0 bl 0 1
vrbl_sense rbl_copy rbl 0
vpre_n     pre_n 0 {vdd}
xreplica wl pre_n rbl_done rbl vdd vdd 0 replica_column

.csparam vsup={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* currents against word line and bitline
let wl_step = $&vsup / 24
let bl_low  = 0
let bl_step = $&vsup / 20
dc vwl 0 $&vsup $&wl_step vbl $&bl_low $&vsup $&bl_step
let vwl_point = v(wl)
let vbl_point = v(bl)
let icell = -i(vbl)
let ireplica = i(vrbl_sense)
wrdata currents.txt vwl_point vbl_point icell ireplica
let q_low = maximum(v(xcell.q))
let qb_high = minimum(v(xcell.qb))
print q_low qb_high

* detector transfer, word line off
alter vwl dc = 0
let fine_step = $&vsup / 200
dc vbl 0 $&vsup $&fine_step
let vin = v(bl)
let vout = v(rbl_done)
wrdata detector.txt vin vout
.endc

.end
