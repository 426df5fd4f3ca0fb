.. ============================================================================
.. corner_crossings.rst  Block benches at the corner crossings
.. ============================================================================

================
Corner crossings
================

Every block's shortest bench was run once at the crossings of the
specification's ranges that the five sign-off corners leave out. The sense
enable driver beside the replica detector has no bench of its own and is seen
through the sequencer_timing and replica benches. The runs were made by
``python3 scripts/sweeps.py crossings --workers 4``, with build/venv/bin first
on PATH, from commit ae57461 (working tree with uncommitted changes in
benches/sequencer_timing.sp, spice/forbit.spice) on 2026-12-26 10:40 UTC to
commit ae57461 (working tree with uncommitted changes in
benches/model_chain.sp, benches/model_column.sp, benches/model_front.inc,
benches/sequencer_timing.sp, model/bench.py, model/spice.py,
signoff/forbit.toml, spice/forbit.spice) on 2026-12-26 10:49 UTC, and took
2013 s of CPU time in all. Figures are from the schematic, with the column
simulated as extracted by Magic (capacitance only) in the runs of
sense_offset, column_rw, replica, wl_rc, access and duty.

1. Crossings
============

The crossings are listed in the table below. The macro benches set vdda to the
run's supply beside vdd, and the supplies that they saved are shown with their
figures. The two corners that mix passives and transistors are defined in
sweeps/crossings.toml, which adds them to the sign-off configuration outside
signoff/, so CI does not run them.

======================================  ==========  ============================
Crossing                                Corner      Benches
======================================  ==========  ============================
ss, 1.08 V, -40 C                       ss          every block's shortest bench
ff, 1.08 V, 125 C                       ff          every block's shortest bench
MOS ss, res and cap bcs, 1.08 V, -40 C  ss_res_bcs  wl_rc
MOS ff, res and cap wcs, 1.32 V, -40 C  ff_res_wcs  wl_rc
======================================  ==========  ============================

2. Results
==========

Each run is held to the bounds of the rows that its figures feed, at every
crossing, whichever corner the row names, and to its budgets (Forbit
architecture, section 5, Budgets, and section 10.1, Sense timing set by the
replica). The bounds are read from the sign-off configuration. A figure that
misses its budget but meets its limit is recorded as over budget, not failed.
The write margin at 1.08 V is held to the 100 mV budget of the cell with its
word line at 0.93 V (wm_wl093_mv), because the 300 mV budget is given at 1.32
V. The decoder delay is held to the slow row's 0.28 ns alone, because the fast
row's 0.12 ns is the flow's figure at ff, 1.32 V, -40 C, which no crossing is.
hold_snm, write_snm and sense_offset (nominal devices) have no bound, so only
a missing figure fails them. A run that printed no figure is failed, and so is
a run that signoff sim ended with a non-zero exit, unless the exit comes only
from rows that signoff found missed. Such a row fails the run too, except the
fast decoder row, which is named in the result. Section 3 gives the reasons of
every result other than a plain pass.

2.1 hold_snm
------------

The table below gives the figures of the hold_snm bench (hold SNM of the
bitcell, nominal devices) at each crossing, with their bounds.

=======  =====  ======  =================  =================
Figure   Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
=======  =====  ======  =================  =================
vcell_v                 1.08               1.08
snm_mv                  486.3              380
Netlist                 schematic          schematic
Result                  pass               pass
=======  =====  ======  =================  =================

2.2 read_snm
------------

The table below gives the figures of the read_snm bench (read SNM of the
bitcell, nominal devices) at each crossing, with their bounds.

=======  =====  ======  =================  =================
Figure   Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
=======  =====  ======  =================  =================
vcell_v                 1.08               1.08
snm_mv   >= 50  >= 80   262.1              165.6
Netlist                 schematic          schematic
Result                  pass               pass
=======  =====  ======  =================  =================

2.3 write_snm
-------------

