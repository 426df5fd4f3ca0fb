.. ============================================================================
.. macro_cpu_time.rst  CPU time of the macro transients
.. ============================================================================

===========================
Macro transient CPU time
===========================

1. Failure
==========

The first access testbench (6 cycles, 170 ns) took 14.7 minutes at tt on one
core for each of its two temperatures, against the 2 minutes that the plan
budgets for a short macro run. The 64-cycle march would have taken over two
hours a corner.

2. Cause
========

The macro has about 3,300 sg13_lv devices, including the sequencer's
standard cells. Each Newton iteration costs about 28 ms, nearly all of it in
the PSP model's evaluation, and the configuration's reltol of 1e-4 doubled
the iterations against the SPICE default.

3. Fix
======

The macro testbenches set reltol back to 1e-3 after the configuration's
options. A 40 ns stretch of the access testbench then took 69 s in place of
167 s, with 2,394 iterations in place of 5,945. The 64-cycle march, which
judges only the words read back, runs at 2e-3: the same stretch took 47 s.
One march then took 1,953 s of CPU time at tt and 2,090 s at ss, with five
other marches sharing the 8 cores (`signoff sim signoff/forbit.toml macro
--corner CORNER -j 1`, 2026-12-25), and read every word back at all five
corners. The runs stay longer than the plan's budgets, so the whole CI run is
longer than its 30-minute aim (see the README's results).
