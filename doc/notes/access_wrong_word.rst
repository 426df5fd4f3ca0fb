.. ============================================================================
.. access_wrong_word.rst  Access time gave no figure for a wrong word
.. ============================================================================

=====================================
Access time of a word read wrongly
=====================================

1. Failure
==========

With the planted fault that swaps one sense amplifier's outputs into its
output latch, the access testbench at ss, 1.08 V, -40 and 125 C printed no
access time: the measurement stopped with "no falling crossing" on the
swapped bit. A macro that never delivers a bit is the slowest case of all,
but the access_time row then had no figure to judge, so the fault made the
bench fail to run instead of failing the row (CI run of commit ad70f0e,
2026-12-25).

2. Cause
========

measure/access.py required every timed bit to cross in its own direction
within its cycle and treated a missing crossing as an unreadable run, the
same as a missing clock edge.

3. Fix
======

A timed bit that is not valid by the next clock edge is now timed as the whole
window from its clock edge to the next one, a lower bound of its access time,
and counted in late_bits. In the CI run of commit 8e9c5fb (2026-12-25) the
planted fault gave 19.83 ns with late_bits = 3 at ss, 125 C, which fails the
6 ns limit, and the faults check caught it. A missing clock edge or a garbled
file still gives no figure. tests/test_edges.py covers both cases.
