.. ============================================================================
.. drv_curve_overlap.rst  Retention measure failing at very low supply
.. ============================================================================

=====================================
Retention curves that do not overlap
=====================================

1. Failure
==========

The first run of the drv testbench printed no figure. The measurement stopped
with "transfer curves do not overlap" on a step near the bottom of the supply
sweep.

2. Cause
========

At an array supply of a few tens of millivolts, leakage from the bitlines,
which stay at vdd, lifts both storage nodes above the array supply (25 mV at
a 20 mV supply, tt, 125 C). The sweeps ran only from 0 to the array supply, so
the two transfer curves never met inside the swept range.

3. Fix
======

Each sweep now runs 50 mV past the array supply. The measurement checks every
curve pair but computes margins only down to the first step that holds no
state, since the retention voltage is taken there.
