.. ============================================================================
.. precharge_window.rst  Precharge window lost at ss, 1.08 V, 125 C
.. ============================================================================

=====================================
Precharge window at the slow hot case
=====================================

1. Failure
==========

The first sequencer started precharge 14 delay cells (sg13g2_dlygate4sd3_1)
after wl_en fell, and clocked all 21 gated registers and the word-line delay
straight from the clock gate. In sequencer_timing at ss, 1.08 V, 125 C,
precharge started 8.2 ns after wl_en fell and only 0.16 ns before the next
rising edge, so the bitlines could not recover. wl_en also came 1.77 ns after
CLK there, against the 0.85 ns that the access budget assumes. At ss, -40 C
the same design left 1.75 ns of precharge, so runs at tt, ss and ff alone did
not show the fault.

2. Cause
========

The delay chain is 2.4 times slower at ss, 1.08 V, 125 C than at ff, 1.32 V,
-40 C, where it must still give 3 ns, so the window before the next edge
depends on every other delay between the clock and wl_en. The clock gate
(sg13g2_lgcp_1) drove 21 clock pins with a 0.79 ns edge (10 to 90%), which
slowed the first delay cell to 0.80 ns and added about 0.5 ns to wl_en and to
the precharge start.

3. Fix
======

A sg13g2_buf_4 now clocks the data and WE registers, the four address
registers stay on the gate output so that the decoder still settles 0.2 ns
ahead of wl_en at ff, and the gap chain was shortened to 13 cells. The table
below gives the figures that sequencer_timing then printed: CLK to wl_en,
wl_en fall to pre_n fall, pre_n fall to the next rising edge of CLK, and
predecode settled to wl_en.

=================  =========  =========  ============  ===========
Case               wl_en, ns  gap, ns    window, ns    setup, ns
=================  =========  =========  ============  ===========
ff, 1.32 V, -40 C  0.59       3.20       6.26          0.27
ss, 1.08 V, -40 C  1.29       6.26       2.56          0.52
ss, 1.08 V, 125 C  1.39       7.63       1.09          0.63
=================  =========  =========  ============  ===========

The window at ss, 125 C stays close to 1 ns, because a chain of logic cells
cannot hold both limits with more margin. A delay with less spread (a kit
resistor and capacitor outside the sequencer) would widen it.