The table below gives the figures of the write_snm bench (write noise margin
of the bitcell, nominal devices) at each crossing, with their bounds.

=======  =====  ======  =================  =================
Figure   Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
=======  =====  ======  =================  =================
vcell_v                 1.08               1.08
wnm_mv                  457.3              445.6
Netlist                 schematic          schematic
Result                  pass               pass
=======  =====  ======  =================  =================

2.4 write_margin
----------------

The table below gives the figures of the write_margin bench (write margin, and
with the word line at 0.93 V) at each crossing, with their bounds.

===========  ======  ======  =================  =================
Figure       Limit   Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
===========  ======  ======  =================  =================
vcell_v                      1.08               1.08
wm_mv        >= 200          281.3              411.6
wm_wl093_mv          >= 100  120.3              258.7
Netlist                      schematic          schematic
Result                       pass               pass
===========  ======  ======  =================  =================

2.5 drv
-------

The table below gives the figures of the drv bench (retention voltage of the
bitcell) at each crossing, with their bounds.

=======  ======  ======  =================  =================
Figure   Limit   Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
=======  ======  ======  =================  =================
vcell_v                  1.08               1.08
drv_mv   <= 600  <= 450  120                80
Netlist                  schematic          schematic
Result                   pass               pass
=======  ======  ======  =================  =================

2.6 cell_current
----------------

The table below gives the figures of the cell_current bench (read current of a
bitcell and of a replica cell) at each crossing, with their bounds.

===========  =====  ======  =================  =================
Figure       Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
===========  =====  ======  =================  =================
vcell_v                     1.08               1.08
icell_ua     >= 15          32.78              50.11
ireplica_ua                 32.78              50.13
Netlist                     schematic          schematic
Result                      pass               pass
===========  =====  ======  =================  =================

2.7 sense_offset
----------------

The table below gives the figures of the sense_offset bench (sense amplifier
offset on the extracted column) at each crossing, with their bounds.

==========  =====  ======  =================  =================
Figure      Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
==========  =====  ======  =================  =================
vcell_v                    1.08               1.08
offset_mv                  42.77              48.63
kick_mv                    11.1               9.44
t_sense_ns                 0.7305             0.5251
Netlist                    extracted column   extracted column
Result                     pass               pass
==========  =====  ======  =================  =================

2.8 decoder
-----------

The table below gives the figures of the decoder bench (row decoder and word-
line drivers) at each crossing, with their bounds.

=============  =====  ======  =================  =================
Figure         Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
=============  =====  ======  =================  =================
vcell_v                       1.08               1.08
decode_errors  <= 0           0                  0
twl_ns                        0.3417             0.2305
trwl_ns                       0.3391             0.2277
Netlist                       schematic          schematic
Result                        pass               pass
=============  =====  ======  =================  =================

2.9 sequencer_timing
--------------------

The table below gives the figures of the sequencer_timing bench (routed
sequencer, control drivers, row decoder and the replica column with its
detector and sae driver into 16 column loads) at each crossing, with their
bounds.

================  ===============  ======  =================  =================
Figure            Limit            Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
================  ===============  ======  =================  =================
vcell_v                                    1.08               1.08
t_wl_en_ns                                 1.607              1.146
t_wl_width_ns     >= 9.5, <= 11.9          9.895              9.925
t_pre_gap_ns      >= 0.3                   1.153              0.978
t_pre_window_ns   >= 3                     7.343              7.948
t_addr_setup_ns   >= 0.2                   0.6871             0.5732
t_decoder_ns      <= 0.28                  0.27               0.1724
t_reset_wl_ns                              0.3179             0.2008
t_reset_order_ns  >= 0.2                   1.057              0.8972
t_window_lead_ns  >= 0                     0.3703             0.2004
t_sae_pre_ns      >= 0.1                   0.5295             0.5082
we_on_write       >= 1                     1                  1
sae_on_read       >= 1                     1                  1
standby_quiet     >= 1                     1                  1
Netlist                                    schematic          schematic
Result                                     pass               pass
================  ===============  ======  =================  =================

