.. ============================================================================
.. block_bench_solver.rst  Solver options of the block testbenches
.. ============================================================================

=====================================
Solver options of block testbenches
=====================================

1. Cost
=======

The decoder, sequencer_timing, replica and wl_rc testbenches run at the
configuration's reltol of 1e-4 with gear and KLU, 16 runs in every CI run.
The table below gives `rusage all` of copies of their run decks.

=================  ==========  ==========  ==========  ==========
Testbench          Corner      Iterations  Timepoints  Rejected
=================  ==========  ==========  ==========  ==========
decoder            ss, -40 C   10,157      2,862       647
sequencer_timing   ss, 125 C   11,736      3,264       748
replica            ff, -40 C   5,423       2,161       57
wl_rc              ss, -40 C   11,400      3,041       725
=================  ==========  ==========  ==========  ==========

The replica transient is held to its 10 ps print step, which also caps the
largest step. Every operating point of these runs first tries a direct
Newton solve, which fails after 100 iterations, and dynamic gmin stepping
then finds the point.

2. Settings
===========

The decoder now runs at the macro testbenches' tolerances (reltol 1e-3,
vntol 10 uV, abstol 10 pA) with noopiter, which halves its iterations
(5,227 in place of 10,157 at ss). Its row judges only the count of wrong
decodes. The selected word line ends above VDD and the others stay under
5 mV, so the count has over 100 mV of margin at both thresholds at all five
corners. The other three testbenches add noopiter alone. It skips the
failing direct solve and saves about 100 iterations a run (0.9% of
sequencer_timing and wl_rc, 1.9% of replica), and every figure that their
rows judge stays the same to all ten printed digits.

The table below gives each testbench before and after, from
`signoff sim signoff/forbit.toml BENCH --corner CORNER -j 1` on 2026-12-26,
with `--at temp=125` for ss at 125 C. CPU time is user plus system time.
Other simulations shared the 8 cores, and two copies of one deck that
differed by 101 iterations differed by up to 30% in CPU time, so the gain
from noopiter alone is within that noise.

================  ===================  =============  =======  =====  ======================================
Testbench         Corner               Options added  CPU s    CPU s  Judged figures, before and after
                                                      before   after
================  ===================  =============  =======  =====  ======================================
decoder           ss, 1.08 V, -40 C    reltol=1e-3    132.7    53.7   decode_errors 0 and 0
                                       noopiter
                                       vntol=1e-5
                                       abstol=1e-11
decoder           ff, 1.32 V, -40 C    as above       130.4    56.8   decode_errors 0 and 0
decoder           tt, 1.2 V, 27 C      as above       not run  60.3   decode_errors 0 after
decoder           sf, 1.08 V, -40 C    as above       not run  53.1   decode_errors 0 after
decoder           fs, 1.08 V, 125 C    as above       not run  64.8   decode_errors 0 after
sequencer_timing  ss, 1.08 V, 125 C    noopiter       148.2    120.5  all unchanged (next table)
sequencer_timing  ff, 1.32 V, -40 C    noopiter       149.2    134.9  all unchanged (next table)
replica           ff, 1.32 V, -40 C    noopiter       53.5     46.3   dv_sae_mv 421.0187, rwl_lag_ps 6.988,
                  and 125 C, two runs                                 383.4964 and 8.472 at 125 C, unchanged
replica           ss, 1.08 V, 125 C    noopiter       28.9     31.8   dv_sae_mv 312.7882, rwl_lag_ps 12.824,
                                                                      unchanged
wl_rc             ss, 1.08 V, -40 C    noopiter       80.5     80.7   written 1, tau_ns 5.04788, unchanged
================  ===================  =============  =======  =====  ======================================

The sequencer_timing figures are listed below. They are equal before and
after at both corners, and we_on_write, sae_on_read and standby_quiet are 1
in every run. At the other corners of CI (sequencer_timing at ss, -40 C and
ff, 125 C, replica at tt, sf and fs), the run decks of the edited testbenches
were copied with noopiter taken out, and each copy gave the same figures to
ten digits.

==================  ============  ============
Figure (ns)         ss, 125 C     ff, -40 C
==================  ============  ============
t_pre_window_ns     7.033309      8.759264
t_addr_setup_ns     0.80012       0.34235
t_wl_width_ns       9.893516      9.946789
t_pre_gap_ns        1.361189      0.5727886
t_reset_order_ns    1.25441       0.52233
t_window_lead_ns    0.34851       0.13114
t_sae_pre_ns        0.69243       0.26987
t_decoder_ns        0.26932       0.11166
t_wl_en_ns          1.707087      0.7189556
t_reset_wl_ns       0.3181278     0.1324808
==================  ============  ============

At reltol 1e-3 the decoder's least selected word-line peak falls from
1.10566 to 1.10036 V at ss and from 1.34317 to 1.33753 V at ff, and the
greatest peak of another word line moves from 2.07 to 2.52 mV at ss and
from 4.19 to 3.44 mV at ff. The word-line delays, which the testbench
prints but no row judges, move by +17.4 ps (twl_ns) and +15.3 ps (trwl_ns)
at ss, and by +7.0 ps and +3.3 ps at ff.

3. Options not taken
====================

Each option in the table below was added to a copy of the run deck at the
row's corner and run with `ngspice -b` beside the run's own start-up file.
Each change is against the deck as it was.

=================  ==========  =========================  ==========  ==========================================
Testbench          Corner      Options added              Iterations  Change of the judged figures
=================  ==========  =========================  ==========  ==========================================
sequencer_timing   ss, 125 C   reltol=1e-3                5,865       no figures, as wl_en's standby maximum
                                                                      read below 0 V (CLK to wl_en +76 ps)
replica            ff, -40 C   reltol=1e-3                4,776       dv_sae_mv +4.539, rwl_lag_ps -0.177
replica            ff, -40 C   largest step 20 ps         3,641       dv_sae_mv +0.0116, rwl_lag_ps +0.122
replica            ff, -40 C   largest step 50 ps         2,556       dv_sae_mv +0.0858, rwl_lag_ps +0.118
replica            ff, -40 C   trtol=10                   5,357       dv_sae_mv +0.2531, rwl_lag_ps +0.009
wl_rc              ss, -40 C   reltol=1e-3 noopiter       5,436       written 1, tau_ns -0.00921
                               vntol=1e-5 abstol=1e-11
decoder            ss, -40 C   reltol=2e-3 noopiter       4,029       decode_errors 0
                               vntol=1e-5 abstol=1e-11
=================  ==========  =========================  ==========  ==========================================

A sequencer_timing row has as little as 8.3 ps of margin (t_decoder_ns at
ff), the replica rows 79 mV and 17 ps, and the tau window of wl_rc 0.2 ns.
Each option for those three testbenches moves at least one figure by more
than 0.1% of such a margin, so none is taken. At wl_rc the pass stays, but
tau moves by 4.6% of its margin to the window. The decoder stays at
reltol 1e-3 because the march stopped with "timestep too small" at 2e-3
(March timestep at tt, section 1).

A shorter transient keeps every figure exact, because the steps up to a
given time do not depend on the stop time while the print step is the
largest step. Ending the replica transient at 8 ns in place of 20 ns took
2,419 iterations in place of 5,423 at ff and 2,300 in place of 5,227 at
ss, 125 C. Ending sequencer_timing at 100 ns in place of 110 ns took 10,520
in place of 11,736 at ss, 125 C. Every figure stayed the same to ten
digits. These change what the testbenches simulate, not their solver, so
they are not applied.
