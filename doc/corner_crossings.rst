.. ============================================================================
.. corner_crossings.rst  Block benches at the corner crossings
.. ============================================================================

================
Corner crossings
================

Every block's shortest bench was run once at the crossings of the
specification's ranges that the five sign-off corners leave out. The runs were
made by ``make crossings`` from commit 762405a on 2026-12-25 20:13 UTC to
commit 17607b0 on 2026-12-25 20:22 UTC, with build/venv/bin first on PATH, and
took 1347 s of CPU time in all. Figures are from the schematic, with the
column simulated as extracted by Magic (capacitance only) where the table says
so.

1. Crossings
============

The crossings are listed in the table below. The macro benches set vdda to the
run's supply beside vdd, and the supplies that they saved are shown with their
figures. The two corners that mix passives and transistors are defined in
sweeps/crossings.toml, which adds them to the sign-off configuration outside
signoff/, so CI does not run them.

=======================================  ==================================================
Crossing                                 Benches
=======================================  ==================================================
ss, 1.08 V, -40 C                        every block's shortest bench (the ss corner)
ff, 1.08 V, 125 C                        every block's shortest bench
MOS ss, res and cap bcs, 1.08 V, -40 C   wl_rc
MOS ff, res and cap wcs, 1.32 V, -40 C   wl_rc
=======================================  ==================================================

2. Results
==========

Each run is judged against the limit of the row that its figure feeds and
against its budget (Forbit architecture, section 5, Budgets). A figure that
misses its budget but meets its limit is recorded as over budget, not failed.
The write margin at 1.08 V is held to the 100 mV budget of the cell with its
word line at 0.93 V (wm_wl093_mv), because the 300 mV budget is given at 1.32
V. hold_snm, write_snm and sense_offset (nominal devices) have no bound, so
only a missing figure fails them. A run that printed no figure is failed, and
so is a run that signoff sim ended with a non-zero exit.

