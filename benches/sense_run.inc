* =============================================================================
* sense_run.inc  Solver settings, saves and outputs of a read-back transient
* =============================================================================

* reltol at the SPICE default of 1e-3: the 4,000-device macro costs about
* 25 ms an iteration, and 1e-4 doubles the iterations. At 2e-3, a third fewer,
* the march with the routed sequencer stopped with "timestep too small" at tt.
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
.save v(xdut.xarray.bl0) v(xdut.xarray.blb0) v(xdut.xarray.bl1) v(xdut.xarray.blb1) v(xdut.xarray.bl2) v(xdut.xarray.blb2) v(xdut.xarray.bl3) v(xdut.xarray.blb3)
+ v(xdut.xarray.bl4) v(xdut.xarray.blb4) v(xdut.xarray.bl5) v(xdut.xarray.blb5) v(xdut.xarray.bl6) v(xdut.xarray.blb6) v(xdut.xarray.bl7) v(xdut.xarray.blb7)
+ v(xdut.xarray.bl8) v(xdut.xarray.blb8) v(xdut.xarray.bl9) v(xdut.xarray.blb9) v(xdut.xarray.bl10) v(xdut.xarray.blb10) v(xdut.xarray.bl11) v(xdut.xarray.blb11)
+ v(xdut.xarray.bl12) v(xdut.xarray.blb12) v(xdut.xarray.bl13) v(xdut.xarray.blb13) v(xdut.xarray.bl14) v(xdut.xarray.blb14) v(xdut.xarray.bl15) v(xdut.xarray.blb15)
.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata readback.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata sense.txt v(xdut.rbl_done) v(xdut.sae) v(xdut.xarray.bl0) v(xdut.xarray.blb0) v(xdut.xarray.bl1) v(xdut.xarray.blb1) v(xdut.xarray.bl2) v(xdut.xarray.blb2) v(xdut.xarray.bl3) v(xdut.xarray.blb3) v(xdut.xarray.bl4) v(xdut.xarray.blb4) v(xdut.xarray.bl5) v(xdut.xarray.blb5) v(xdut.xarray.bl6) v(xdut.xarray.blb6) v(xdut.xarray.bl7) v(xdut.xarray.blb7) v(xdut.xarray.bl8) v(xdut.xarray.blb8) v(xdut.xarray.bl9) v(xdut.xarray.blb9) v(xdut.xarray.bl10) v(xdut.xarray.blb10) v(xdut.xarray.bl11) v(xdut.xarray.blb11) v(xdut.xarray.bl12) v(xdut.xarray.blb12) v(xdut.xarray.bl13) v(xdut.xarray.blb13) v(xdut.xarray.bl14) v(xdut.xarray.blb14) v(xdut.xarray.bl15) v(xdut.xarray.blb15)
linearize
wrdata cells.txt all
.endc
