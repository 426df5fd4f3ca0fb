* Forbit march, checkerboard and solid words, 69 cycles

.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim_macro.inc
.include $ROOT/benches/cells_save.inc
.include $ROOT/benches/cells_ic.inc
.include $ROOT/benches/sense_run.inc

.end
