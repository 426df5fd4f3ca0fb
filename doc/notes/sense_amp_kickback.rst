.. ============================================================================
.. sense_amp_kickback.rst  Common-mode kick-back of the sense amplifier
.. ============================================================================

=========================
Sense amplifier kick-back
=========================

1. Failure
==========

When sae rises, both bitlines are pulled down by about 126 mV at tt (kick_cm_mv
of the sense_offset testbench, bitlines of 18 fF floating behind 1 Mohm, 100 mV
input). The differential part is 13 mV (kick_mv) and shrinks with the input,
so the decision is not disturbed, but the common-mode dip is far above the few
millivolts wanted on a bitline.

2. Cause
========

While sae is low, the tail node and the sources of the latch NMOS float up
through M3, M4 and the input pair to about 1.0 V at 1.2 V. When the tail turns
on they fall to ground, the input devices go from weak to strong inversion,
and their channel charge and overlap capacitance pull on the bitlines. The
charge scales with the area of the input pair, which the offset budget keeps
at 1.00/0.26 um.

3. Status
=========

Not fixed. A narrower tail (0.50 um) lowered the dip only from 126 to 122 mV,
and reset devices on the latch NMOS sources raised it by about 4 mV. The dip comes
after the word line has opened and affects no stored data, and the offset
figure already includes the kick-back, because the testbench bitlines float.
