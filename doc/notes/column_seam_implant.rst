.. ============================================================================
.. column_seam_implant.rst  Tie implant at the seams of abutted columns
.. ============================================================================

==============================
Tie implant at column seams
==============================

1. Failure
==========

The drawn column passed the kit's DRC decks alone, but copies abutted at the
3.6 um pitch did not. Three columns side by side gave 24 pSD.b errors in the
kit's maximal deck, 12 at each seam, and sixteen give 180 (design review
case R20).

2. Cause
========

Every substrate tie under a vss rail was drawn as P+ diffusion from 0.11 um
inside the column's left edge to 0.11 um inside its right edge, with its pSD
implant 0.08 um inside each edge. Two abutted columns therefore left 0.16 um
between their tie implants, under the 0.31 um that pSD.b asks for. The single column has no neighbour, so its own DRC
cannot see the gap.

3. Fix
======

The tie's P+ diffusion now runs to both edges of the column, its implant
0.03 um beyond them, so abutted ties merge into one strip along each vss
rail. Nothing else in the drawn column
moved. The same three columns give no error in the maximal deck, and the
drawn array (sixteen columns and the replica column, layout/array.tcl) passes
the kit's main and maximal decks in its own configuration. The extracted
column is unchanged: the access testbench at ss, 1.08 V, -40 and 125 C gave
the same figures to every printed digit on it.
