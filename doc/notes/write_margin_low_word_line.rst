.. ============================================================================
.. write_margin_low_word_line.rst  Write-margin run lost to a failed measure
.. ============================================================================

==================================
Write margin lost to a failed meas
==================================

1. Failure
==========

The first write_margin run at tt, 1.32 V, -40 C printed no figure at all,
although the cell with its word line at the supply had flipped at 395 mV.

2. Cause
========

The second cell, with its word line at 0.93 V, does not flip at a 1.32 V
cell supply, so its measure found no crossing. A failed measure voids the
whole run under sign-off, which also discarded wm_mv.

3. Fix
======

Each cell is checked first (1 before the ramp, 0 after it), and its crossing
is measured only if it flipped. Otherwise the testbench prints a message and
no figure for that cell, so wm_mv stands on its own.
