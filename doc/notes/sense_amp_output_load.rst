.. ============================================================================
.. sense_amp_output_load.rst  Sense offset that followed the last read
.. ============================================================================

=================================
Sense offset toward the last read
=================================

1. Failure
==========

The first sense_offset run at tt, without mismatch, found the decision flipping
at bl - blb = -66 mV instead of near 0 V. With the output latch's inputs moved
to the bottom NMOS of each NAND2, the offset fell to -6.5 mV with the latch
storing 0 and +6.5 mV with it storing 1.

2. Cause
========

out and outb drove the NAND latch directly. With the input on the top NMOS of
a stack, the gate sees a channel to ground in one state and a floating stack
node in the other, so the two latch nodes of the sense amplifier carried
unequal loads. Both nodes sag to about half the supply before the latch
regenerates, so the NAND gates start to switch during the decision, and their
Miller load also depended on the stored state.

3. Fix
======

The output latch takes set_n and reset_n on its bottom NMOS, and the sense
amplifier buffers each latch node through two inverters (0.30/0.50 um, then
0.60/1.00 um) before out and outb. The offset without mismatch is now within
the 0.1 mV step of the search, for either stored state.
