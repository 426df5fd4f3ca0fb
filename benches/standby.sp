* Forbit standby current, clock running and stopped

.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim_standby.inc
.include $ROOT/benches/cells_save.inc

.options klu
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
