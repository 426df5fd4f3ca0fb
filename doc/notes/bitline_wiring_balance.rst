.. ============================================================================
.. bitline_wiring_balance.rst  Unequal bitline wiring in the first drawn column
.. ============================================================================

===============================
Bitline wiring of the first draw
===============================

1. Failure
==========

The first drawn column passed DRC and LVS, but its extracted wiring put
11.04 fF on bl and 12.02 fF on blb, a difference of 8.5% of their mean
(layout_rules on the extracted netlist of `signoff run
signoff/column.toml`, commit ae41f58). A read of either value then sees a
different bitline swing and a different kick-back share, which adds to the
sense amplifier's offset.

2. Cause
========

The pair was drawn at mirror positions, but its neighbours were not. The
word line reached the two access gates through one poly contact beside blb,
which alone gave blb about 1.5 fF more. The array's vss strap ran at the
centre line minus 0.5 um and the vdda strap at plus 0.5 um, the write
driver's enable device and its vss path sat on the bl side, and the two
latch spines of the sense amplifier were 1.22 and 0.90 um from the centre
line.

3. Fix
======

Each access gate has its own word-line contact, the array has one vss strap
on the centre line and two vdda straps at 0.55 um either side, the write
driver's enable device is two fingers centred on the column, and the latch
spines are mirror images. The extracted wiring is now 12.38 fF on bl and
12.30 fF on blb, 0.65% apart (stretch row bitline_wire_balance, CI run of
commit d506f7c). The rest comes from the write driver's crossing tracks,
which must sit at two heights, and from supply straps that mirror in place
but carry vss on one side and vdd on the other.
