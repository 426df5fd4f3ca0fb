.. ============================================================================
.. model_fixed_time.rst  Model against the column at fixed times
.. ============================================================================

===============================================
Model checked against the column at fixed times
===============================================

1. Failure
==========

The model was held to the extracted column on one figure, the bitline
differential at sense enable, within the specification's 15%. Over the model
grid that differential stayed between 0.69 and 0.76 of VDD, so a model that
gave a fixed fraction of VDD would have passed, and so would a cell current
or a bitline capacitance 23% wrong (design review case R18). The model's
access was also 0.42 ns short of the transistor access row, because its chain
testbench drove the word line from a hand copy of the sequencer's front end
without the clock gate's fan-out.

When the model was first compared at fixed times after the word line reached
50%, on a read at ss, 1.08 V, -40 C, it was 15.7% low at 100 ps, 15.1% low at
200 ps and 3.6% high at 400 ps.

2. Cause
========

Two causes were found.

- The word-line edge was the exponential through the driver's 10% and 90%
  points. The driver's edge is closer to a ramp, so that exponential reached
  50% 30 ps early and 95% 26 ps late. The access device conducts only above
  its threshold, about half the supply, where the fitted edge was slow.
- The reading column's differential bends about 60 ps after sense enable,
  when the latch regenerates and kicks back through its input devices. The
  model leaves the sense amplifier out, so at 400 ps, after sense enable, it
  was compared with a curve that the latch had bent.

3. Fix
======

The edges of wl0 and of the replica word line are fitted through their 50%
and 90% points. The comparison at fixed times uses a second extracted column
on the same word line whose sense amplifier stays off. The model's chain and
column testbenches drive CLK through the macro's own control block (the
routed sequencer with its wire capacitance, the drivers, the row decoder and
the wire estimates), which scripts/gen_forbit.py writes once for the macro
and the testbenches.

4. Results
==========

The table below gives the model's error against the column on the same read
at ss, 1.08 V, -40 C, from runs of the model testbench on 2026-12-26 before
and after each step. The second line re-evaluates the model on the first
run's folder with the new fit.

===================================  =======  =======  =======  ============
Step                                 100 ps   200 ps   400 ps   dV at sae
===================================  =======  =======  =======  ============
Fit at 10% and 90%, reading column   15.7%    15.1%    3.6%     9.3%
Fit at 50% and 90%, reading column   7.9%     1.0%     11.4%    5.7%
Fit at 50% and 90%, amplifier off    7.6%     1.0%     1.2%     5.7%
===================================  =======  =======  =======  ============

The model grid of the same day (125 points, five corners) gives at most
7.65%, 3.23% and 6.12% at the three delays, and the model's access lies
within 6.29% of the transistor read through the same control block.