================  ======================================  ================  =======================================================================================================================================================================  =================================================================================================  =================================
Bench             Crossing                                Netlist           Figures                                                                                                                                                                  Result                                                                                             Run
================  ======================================  ================  =======================================================================================================================================================================  =================================================================================================  =================================
hold_snm          ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, snm_mv 486.3                                                                                                                                               pass                                                                                               ``hold_snm_slow_cold``
hold_snm          ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, snm_mv 380                                                                                                                                                 pass                                                                                               ``hold_snm_fast_hot_low``
read_snm          ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, snm_mv 262.1                                                                                                                                               pass                                                                                               ``read_snm_slow_cold``
read_snm          ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, snm_mv 165.6                                                                                                                                               pass                                                                                               ``read_snm_fast_hot_low``
write_snm         ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, wnm_mv 457.3                                                                                                                                               pass                                                                                               ``write_snm_slow_cold``
write_snm         ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, wnm_mv 445.6                                                                                                                                               pass                                                                                               ``write_snm_fast_hot_low``
write_margin      ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, wm_mv 281.3, wm_wl093_mv 120.3                                                                                                                             pass                                                                                               ``write_margin_slow_cold``
write_margin      ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, wm_mv 411.6, wm_wl093_mv 258.7                                                                                                                             pass                                                                                               ``write_margin_fast_hot_low``
drv               ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, drv_mv 120                                                                                                                                                 pass                                                                                               ``drv_slow_cold``
drv               ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, drv_mv 80                                                                                                                                                  pass                                                                                               ``drv_fast_hot_low``
cell_current      ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, icell_ua 32.78, ireplica_ua 32.78                                                                                                                          pass                                                                                               ``cell_current_slow_cold``
cell_current      ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, icell_ua 50.11, ireplica_ua 50.13                                                                                                                          pass                                                                                               ``cell_current_fast_hot_low``
sense_offset      ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, offset_mv -0.04883, kick_mv 21.18, t_sense_ns 0.5717                                                                                                       pass                                                                                               ``sense_offset_slow_cold``
sense_offset      ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, offset_mv -0.1465, kick_mv 21.23, t_sense_ns 0.3614                                                                                                        pass                                                                                               ``sense_offset_fast_hot_low``
decoder           ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, decode_errors 0, twl_ns 0.3395, trwl_ns 0.2277                                                                                                             pass                                                                                               ``decoder_slow_cold``
decoder           ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, decode_errors 0, twl_ns 0.228, trwl_ns 0.1504                                                                                                              pass                                                                                               ``decoder_fast_hot_low``
sequencer_timing  ss, 1.08 V, -40 C                       schematic         vcell_v 1.08, t_wl_en_ns 1.288, t_wl_width_ns 9.892, t_pre_gap_ns 1.145, t_pre_window_ns 7.675, t_addr_setup_ns 0.5153, we_on_write 1, sae_on_read 1, standby_quiet 1    pass                                                                                               ``sequencer_timing_slow_cold``
sequencer_timing  ff, 1.08 V, 125 C                       schematic         vcell_v 1.08, t_wl_en_ns 0.9547, t_wl_width_ns 9.918, t_pre_gap_ns 0.9734, t_pre_window_ns 8.152, t_addr_setup_ns 0.4631, we_on_write 1, sae_on_read 1, standby_quiet 1  pass                                                                                               ``sequencer_timing_fast_hot_low``
column_rw         ss, 1.08 V, -40 C                       extracted column  vcell_v 1.08, column_errors 0, t_write_ns 0.3295, t_precharge_ns 0.2912, dv_mv 1075                                                                                      pass                                                                                               ``column_rw_slow_cold``
column_rw         ff, 1.08 V, 125 C                       extracted column  vcell_v 1.08, column_errors 0, t_write_ns 0.2774, t_precharge_ns 0.1821, dv_mv 1075                                                                                      pass                                                                                               ``column_rw_fast_hot_low``
replica           ss, 1.08 V, -40 C                       extracted column  vcell_v 1.08, t_done_ns 0.1988, dv_done_mv 289.9, rbl_swing_mv 926.3                                                                                                     pass                                                                                               ``replica_slow_cold``
replica           ff, 1.08 V, 125 C                       extracted column  vcell_v 1.08, t_done_ns 0.1167, dv_done_mv 267.3, rbl_swing_mv 821.9                                                                                                     pass                                                                                               ``replica_fast_hot_low``
wl_rc             ss, 1.08 V, -40 C                       extracted column  tau_ns 5.048, first_ok 1, second_ok 1, cell_written 1, written 1                                                                                                         pass                                                                                               ``wl_rc_slow_cold``
wl_rc             ff, 1.08 V, 125 C                       extracted column  tau_ns 2.111, first_ok 1, second_ok 1, cell_written 1, written 0                                                                                                         FAIL: signoff sim exit 1, missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25  ``wl_rc_fast_hot_low``
wl_rc             MOS ss, res and cap bcs, 1.08 V, -40 C  extracted column  tau_ns 3.069, first_ok 1, second_ok 1, cell_written 1, written 0                                                                                                         FAIL: signoff sim exit 1, missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25  ``wl_rc_ss_res_bcs``
wl_rc             MOS ff, res and cap wcs, 1.32 V, -40 C  extracted column  tau_ns 4.386, first_ok 1, second_ok 1, cell_written 1, written 0                                                                                                         FAIL: signoff sim exit 1, missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25  ``wl_rc_ff_res_wcs``
access            ss, 1.08 V, -40 C                       extracted column  vdd_saved_v 1.08, vdda_saved_v 1.08, read_errors 0, late_bits 0, tacc_ns 3.143                                                                                           pass                                                                                               ``access_slow_cold``
access            ff, 1.08 V, 125 C                       extracted column  vdd_saved_v 1.08, vdda_saved_v 1.08, read_errors 0, late_bits 0, tacc_ns 2.14                                                                                            pass                                                                                               ``access_fast_hot_low``
duty              ss, 1.08 V, -40 C                       extracted column  vdd_saved_v 1.08, vdda_saved_v 1.08, read_errors 0, cell_errors 0                                                                                                        pass                                                                                               ``duty_slow_cold``
duty              ff, 1.08 V, 125 C                       extracted column  vdd_saved_v 1.08, vdda_saved_v 1.08, read_errors 0, cell_errors 0                                                                                                        pass                                                                                               ``duty_fast_hot_low``
================  ======================================  ================  =======================================================================================================================================================================  =================================================================================================  =================================

3. Failures
===========

The runs below failed. Their folders are under build/sweeps/crossings/.

======================  =================================================================================================
Run                     Result
======================  =================================================================================================
``wl_rc_fast_hot_low``  FAIL: signoff sim exit 1, missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25
``wl_rc_ss_res_bcs``    FAIL: signoff sim exit 1, missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25
``wl_rc_ff_res_wcs``    FAIL: signoff sim exit 1, missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25
======================  =================================================================================================

