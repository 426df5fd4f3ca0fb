.. ============================================================================
.. address_check_margin.rst  Address check missed at the fast flow corner
.. ============================================================================

=====================
Address check margin
=====================

1. Failure
==========

The first flow script held every a_q bit to settle before wl_en by 0.5 ns, a
data check in the flow's SDC built from the decoder's budget at ss (0.3 ns,
architecture, section 3) plus the 0.2 ns guard. The routed sequencer missed
it at the fast corner (1.32 V, -40 C) by 0.20 ns: a_q arrived at 0.47 ns and
wl_en at 0.77 ns after the clock edge. Setup slack of the flow was -0.2014 ns
while every register path had slack to spare.

2. Cause
========

OpenSTA takes one margin for a data check at every corner, and the slow
budget is more than twice the decoder's real delay at the fast corner.
sequencer_timing on the routed netlist gives the decoder 0.238 ns at ss,
1.08 V, 125 C and 0.101 ns at ff, 1.32 V, -40 C (t_decoder_ns, from the first
address bit to move to the last predecode line to settle). The transistor row
address_setup was met at ff all along (0.319 ns against 0.2 ns).

3. Fix
======

The data check left the flow's SDC. After the flow, flow/address_check.tcl
reads the routed design at both corners and checks each corner with its own
decoder delay plus 0.2 ns. With the delays first measured (0.260 and
0.111 ns) that alone gave 0.3446 ns of slack at the slow corner and
0.0319 ns at the fast one, but only because the tree builder had put two
levels of clock buffers on the delay chain's nets (gap[0] and gap[2]). They
delayed wl_en by about 0.2 ns at tt and made the access time 3.74 ns at ss,
1.08 V, 125 C. Without the buffers on the chain the fast corner missed by
0.035 ns under the 5% derate.

A third word-line delay cell closes it. An sd3 cell in place of the second
sd1 cell gave 0.137 ns of slack, but the 64-cycle march at tt then stopped
with "timestep too small" at 592 ns, while the same march passed with the
sd1 chain. Two sd1 cells after the sd3 cell are used instead.

The tree builder's root took two more tries. With CLK as its only root, a
three-buffer tree ran through standby and the CI run of commit 1664276
missed standby_current with 12.42 uA at ff, 1.32 V, 125 C (limit 10 uA,
8.38 uA before the flow). With register_clock as its only root, the tree
sits behind the clock gate: standby took 8.66 uA and the access time
3.49 ns at ss, 1.08 V, 125 C (`signoff sim signoff/forbit.toml standby
--corner ff` and `access --corner ss`, 2026-12-26). The address check now
passes with 0.3805 ns at the slow corner and 0.0460 ns at the fast one, with
register setup slack 3.06 ns and hold slack 1.26 ns (`make sequencer`,
2026-12-26). The ports also lost the buffers that the flow put on them by
default, because the sequencer's ports meet the macro's own drivers and
decoder. The fast-corner slack is small, and a change of the clock tree or
of the delay chain must be checked against it.
