.. ============================================================================
.. sense_offset_forty_seeds.rst  Offset sigma over budget across 40 seeds
.. ============================================================================

====================================
Sense offset over 40 mismatch seeds
====================================

1. Failure
==========

The 40-seed margin sweep at commit 48494fa gave an offset sigma of 15.13 mV
at tt, 15.62 mV at ff and 15.88 mV at fs, against the budget of 15 mV
(Forbit architecture, section 5, Budgets). The own row sense_offset_sigma,
which runs 30 seeds, still passed there, with 12.80 mV at tt and 13.43 mV at
fs, so the 30 seeds of CI happened to miss the largest offsets.

2. Cause
========

The matched devices of the latch (input pair 1.00/0.26 um, latch NMOS
2.00/0.26 um, latch PMOS 1.00/0.26 um) and the reset PMOS (0.50/0.13 um) each
add to the offset, as the first cut's one-group runs showed (note "Sense
offset dominated by the latch"). No single group dominates any more, so
lengthening one alone buys little. The table below gives the sigma over seeds
1 to 40 at fs, 1.08 V, 125 C for four sizings, each run on a copy of the
project (`signoff sim signoff/forbit.toml sense_offset --corner fs --samples
40`, 2026-12-25). The seeds are the same in every run.

=====================================================  ==========  ===========
Sizing                                                 Sigma (mV)  t_sense (ns)
=====================================================  ==========  ===========
As drawn at 48494fa (margin sweep)                     15.88       0.29 to 0.32
Input pair L 0.50                                      14.19       0.34 to 0.37
Input pair, latch NMOS and PMOS L 0.50                 13.80       0.40 to 0.45
As above, reset PMOS 1.00/0.26                         12.69       0.42 to 0.46
Reset PMOS 1.00/0.26 alone                             14.51       0.29 to 0.32
=====================================================  ==========  ===========

3. Fix
======

The input pair, the latch NMOS and the latch PMOS were lengthened to 0.50 um
and the reset PMOS made 1.00/0.26 um. At L = 0.50 um a row of two devices
and two dummies needs about 3.8 um of diffusion, more than the 3.6 um pitch
leaves, so the drawn column now stacks each side's matched devices along the
column with their gates across it, a dummy at each end of every stack, and
draws the latch NMOS as two fingers each. The column grew from 74.07 to
78.47 um. The offset testbench's sae load was then raised from 20 to 50 fF, so
that its buf_2 gives the edge that the macro's buf_8 gives into 16 amplifiers
and the 120 fF of extracted sae wire. The margin sweep at commit 762405a gave
11.49 mV at tt, 9.97 mV at ss, 11.86 mV at ff, 10.16 mV at sf and 12.13 mV at
fs over seeds 1 to 40. The cost is about 0.15 ns more resolution time and a
larger common-mode kick-back on the bitlines (about 180 mV in place of 112 mV
at fs), which comes after the decision and does not disturb it. The access
time at ss, 1.08 V is 3.30 ns at 125 C and 3.14 ns at -40 C (`signoff sim
signoff/forbit.toml access --corner ss`, commit 762405a), against 3.01 and
2.94 ns before this change and the mirrored redraw of the column.
