Forbit far-end write through an added word-line RC
* ============================================================================
* wl_rc.sp  Far-end cell written and read back through 5 ns of RC
* ============================================================================

.include $ROOT/spice/column.spice

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Control sources
* ----------------------------------------------------------------------------
* Clock edges at 20, 40, 60 and 80 ns: write 1, read, write 0, read. The word
* line is high from 0.85 ns after each edge for 10 ns, and precharge starts
* 3.5 ns after it falls, as the sequencer times them.
vwl_en wl_en_source 0 pwl(0 0
+ 20.85n 0 20.95n {vdd} 30.85n {vdd} 30.95n 0 40.85n 0 40.95n {vdd} 50.85n {vdd} 50.95n 0
+ 60.85n 0 60.95n {vdd} 70.85n {vdd} 70.95n 0 80.85n 0 80.95n {vdd} 90.85n {vdd} 90.95n 0)
vpre_n pre_n_source 0 pwl(0 0
+ 20n 0 20.1n {vdd} 34.35n {vdd} 34.45n 0 40n 0 40.1n {vdd} 54.35n {vdd} 54.45n 0
+ 60n 0 60.1n {vdd} 74.35n {vdd} 74.45n 0 80n 0 80.1n {vdd} 94.35n {vdd} 94.45n 0)
vwe_en we_en_source 0 pwl(0 0
+ 20.85n 0 20.95n {vdd} 34.35n {vdd} 34.45n 0 60.85n 0 60.95n {vdd} 74.35n {vdd} 74.45n 0)
vd d_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

* sense enable late in the pulse, because the far-end word line rises slowly
vsae sae_source 0 pwl(0 0
+ 49.85n 0 49.95n {vdd} 50.85n {vdd} 50.95n 0 89.85n 0 89.95n {vdd} 90.85n {vdd} 90.95n 0)

xbuffer_wl_en wl_en wl_en_source vdd 0 sg13g2_buf_1
xbuffer_pre_n pre_n pre_n_source vdd 0 sg13g2_buf_2
xbuffer_we_en we_en we_en_source vdd 0 sg13g2_buf_1
xbuffer_d     d     d_source     vdd 0 sg13g2_buf_1
xbuffer_sae   sae   sae_source   vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Word line with added RC
* ----------------------------------------------------------------------------
* Sized for 5.0 ns at ss, -40 C and wcs: rhigh at about 1.45 times its
* nominal sheet there, cap_cmim at 1.1 times.
xdriver vdd vdd wl_en wl_near vdd 0 row_driver
xrc     wl_near wl_far 0 rhigh w=1u l=2.10u m=1 b=0
xcrc    wl_far 0 cap_cmim w=22u l=22u
cwire   wl_far 0 8f

* ----------------------------------------------------------------------------
* Column, far-end cell on wl15
* ----------------------------------------------------------------------------
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_far pre_n we_en d sae out outb bl blb
+ vdd vdd 0 column

xlatch outb out q vdd 0 dout_latch
xload  q_load q vdd 0 sg13g2_inv_1
cload  q 0 10f

* far-end cell starts at 0, so the first write must flip it
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

.options klu
.csparam vsup={vdd}
.tran 0.1n 100n

.control
set num_threads=1
save v(wl_near) v(wl_far) v(q) v(xcol.xcell15.q)
run

let half = vsup/2
let settle = vsup*(1 - exp(-1))
meas tran t_near when v(wl_near)=half rise=1
meas tran t_far when v(wl_far)=settle rise=1
meas tran q_first find v(q) at=59n
meas tran q_second find v(q) at=99n
meas tran cell_first find v(xcol.xcell15.q) at=39n
meas tran cell_second find v(xcol.xcell15.q) at=79n

let tau_ns = (t_far - t_near)*1e9
let first_ok = (q_first gt 0.8*vsup) & (cell_first gt 0.8*vsup)
let second_ok = (q_second lt 0.2*vsup) & (cell_second lt 0.2*vsup)
let tau_ok = (tau_ns ge 4.75) & (tau_ns le 5.25)
let written = first_ok & second_ok & tau_ok
print tau_ns first_ok second_ok written
.endc

.end
