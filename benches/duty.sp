* Forbit reads with the clock high for 60% of the cycle

.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim_duty.inc
.include $ROOT/benches/cells_save.inc
.include $ROOT/benches/cells_ic.inc

* relaxed to the SPICE default tolerance: the 4,000-device macro costs about 25 ms an
* iteration, and 1e-4 doubles the iterations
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
