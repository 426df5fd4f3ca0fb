.. ============================================================================
.. sense_offset_static_d.rst  Offset bench with d held through the decision
.. ============================================================================

===================================
Sense offset with d held still
===================================

1. Failure
==========

The sense offset testbench raised the write driver's d input 0.2 ns before
sae, a late D edge that the macro no longer makes, because D is registered on
writes only (design review case R30). Each of its samples also took about
19 s of CPU time, eleven transients of 2.5 ns at a 5 ps step, and the row
runs 150 samples in every CI.

2. Cause
========

The d edge pushed the bitlines by 52 to 57 mV (kick_d_mv) just ahead of sae
and moved the mean offset by about 40 mV.

A second fault was found while the run was shortened. Each search step took
the sign of out - outb at 2.5 ns. Both outputs fall while the latch's common
mode sags (to about 0.4 V at fs, 1.08 V, 125 C), and they separate only once
the latch has split. There the latch regenerates with a time constant of
about 0.3 ns. Near the trip point both outputs were still within a few
millivolts of ground at the end of the run, so the step followed noise, not
the latch. On sample 1 at fs with d held low, the old timing and rule gave
-5.66 mV, while the latch run out to 4 ns trips at +5.66 mV. At 0.2 mV
above that trip point the split takes its final sign only 1.5 ns after sae.
The same 30 samples at fs with the d edge kept, but with each step read from
the latch's split at 4 ns, gave a mean of 45.46 mV and a sigma of 10.35 mV
in place of 42.64 and 14.51 mV, and every sample's offset moved, by up to
16 mV. The old rule, not the d edge, had widened the spread at fs.

With d still, the operating point is the column at rest with the
differential applied. Runs of 3 ns with sae held low, on sample 1 at every
corner and at either level of d, kept the bitline differential and the latch
split flat to within 0.2 uV, so no settling time is needed ahead of sae.

3. Fix
======

The bench holds d at one level through the whole decision, raises sae at
0.1 ns and stops at 3 ns with a 20 ps step. Each step takes the sign of the
latch's own split at 3 ns. The run at -100 mV is dropped, and an offset that
never raises the lower bound of the search counts as beyond the range.
kick_d_mv is dropped too, because it is zero with d still and no row uses it.
kick_mv is now taken at a true 100 mV differential and reads about 20 mV in
place of about 8 mV. The resolution stays at 0.39 mV.

The level of d was chosen from the runs in the table below, 30 samples each.
d low gives the larger sigma at both corners, by a small margin, and is the
level kept. Held high, d shifts every sample by a nearly constant amount,
+0.74 mV at tt and -5.6 mV at fs, where most of it is the write driver's
leakage dropping across the bench's 1 Mohm feeds.

======  ==============  ============  =============  ============  =============
Corner  Bench           d low mean    d low sigma    d high mean   d high sigma
======  ==============  ============  =============  ============  =============
tt      as fixed        4.15 mV       10.080 mV      4.90 mV       10.077 mV
fs      10 ps, 4 ns     7.15 mV       10.744 mV      1.59 mV       10.671 mV
======  ==============  ============  =============  ============  =============

The shorter run was checked against a reference of the same search with a
10 ps step and a 4 ns stop, which at fs agrees on every sample with a 5 ps
step. The reference runs, the runs at fs in the table above and the run with
the d edge kept were made with ngspice on signoff's own decks for these
samples, with only the bench's lines changed. At tt and ss every sample's
offset is the same to all printed digits. At fs and at sf one sample of 30
moves by one step, where one step fell within about 0.05 mV of its trip
point, and the same samples run to 4 ns with a 20 ps step move the same way,
so the step size and not the stop time moves them. The table below gives
the two samples.

======  ====  ================  ===================
Corner  Seed  Reference offset  Fixed bench offset
======  ====  ================  ===================
fs      23    15.820 mV         15.430 mV
sf      18    15.430 mV         15.820 mV
======  ====  ================  ===================

They move the mean at fs from 7.148 to 7.135 mV and the sigma from 10.744 to
10.733 mV, and at sf the mean from 3.177 to 3.190 mV and the sigma from 9.083
to 9.101 mV.

The table below gives the row's figures over 30 samples and their CPU time
(user plus sys), before and after the fix. Every figure comes from `signoff
sim signoff/forbit.toml sense_offset --corner CORNER --samples 30 -j 1`, run
on 2026-12-26 on commit 84d97e7 and then with the fixed bench, while other
simulations shared the cores.

======  ===========  ============  ===========  ============  ==========  =========
Corner  Mean before  Sigma before  Mean after   Sigma after   CPU before  CPU after
======  ===========  ============  ===========  ============  ==========  =========
tt      46.28 mV     9.618 mV      4.15 mV      10.080 mV     570 s       197 s
ss      not run      not run       3.15 mV      8.980 mV      not run     195 s
ff      not run      not run       4.13 mV      10.326 mV     not run     200 s
sf      not run      not run       3.19 mV      9.101 mV      not run     192 s
fs      42.64 mV     14.510 mV     7.14 mV      10.733 mV     588 s       244 s
======  ===========  ============  ===========  ============  ==========  =========

The five corners now take 1,028 s of CPU time, against about 2,900 s at the
570 to 588 s a corner measured before.
