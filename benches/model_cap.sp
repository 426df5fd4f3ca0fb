Forbit model, bitline and replica bitline capacitance
* ============================================================================
* model_cap.sp  Bitline capacitances from a known discharge current
* ============================================================================

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Precharge release and current sinks
* ----------------------------------------------------------------------------
* Precharge lets go at 0.5 ns. The sinks start at 0.8 ns at about the read
* current of one cell and of the twelve active replica cells. The replica
* sink rises in 20 ps so that it is at its full value before rbl reaches
* the detector threshold.
vpre_n pre_n_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbuffer_pre_n pre_n pre_n_source vdd 0 sg13g2_buf_2

isink_bl  bl  0 pwl(0 0 0.8n 0 0.9n 20u)
isink_rbl rbl 0 pwl(0 0 0.8n 0 0.82n 240u)

* ----------------------------------------------------------------------------
* Idle column and replica column
* ----------------------------------------------------------------------------
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 0 out outb bl blb
+ vdd vdd 0 column
xreplica 0 pre_n 0 rbl_done rbl sae vdd vdd 0 replica_column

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

.option klu reltol=1e-3
.csparam vsup={vdd}
.csparam vtrip={vtrip}

.control
set num_threads=1
save v(bl) v(blb) v(rbl)
tran 2p 2.5n

* bitline differential from 50 to 250 mV
let differential = v(blb) - v(bl)
meas tran t_dv_start when differential=0.05 rise=1
meas tran t_dv_stop  when differential=0.25 rise=1
meas tran bl_start find v(bl) at=0.8n
meas tran bl_stop  find v(bl) at=$&t_dv_stop
let c_bl = 20e-6 * (t_dv_stop - t_dv_start) / 0.2
let bl_share = (bl_start - bl_stop) / 0.25

* replica bitline from the precharge level down to the detector threshold
meas tran rbl_start find v(rbl) at=0.8n
meas tran t_rbl_trip when v(rbl)=$&vtrip fall=1
let c_rbl = 240e-6 * (t_rbl_trip - 0.81e-9) / (rbl_start - $&vtrip)
print c_bl bl_start bl_share c_rbl rbl_start
.endc

.end
