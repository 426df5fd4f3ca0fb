* Forbit standby current, clock running and stopped

.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim_standby.inc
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
.save v(clk) v(vdd) v(vdda) i(vvdd) i(vvdda)
.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata currents.txt v(vdd) v(vdda) i(vvdd) i(vvdda)
linearize
wrdata cells.txt all
.endc

.end
