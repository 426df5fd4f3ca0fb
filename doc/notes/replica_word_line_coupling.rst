.. ============================================================================
.. replica_word_line_coupling.rst  Model's replica crossing ahead of the block
.. ============================================================================

=====================================
Replica crossing ahead of the chain
=====================================

1. Failure
==========

With twelve active replica cells, the model places the replica bitline's
crossing of the detector threshold 13 to 29 ps before the chain bench's own
crossing (t_cross_ns against t_cross_block_ns). Sense enable then comes early
by about the same time, and the model's differential at sense enable is 5.8 to
9.2% below the extracted column's at every corner. The error is above the 8%
budget at ss and sf, though well within the 15% limit of model_agreement.

The table below lists the figures of the model bench, run at each corner with
``signoff sim signoff/forbit.toml model --corner CORNER`` on the working tree
above commit 6cdc93d. The bump is the rise of rbl after rwl passes 10%, from
the chain deck of the same runs rerun by hand with two extra measures.

=========  ===========  ===========  ============  =========  ==============
Corner     t_cross_ns   block, ns    dv error, %   bump, mV   rwl at trip, %
=========  ===========  ===========  ============  =========  ==============
tt, 27 C   0.184        0.203        7.7           14.2       80
ss, -40 C  0.318        0.343        9.2           25.0       88
ss, 125 C  0.301        0.331        8.2           17.1       84
ff, -40 C  0.118        0.131        6.8           9.8        76
sf, -40 C  0.241        0.262        9.2           23.0       88
fs, 125 C  0.232        0.258        7.0           8.8        77
=========  ===========  ===========  ============  =========  ==============

2. Cause
========

The rising replica word line couples into rbl through the gate overlap and
channel charge of the twelve access devices, and lifts rbl by 9 to 25 mV
before the cells' current takes over. The detector fires while rwl is still
at 76 to 88% of the supply, so this happens during most of the discharge. The
model integrates the DC cell current of the replica column alone and leaves
the coupling out. On the bitlines the same charge reaches bl and blb alike and
drops out of the differential, but rbl has no partner. The gap was not split
further, so part of it may come from the exponential fitted to rwl or from
the precharge level that model_cap measures.

3. Consequence
==============

The replica_crossing row reads the model's crossing, so it is optimistic by
the same 25 ps at ss, -40 C. With the replica bitline's wire typed as 120 fF
in place of 12 fF, the model gave 0.490 ns at ss, -40 C and the chain deck
0.503 ns, against the row's 0.5 ns. That fault was seen only by
replica_bitline_capacitance (128.9 fF against 30 fF).

A coupling term, taken from an AC or charge measurement of the replica column
against its word line at the sweep's bias points, would add this charge to
the model. It has not been made.
