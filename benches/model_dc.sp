Forbit model, cell current and detector threshold
* ============================================================================
* model_dc.sp  Cell and replica currents, detector threshold
* ============================================================================

vsupply vdd 0 {vdd}
vwl wl 0 0

* ----------------------------------------------------------------------------
* Bitcell reading 0 onto bl
* ----------------------------------------------------------------------------
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* ----------------------------------------------------------------------------
* Replica column on its own bitline source
* ----------------------------------------------------------------------------
* Precharge is off and the read window shut, so vrbl carries the current of
* the replica cells alone and sae stays low.
vrbl   rbl   0 {vdd}
vpre_n pre_n 0 {vdd}
xreplica wl pre_n 0 rbl_done rbl sae vdd vdd 0 replica_column

.csparam vsup={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let wl_step = $&vsup / 24
let bl_step = $&vsup / 20

* bitcell current against word line and bitline
dc vwl 0 $&vsup $&wl_step vbl 0 $&vsup $&bl_step
let vwl_point = v(wl)
let vbl_point = v(bl)
let icell = -i(vbl)
wrdata currents.txt vwl_point vbl_point icell
let q_low = maximum(v(xcell.q))
let qb_high = minimum(v(xcell.qb))
print q_low qb_high

* replica column current on the same grid
dc vwl 0 $&vsup $&wl_step vrbl 0 $&vsup $&bl_step
let vwl_point = v(wl)
let vbl_point = v(rbl)
let ireplica = -i(vrbl)
wrdata replica_currents.txt vwl_point vbl_point ireplica

* detector transfer, word line off
alter vwl dc = 0
let fine_step = $&vsup / 200
dc vrbl 0 $&vsup $&fine_step
let vin = v(rbl)
let vout = v(rbl_done)
wrdata detector.txt vin vout
.endc

.end
