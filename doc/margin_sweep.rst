.. ============================================================================
.. margin_sweep.rst  Bitcell and sense margins over 40 seeds
.. ============================================================================

============
Margin sweep
============

The bitcell, sense amplifier and read-current benches were run over 40 fixed
mismatch seeds (signoff's samples 1 to 40, seeds 1 to 40) at the worst corner
of each quantity. The runs were made by ``python3 scripts/sweeps.py margin
--workers 4``, with build/venv/bin first on PATH, from commit ae57461 (working
tree with uncommitted changes in benches/model_chain.sp,
benches/model_column.sp, benches/model_front.inc, benches/sequencer_timing.sp,
model/bench.py, model/read_path.py, model/spice.py, signoff/forbit.toml,
spice/forbit.spice) on 2026-12-26 10:51 UTC to commit ae57461 (working tree
with uncommitted changes in benches/model_chain.sp, benches/model_column.sp,
benches/model_front.inc, benches/model_noise.sp, benches/model_offset.sp,
benches/sequencer_timing.sp, model/bench.py, model/noise.py,
model/read_path.py, model/spice.py, signoff/forbit.toml, spice/forbit.spice)
on 2026-12-26 11:09 UTC, and took 2969 s of CPU time in all. Figures are from
the schematic, with the column simulated as extracted by Magic (capacitance
only) in the runs of sense_offset.

1. Worst corners
================

Each quantity was first run with nominal devices at the five sign-off corners,
under the supply and temperature of its row (read SNM at 1.08 V and 125 C,
write margin at 1.32 V and -40 C, retention voltage at 125 C with the corner's
supply, the others at the corner's own supply and temperature). The corner
with the least margin (the greatest retention voltage) was then swept. The
sense offset row bounds the sigma of the samples, which a nominal run cannot
rank, so the offset was swept at all five. The nominal figures are given in
the table below.

=================  =====  =====  =====  =====  =====  ========
Quantity           tt     ss     ff     sf     fs     Swept
=================  =====  =====  =====  =====  =====  ========
Read SNM           193.3  222.8  165.6  218.9  168.7  ff
Hold SNM           476.2  486.3  505.7  469.3  387.2  fs
Write margin       446.3  407    483.2  399.7  491.3  sf
Sense offset       46.68  42.77  50.59  45.12  58.01  all five
Retention voltage  79.81  79.05  89.13  109.6  109.9  fs
Cell read current  60.03  32.78  100.3  37.56  45.05  ss
=================  =====  =====  =====  =====  =====  ========

2. Results
==========

The table below gives the statistics of the 40 seeds. The judged statistic is
the one that the quantity's row uses (sense_offset_sigma, read_snm,
retention_voltage), or every sample where the row has none, and is held to the
row's limit and to its budget (Forbit architecture, section 5, Budgets). Cell
read current is also held to the budget of 12% for sigma over mean. Hold SNM
has no bound.

=================  =================  =====  =====  =====  =====  =========  =========  ==============  =====  ======  ======  ======================
Quantity           Corner             Mean   Sigma  Min    Max    Mean - 3s  Mean + 3s  Judged          Value  Limit   Budget  Result
=================  =================  =====  =====  =====  =====  =========  =========  ==============  =====  ======  ======  ======================
Read SNM           ff, 1.08 V, 125 C  154.7  9.99   123.3  170.2  124.8      184.7      mean - 3 sigma  124.8  >= 50   >= 80   pass
Hold SNM           fs, 1.08 V, 125 C  378.7  7.99   361.7  392.9  354.7      402.7      mean - 3 sigma  354.7  none    none    no bound
Write margin       sf, 1.32 V, -40 C  401    18.4   361.3  441.6  345.8      456.2      every sample    361.3  >= 200  >= 300  pass
Sense offset       tt, 1.2 V, 27 C    46.66  9.63   30.66  72.85  17.76      75.56      sigma           9.633  <= 15   <= 15   pass
Sense offset       ss, 1.08 V, -40 C  42.34  8.38   24.41  62.7   17.21      67.47      sigma           8.376  <= 15   <= 15   pass
Sense offset       ff, 1.32 V, -40 C  49.52  9.75   32.62  74.8   20.28      78.76      sigma           9.748  <= 15   <= 15   pass
Sense offset       sf, 1.08 V, -40 C  42.45  8.84   22.85  61.52  15.94      68.96      sigma           8.837  <= 15   <= 15   pass
Sense offset       fs, 1.08 V, 125 C  46.01  14.7   16.6   83.01  1.81       90.2       sigma           14.73  <= 15   <= 15   pass
Retention voltage  fs, 1.08 V, 125 C  133.6  16.5   101.8  169.8  84.08      183.1      mean + 3 sigma  183.1  <= 600  <= 450  pass
Cell read current  ss, 1.08 V, -40 C  32.58  2.3    27.29  36.47  25.68      39.49      every sample    27.29  >= 15   >= 15   pass (sigma/mean 7.1%)
=================  =================  =====  =====  =====  =====  =========  =========  ==============  =====  ======  ======  ======================

3. Failing samples
==================

No sample missed its row's limit, and every sample printed its figure.

The sense offset row bounds the sigma of the samples, so no offset sample is
judged alone.

4. Commands
===========

Each sweep was made by the command below, from the project's root.

===========================  ======  ===========================================================================================================================================================
Run                          CPU, s  Command
===========================  ======  ===========================================================================================================================================================
``read_snm_tt_nominal``      2       ``signoff sim signoff/forbit.toml read_snm --corner tt --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/read_snm_tt_nominal``
``read_snm_ss_nominal``      1       ``signoff sim signoff/forbit.toml read_snm --corner ss --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/read_snm_ss_nominal``
``read_snm_ff_nominal``      1       ``signoff sim signoff/forbit.toml read_snm --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/read_snm_ff_nominal``
``read_snm_sf_nominal``      1       ``signoff sim signoff/forbit.toml read_snm --corner sf --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/read_snm_sf_nominal``
``read_snm_fs_nominal``      2       ``signoff sim signoff/forbit.toml read_snm --corner fs --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/read_snm_fs_nominal``
``hold_snm_tt_nominal``      1       ``signoff sim signoff/forbit.toml hold_snm --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/margin/hold_snm_tt_nominal``
``hold_snm_ss_nominal``      2       ``signoff sim signoff/forbit.toml hold_snm --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/hold_snm_ss_nominal``
``hold_snm_ff_nominal``      2       ``signoff sim signoff/forbit.toml hold_snm --corner ff --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/hold_snm_ff_nominal``
``hold_snm_sf_nominal``      1       ``signoff sim signoff/forbit.toml hold_snm --corner sf --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/hold_snm_sf_nominal``
``hold_snm_fs_nominal``      1       ``signoff sim signoff/forbit.toml hold_snm --corner fs --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/hold_snm_fs_nominal``
``write_margin_tt_nominal``  1       ``signoff sim signoff/forbit.toml write_margin --corner tt --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/write_margin_tt_nominal``
``write_margin_ss_nominal``  1       ``signoff sim signoff/forbit.toml write_margin --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/write_margin_ss_nominal``
``write_margin_ff_nominal``  2       ``signoff sim signoff/forbit.toml write_margin --corner ff --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/write_margin_ff_nominal``
``write_margin_sf_nominal``  1       ``signoff sim signoff/forbit.toml write_margin --corner sf --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/write_margin_sf_nominal``
``write_margin_fs_nominal``  2       ``signoff sim signoff/forbit.toml write_margin --corner fs --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/write_margin_fs_nominal``
``sense_offset_tt_nominal``  15      ``signoff sim signoff/forbit.toml sense_offset --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/margin/sense_offset_tt_nominal``
``sense_offset_ss_nominal``  15      ``signoff sim signoff/forbit.toml sense_offset --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/sense_offset_ss_nominal``
``sense_offset_ff_nominal``  15      ``signoff sim signoff/forbit.toml sense_offset --corner ff --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/sense_offset_ff_nominal``
``sense_offset_sf_nominal``  13      ``signoff sim signoff/forbit.toml sense_offset --corner sf --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/sense_offset_sf_nominal``
``sense_offset_fs_nominal``  17      ``signoff sim signoff/forbit.toml sense_offset --corner fs --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/sense_offset_fs_nominal``
``drv_tt_nominal``           7       ``signoff sim signoff/forbit.toml drv --corner tt --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/drv_tt_nominal``
``drv_ss_nominal``           5       ``signoff sim signoff/forbit.toml drv --corner ss --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/drv_ss_nominal``
``drv_ff_nominal``           7       ``signoff sim signoff/forbit.toml drv --corner ff --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/drv_ff_nominal``
``drv_sf_nominal``           6       ``signoff sim signoff/forbit.toml drv --corner sf --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/drv_sf_nominal``
``drv_fs_nominal``           6       ``signoff sim signoff/forbit.toml drv --corner fs --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/drv_fs_nominal``
``cell_current_tt_nominal``  1       ``signoff sim signoff/forbit.toml cell_current --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/margin/cell_current_tt_nominal``
``cell_current_ss_nominal``  1       ``signoff sim signoff/forbit.toml cell_current --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/cell_current_ss_nominal``
``cell_current_ff_nominal``  2       ``signoff sim signoff/forbit.toml cell_current --corner ff --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/cell_current_ff_nominal``
``cell_current_sf_nominal``  1       ``signoff sim signoff/forbit.toml cell_current --corner sf --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/margin/cell_current_sf_nominal``
``cell_current_fs_nominal``  1       ``signoff sim signoff/forbit.toml cell_current --corner fs --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/margin/cell_current_fs_nominal``
``read_snm_ff_seeds``        21      ``signoff sim signoff/forbit.toml read_snm --corner ff --at vdd=1.08 --at temp=125 --samples 40 -j 1 --out build/sweeps/margin/read_snm_ff_seeds``
``hold_snm_fs_seeds``        20      ``signoff sim signoff/forbit.toml hold_snm --corner fs --at vdd=1.08 --at temp=125 --samples 40 -j 1 --out build/sweeps/margin/hold_snm_fs_seeds``
``write_margin_sf_seeds``    19      ``signoff sim signoff/forbit.toml write_margin --corner sf --at vdd=1.32 --at temp=-40 --samples 40 -j 1 --out build/sweeps/margin/write_margin_sf_seeds``
``sense_offset_tt_seeds``    525     ``signoff sim signoff/forbit.toml sense_offset --corner tt --at vdd=1.2 --at temp=27 --samples 40 -j 1 --out build/sweeps/margin/sense_offset_tt_seeds``
``sense_offset_ss_seeds``    541     ``signoff sim signoff/forbit.toml sense_offset --corner ss --at vdd=1.08 --at temp=-40 --samples 40 -j 1 --out build/sweeps/margin/sense_offset_ss_seeds``
``sense_offset_ff_seeds``    491     ``signoff sim signoff/forbit.toml sense_offset --corner ff --at vdd=1.32 --at temp=-40 --samples 40 -j 1 --out build/sweeps/margin/sense_offset_ff_seeds``
``sense_offset_sf_seeds``    507     ``signoff sim signoff/forbit.toml sense_offset --corner sf --at vdd=1.08 --at temp=-40 --samples 40 -j 1 --out build/sweeps/margin/sense_offset_sf_seeds``
``sense_offset_fs_seeds``    524     ``signoff sim signoff/forbit.toml sense_offset --corner fs --at vdd=1.08 --at temp=125 --samples 40 -j 1 --out build/sweeps/margin/sense_offset_fs_seeds``
``drv_fs_seeds``             173     ``signoff sim signoff/forbit.toml drv --corner fs --at vdd=1.08 --at temp=125 --samples 40 -j 1 --out build/sweeps/margin/drv_fs_seeds``
``cell_current_ss_seeds``    11      ``signoff sim signoff/forbit.toml cell_current --corner ss --at vdd=1.08 --at temp=-40 --samples 40 -j 1 --out build/sweeps/margin/cell_current_ss_seeds``
===========================  ======  ===========================================================================================================================================================
