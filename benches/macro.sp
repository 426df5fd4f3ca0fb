* Forbit checkerboard march, 64 cycles

.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim_macro.inc
.include $ROOT/benches/cells_save.inc
.include $ROOT/benches/cells_ic.inc

* reltol relaxed for this functional run: the 3,300-device macro costs about
* 28 ms an iteration. At 2e-3, a third fewer iterations, the march with the
* routed sequencer stopped with "timestep too small" at tt, so it runs at 1e-3.
.options klu reltol=1e-3
.save v(clk) v(vdd) v(vdda)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata readback.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
linearize
wrdata cells.txt all
.endc

.end