2.10 column_rw
--------------

The table below gives the figures of the column_rw bench (one column written
and read back) at each crossing, with their bounds.

==============  =====  ======  =================  =================
Figure          Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
==============  =====  ======  =================  =================
vcell_v                        1.08               1.08
column_errors   <= 0           0                  0
t_write_ns                     0.3295             0.2774
t_precharge_ns                 0.2912             0.1821
dv_mv                  >= 170  1075               1075
Netlist                        extracted column   extracted column
Result                         pass               pass
==============  =====  ======  =================  =================

2.11 replica
------------

The table below gives the figures of the replica bench (replica column,
detector and sae driver against a real column) at each crossing, with their
bounds.

=======================  ==============  =======  =================  =================
Figure                   Limit           Budget   ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
=======================  ==============  =======  =================  =================
vcell_v                                           1.08               1.08
t_done_ns                                         0.1704             0.0873
t_sae_after_detector_ns                  <= 0.15  0.1284             0.08956
rwl_lag_ps               >= -30, <= 30            8.035              10.02
dv_done_mv                                        138.6              126.9
dv_sae_mv                >= 170, <= 500           328                323.7
rbl_swing_mv                                      982.7              883.9
Netlist                                           extracted column   extracted column
Result                                            pass               pass
=======================  ==============  =======  =================  =================

2.12 wl_rc
----------

The table below gives the figures of the wl_rc bench (far-end write through
the added word-line RC) at each crossing, with their bounds.

============  =====  ======  =================  =================  ======================================  ======================================
Figure        Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C  MOS ss, res and cap bcs, 1.08 V, -40 C  MOS ff, res and cap wcs, 1.32 V, -40 C
============  =====  ======  =================  =================  ======================================  ======================================
tau_ns                       5.048              2.111              3.069                                   4.387
first_ok                     1                  1                  1                                       1
second_ok                    1                  1                  1                                       1
cell_written                 1                  1                  1                                       1
written       >= 1           1                  0                  0                                       0
Netlist                      extracted column   extracted column   extracted column                        extracted column
Result                       pass               FAIL               FAIL                                    FAIL
============  =====  ======  =================  =================  ======================================  ======================================

2.13 access
-----------

The table below gives the figures of the access bench (macro access sequence)
at each crossing, with their bounds.

=======================  ==============  ======  =================  =================
Figure                   Limit           Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
=======================  ==============  ======  =================  =================
vdd_saved_v                                      1.08               1.08
vdda_saved_v                                     1.08               1.08
read_errors              <= 0                    0                  0
late_bits                                        0                  0
tacc_ns                  <= 6            <= 3.2  3.077              2.152
t_sae_after_detector_ns  <= 0.15                 0.1286             0.0886
dv_at_sae_mv             >= 170, <= 500          323.3              312.5
dv_at_sae_max_mv         <= 500                  348.7              333.7
Netlist                                          extracted column   extracted column
Result                                           pass               pass
=======================  ==============  ======  =================  =================

2.14 duty
---------

The table below gives the figures of the duty bench (macro reads with CLK high
for 12 ns) at each crossing, with their bounds.

============  =====  ======  =================  =================
Figure        Limit  Budget  ss, 1.08 V, -40 C  ff, 1.08 V, 125 C
============  =====  ======  =================  =================
vdd_saved_v                  1.08               1.08
vdda_saved_v                 1.08               1.08
read_errors   <= 0           0                  0
cell_errors   <= 0           0                  0
Netlist                      extracted column   extracted column
Result                       pass               pass
============  =====  ======  =================  =================

3. Failures and notes
=====================

The runs below passed with a note.

