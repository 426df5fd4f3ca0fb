.. ============================================================================
.. sense_amp_offset.rst  Sense offset sigma over budget in the first cut
.. ============================================================================

===================================
Sense offset dominated by the latch
===================================

1. Failure
==========

The first-cut sense amplifier (input pair 1.00/0.26 um, latch NMOS
0.60/0.13 um, latch PMOS 0.50/0.13 um, tail 2.00/0.13 um) gave an offset sigma
of 34.8 mV over 30 mismatch samples at tt, against a budget of 15 mV.

2. Cause
========

The latch NMOS set as much of the offset as the input pair. Runs of 30 samples
with mismatch on one device group alone, at an intermediate sizing (latch NMOS
1.20/0.26 um, latch PMOS 1.00/0.26 um), gave the sigmas below. With 30 samples
each sigma is uncertain by about 13%.

===========================  ==========
Devices with mismatch        Sigma (mV)
===========================  ==========
Input pair M1, M2            14.5
Latch NMOS M3, M4            19.9
Latch PMOS M5, M6            3.6
Reset PMOS M7, M8            1.9
First inverters M10 to M13   2.0
===========================  ==========

The bitlines stay near the supply, so the input pair runs at a large overdrive
and gives little gain before the latch NMOS conduct. Their mismatch is
therefore divided by a small factor.

3. Fix
======

The latch NMOS were raised to 2.00/0.26 um and the latch PMOS to
1.00/0.26 um, and the tail was narrowed to 1.00 um, which slows the tail edge
and lengthens the phase in which the input pair acts alone. The sigma is now
12.8 mV (seeds of the default draw) and 14.1 mV (``--seed 2``), and the
resolution time at a 100 mV input is 0.24 ns at tt and 0.39 ns at ss.

Two other changes were tried and dropped. Reset devices pulling the latch
NMOS sources to the supply gave 19.8 mV against 16.8 mV without them. Doubling
the input pair width gave 15.9 mV against 16.8 mV but raised the common-mode
kick-back on the bitlines from about 128 to 220 mV.
