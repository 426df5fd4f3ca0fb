.. ============================================================================
.. precharge_duty.rst  Precharge lost with the clock high for 55% and more
.. ============================================================================

=====================================
Precharge lost at a long clock phase
=====================================

1. Failure
==========

With precharge started 13 delay cells after wl_en fell, the access testbench
at ss, 1.08 V, 125 C with CLK high for 11 ns (55% duty) gave a precharge pulse
of about 0.2 ns, and the bitlines and the replica bitline were still at 0 V at
the next rising edge. With CLK high for 12 ns, a run of 8 reads among writes
there read 3 words wrong (29 bits), each returning the word of the read
before it: precharge never came, rbl_done stayed high and sae fired as the
word line rose. At 50% duty the window was 1.09 ns.

2. Cause
========

The 13-cell gap was sized for 3 ns at ff, 1.32 V, -40 C and is 7.6 ns at ss,
1.08 V, 125 C. It ran from the falling edge, so every nanosecond of extra
clock-high time came out of the precharge window. The gap was never needed
for the far-end write, because the cell has flipped before its word line
falls (a wl_rc run with no gap also printed written = 1).

3. Fix
======

Precharge now starts two delay cells after wl_en falls, which covers the
near end of the word line falling first. The figures below are from
sequencer_timing (`signoff sim signoff/forbit.toml sequencer_timing --corner
ss --at temp=125`, and `--corner ff`, commit 534bc5a, 2026-12-25) and from
the duty testbench, the access sequence with CLK high for 12 ns.

=================  =========  ==========  ===========  ===========
Case               gap, ns    window, ns  setup, ns    60% duty
=================  =========  ==========  ===========  ===========
ff, 1.32 V, -40 C  0.57       8.89        0.27         not run
ss, 1.08 V, 125 C  1.35       7.37        0.63         0 bits wrong, 0 cells changed
=================  =========  ==========  ===========  ===========

The window at ss, 125 C is 7.37 ns at 50% duty, so reads keep 5.4 ns of
precharge with CLK high for 12 ns. The far-end write, now driven by the
sequencer, still printed written = 1 with tau = 5.04 ns at ss, -40 C.