=================================  ==========================================================================================================================
Run                                Result
=================================  ==========================================================================================================================
``sequencer_timing_slow_cold``     pass; signoff also missed decoder_delay_fast (t_decoder_ns <= 0.12, the flow's figure at ff, 1.32 V, -40 C), not held here
``sequencer_timing_fast_hot_low``  pass; signoff also missed decoder_delay_fast (t_decoder_ns <= 0.12, the flow's figure at ff, 1.32 V, -40 C), not held here
=================================  ==========================================================================================================================

The runs below failed. Their folders are under build/sweeps/crossings/.

======================  =============================================================================
Run                     Result
======================  =============================================================================
``wl_rc_fast_hot_low``  FAIL: missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25
``wl_rc_ss_res_bcs``    FAIL: missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25
``wl_rc_ff_res_wcs``    FAIL: missed written >= 1, both writes read back, tau_ns outside 4.75 to 5.25
======================  =============================================================================

wl_rc prints written = 1 only when tau_ns also lies within 4.75 to 5.25 ns,
the window of the word-line RC sized for ss, -40 C and wcs. Where cell_written
is 1, both polarities of the far-end cell were written and read back, and only
the window was missed. The window belongs to the row far_end_write at its own
corner, where the RC is 5 ns.

Every failed run is such a case, so the far-end write holds at every crossing.

4. Commands
===========

Each run was made by the command below, from the project's root.

=================================  ======  ========================================================================================================================================================================
Run                                CPU, s  Command
=================================  ======  ========================================================================================================================================================================
``hold_snm_slow_cold``             1       ``signoff sim signoff/forbit.toml hold_snm --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/hold_snm_slow_cold``
``hold_snm_fast_hot_low``          2       ``signoff sim signoff/forbit.toml hold_snm --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/hold_snm_fast_hot_low``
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
``sense_offset_slow_cold``         14      ``signoff sim signoff/forbit.toml sense_offset --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/sense_offset_slow_cold``
``sense_offset_fast_hot_low``      14      ``signoff sim signoff/forbit.toml sense_offset --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/sense_offset_fast_hot_low``
``decoder_slow_cold``              98      ``signoff sim signoff/forbit.toml decoder --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/decoder_slow_cold``
``decoder_fast_hot_low``           94      ``signoff sim signoff/forbit.toml decoder --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/decoder_fast_hot_low``
``sequencer_timing_slow_cold``     123     ``signoff sim signoff/forbit.toml sequencer_timing --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/sequencer_timing_slow_cold``
``sequencer_timing_fast_hot_low``  105     ``signoff sim signoff/forbit.toml sequencer_timing --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/sequencer_timing_fast_hot_low``
``column_rw_slow_cold``            10      ``signoff sim signoff/forbit.toml column_rw --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/column_rw_slow_cold``
``column_rw_fast_hot_low``         10      ``signoff sim signoff/forbit.toml column_rw --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/column_rw_fast_hot_low``
``replica_slow_cold``              23      ``signoff sim signoff/forbit.toml replica --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/replica_slow_cold``
``replica_fast_hot_low``           22      ``signoff sim signoff/forbit.toml replica --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/replica_fast_hot_low``
``wl_rc_slow_cold``                79      ``signoff sim signoff/forbit.toml wl_rc --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_slow_cold``
``wl_rc_fast_hot_low``             68      ``signoff sim signoff/forbit.toml wl_rc --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_fast_hot_low``
``wl_rc_ss_res_bcs``               72      ``signoff sim sweeps/crossings.toml wl_rc --corner ss_res_bcs --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_ss_res_bcs``
``wl_rc_ff_res_wcs``               79      ``signoff sim sweeps/crossings.toml wl_rc --corner ff_res_wcs --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/crossings/wl_rc_ff_res_wcs``
``access_slow_cold``               298     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/access_slow_cold``
``access_fast_hot_low``            281     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/access_fast_hot_low``
``duty_slow_cold``                 315     ``signoff sim signoff/forbit.toml duty --corner ss --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/duty_slow_cold``
``duty_fast_hot_low``              288     ``signoff sim signoff/forbit.toml duty --corner ff --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/crossings/duty_fast_hot_low``
=================================  ======  ========================================================================================================================================================================
