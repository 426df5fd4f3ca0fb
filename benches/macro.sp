* Forbit march, checkerboard and solid words, 69 cycles

.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim_macro.inc
.include $ROOT/benches/cells_save.inc
.include $ROOT/benches/cells_ic.inc

* reltol relaxed for this functional run: the 4,000-device macro costs about
* 25 ms an iteration. At 2e-3, a third fewer iterations, the march with the
* routed sequencer stopped with "timestep too small" at tt, so it runs at 1e-3.
* noopiter skips the first Newton solve of the operating point, which always
* stops at a singular matrix on the PSP noise nodes before gmin stepping finds
* the point. The transient is the same, and a run takes about 40 s less.
* vntol and abstol are raised to 10 uV and 10 pA. At the SPICE defaults,
* nodes resting at 0 V, which converge on vntol alone, stopped the access
* bench at ss, -40 C with "timestep too small" while the sense amplifiers
* resolved. The figures agree to four digits.
.options klu reltol=1e-3 noopiter vntol=1e-5 abstol=1e-11
.save v(clk) v(vdd) v(vdda)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* sense path: detector, sense enable and every bitline pair
.save v(xdut.rbl_done) v(xdut.sae)
.save v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3)
+ v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
+ v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11)
+ v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata readback.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata sense.txt v(xdut.rbl_done) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
linearize
wrdata cells.txt all
.endc

.end