wl_rc prints written = 1 only when tau_ns also lies within 4.75 to 5.25 ns,
the window of the word-line RC sized for ss, -40 C and wcs. Where cell_written
is 1, both polarities of the far-end cell were written and read back, and only
the window was missed.

Every failed run is such a case, so the far-end write holds at every crossing
and no circuit was changed. The window belongs to the row far_end_write at its
own corner, where the RC is 5 ns.

4. Commands
===========

Each run was made by the command below, from the project's root.

=================================  ======  ========================================================================================================================================================================
Run                                CPU, s  Command
=================================  ======  ========================================================================================================================================================================
``hold_snm_slow_cold``             1       ``signoff sim signoff/forbit.toml hold_snm --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/hold_snm_slow_cold``
``hold_snm_fast_hot_low``          1       ``signoff sim signoff/forbit.toml hold_snm --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/hold_snm_fast_hot_low``
``read_snm_slow_cold``             1       ``signoff sim signoff/forbit.toml read_snm --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/read_snm_slow_cold``
``read_snm_fast_hot_low``          1       ``signoff sim signoff/forbit.toml read_snm --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/read_snm_fast_hot_low``
``write_snm_slow_cold``            1       ``signoff sim signoff/forbit.toml write_snm --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/write_snm_slow_cold``
``write_snm_fast_hot_low``         1       ``signoff sim signoff/forbit.toml write_snm --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/write_snm_fast_hot_low``
``write_margin_slow_cold``         1       ``signoff sim signoff/forbit.toml write_margin --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/write_margin_slow_cold``
``write_margin_fast_hot_low``      1       ``signoff sim signoff/forbit.toml write_margin --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/write_margin_fast_hot_low``
``drv_slow_cold``                  5       ``signoff sim signoff/forbit.toml drv --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/drv_slow_cold``
``drv_fast_hot_low``               5       ``signoff sim signoff/forbit.toml drv --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/drv_fast_hot_low``
``cell_current_slow_cold``         1       ``signoff sim signoff/forbit.toml cell_current --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/cell_current_slow_cold``
``cell_current_fast_hot_low``      1       ``signoff sim signoff/forbit.toml cell_current --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/cell_current_fast_hot_low``
``sense_offset_slow_cold``         4       ``signoff sim signoff/forbit.toml sense_offset --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/sense_offset_slow_cold``
``sense_offset_fast_hot_low``      4       ``signoff sim signoff/forbit.toml sense_offset --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/sense_offset_fast_hot_low``
``decoder_slow_cold``              97      ``signoff sim signoff/forbit.toml decoder --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/decoder_slow_cold``
``decoder_fast_hot_low``           90      ``signoff sim signoff/forbit.toml decoder --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/decoder_fast_hot_low``
``sequencer_timing_slow_cold``     96      ``signoff sim signoff/forbit.toml sequencer_timing --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/sequencer_timing_slow_cold``
``sequencer_timing_fast_hot_low``  87      ``signoff sim signoff/forbit.toml sequencer_timing --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/sequencer_timing_fast_hot_low``
``column_rw_slow_cold``            10      ``signoff sim signoff/forbit.toml column_rw --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/column_rw_slow_cold``
``column_rw_fast_hot_low``         10      ``signoff sim signoff/forbit.toml column_rw --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/column_rw_fast_hot_low``
``replica_slow_cold``              7       ``signoff sim signoff/forbit.toml replica --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/replica_slow_cold``
``replica_fast_hot_low``           7       ``signoff sim signoff/forbit.toml replica --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/replica_fast_hot_low``
``wl_rc_slow_cold``                56      ``signoff sim signoff/forbit.toml wl_rc --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_slow_cold``
``wl_rc_fast_hot_low``             53      ``signoff sim signoff/forbit.toml wl_rc --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_fast_hot_low``
``wl_rc_ss_res_bcs``               53      ``signoff sim sweeps/crossings.toml wl_rc --corner ss_res_bcs --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_ss_res_bcs``
``wl_rc_ff_res_wcs``               59      ``signoff sim sweeps/crossings.toml wl_rc --corner ff_res_wcs --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_ff_res_wcs``
``access_slow_cold``               180     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/access_slow_cold``
``access_fast_hot_low``            168     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/access_fast_hot_low``
``duty_slow_cold``                 182     ``signoff sim signoff/forbit.toml duty --corner ss --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/duty_slow_cold``
``duty_fast_hot_low``              163     ``signoff sim signoff/forbit.toml duty --corner ff --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/duty_fast_hot_low``
=================================  ======  ========================================================================================================================================================================
