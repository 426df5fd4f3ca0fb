Forbit far-end write through an added word-line RC
* ============================================================================
* wl_rc.sp  Far-end cell written and read back through 5 ns of RC
* ============================================================================

.include $ROOT/spice/column.spice
.include $ROOT/spice/replica_column.spice

.csparam vsup = {vdd}

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* CLK rises at 20, 40, 60 and 80 ns: write 1, read, write 0, read. Inputs
* move at the falling edge before the edge that takes them.

vclk clk_src   0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
vrst rst_n_src 0 pwl(0 0 10n 0 10.1n {vdd})
vwe  we_src    0 pwl(0 {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
vd   d_src     0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

xbclk clk   clk_src   vdd 0 sg13g2_buf_4
xbrst rst_n rst_n_src vdd 0 sg13g2_buf_1
xbwe  we    we_src    vdd 0 sg13g2_buf_1
xbd   d     d_src     vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sequencer and the macro's control drivers
* ----------------------------------------------------------------------------

xseq clk rst_n vdd we vdd vdd vdd vdd
+ d 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ wl_en_seq pre_n_seq we_en_seq read_window vdd 0 sequencer

xdrv_wl_en wl_en wl_en_seq vdd 0 sg13g2_buf_4
xdrv_pre_n pre_n pre_n_seq vdd 0 sg13g2_buf_16
xdrv_we_en we_en we_en_seq vdd 0 sg13g2_buf_8

* ----------------------------------------------------------------------------
* Word lines with added RC
* ----------------------------------------------------------------------------
* Sized for 5.0 ns at ss, -40 C and wcs: rhigh at about 1.45 times its
* nominal sheet there, cap_cmim at 1.1 times. The replica word line gets the
* same RC, as it runs the same length to the replica column, which carries
* the rest of its wire.

xdriver vdd vdd wl_en wl_near vdd 0 row_driver
xrc     wl_near wl_far 0 rhigh w=1u l=2.10u m=1 b=0
xcrc    wl_far 0 cap_cmim w=22u l=22u
cwire   wl_far 0 8f

xdriver_replica vdd vdd wl_en rwl_near vdd 0 row_driver
xrc_replica     rwl_near rwl 0 rhigh w=1u l=2.10u m=1 b=0
xcrc_replica    rwl 0 cap_cmim w=22u l=22u
cwire_replica   rwl 0 1f

* ----------------------------------------------------------------------------
* Column with the far-end cell on wl15, replica column and its sae, output
* ----------------------------------------------------------------------------

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_far pre_n we_en d_q0 sae out outb bl blb
+ vdd vdd 0 column
xrep rwl pre_n read_window rbl_done rbl sae vdd vdd 0 replica_column

xlatch outb out q vdd 0 dout_latch
xload  q_load q vdd 0 sg13g2_inv_1
cload  q 0 10f

* far-end cell starts at 0, so the first write must flip it
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* noopiter skips a direct operating-point solve that always fails
.options klu noopiter
.tran 0.1n 100n

.control
set num_threads=1
save v(clk) v(wl_near) v(wl_far) v(q) v(xcol.xcell15.q)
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
* cell_written leaves out the tau window, for runs at other passive corners
let tau_ok = (tau_ns ge 4.75) & (tau_ns le 5.25)
let cell_written = first_ok & second_ok
let written = cell_written & tau_ok
print tau_ns first_ok second_ok cell_written written
.endc

.end
