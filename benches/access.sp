* Forbit access time, far and near words, solid words after their complement

.include $ROOT/benches/harness.inc
.include $ROOT/benches/stim_access.inc
.include $ROOT/benches/cells_save.inc
.include $ROOT/benches/cells_ic.inc

.include $ROOT/benches/sense_run.inc

.end
