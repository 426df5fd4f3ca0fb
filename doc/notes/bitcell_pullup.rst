.. ============================================================================
.. bitcell_pullup.rst  Weak write margin of the first-cut bitcell
.. ============================================================================

==================================
Bitcell write margin at low wl
==================================

1. Failure
==========

The first-cut bitcell (access and pull-up 0.20/0.13 um, pull-down
0.40/0.13 um) wrote with only 101 mV of margin at ss and 67 mV at sf
(1.08 V, -40 C) when its word line was held at 0.93 V, against a budget of
100 mV.

2. Cause
========

The minimum-length pull-up was too strong against an access device with
reduced gate drive. Narrowing it to 0.15 um did not help, because the
sg13_lv PMOS carries more current per micron at that width, and the write
margin at sf, 1.32 V, -40 C fell from 336 to 322 mV.

3. Fix
======

The pull-up length was raised to 0.20 um at W = 0.20 um. The same case then
gives 120 mV at ss and 114 mV at sf, and read SNM under mismatch stays at
125 mV (ff, 1.08 V, 125 C, mean less 3 sigma).
