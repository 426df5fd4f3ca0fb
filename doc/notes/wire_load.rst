.. ============================================================================
.. wire_load.rst  Wire load of the routed sequencer and the undrawn wires
.. ============================================================================

================================================
Wire load of the sequencer and the undrawn wires
================================================

1. Routed sequencer
===================

The routed sequencer netlist carries one grounded capacitor to VSS on every
net of the flow's 6_final.spef, named Cwire\_ and the net's node. Its value is
the net's ``*D_NET`` total, so the coupling to neighbouring nets is lumped to
ground. scripts/netlist_spice.py puts a load cell on each SPEF net before
Yosys writes the netlist, so the node names come from Yosys itself, and the
build stops on a net that the netlist lacks, on a damaged SPEF and on a
missing one. The synthesised netlist carries no wire load.

The flow results for the RTL of commit 2735a51 give 89 nets and 339.68 fF in
all (`make build/sequencer/sequencer_routed.spice`). The 48 port nets hold
233.29 fF of it and the 41 inner nets 106.39 fF. The five largest nets are
listed below.

=========================  ==========
Net                        Total (fF)
=========================  ==========
a_q[3]                     9.94
rst_late_n                 9.73
net14                      9.56
clknet_0_register_clock    8.37
d_q[12]                    8.13
=========================  ==========

2. Undrawn wires
================

Until the array is drawn, spice/forbit.spice carries estimates for the long
wires that no extraction covers. The lengths follow the floorplan of the
drawn array (column 0 next to the row decoder, the replica column beyond
column 15, the sequencer below the row decoder with its right edge on the
core's left edge) and the drawn column (3.6 um pitch, 78.47 um tall, array
rows of 2.95 um). Every wire is taken at 0.2 fF/um, the figure of the row
decoder's estimates. The table gives each estimate and its route.

=================  ===========  ==========  ==================================
Net                Length (um)  Load (fF)   Route
=================  ===========  ==========  ==================================
read_window        82.49        16.5        59.4 um along the latch row to
                                            the middle of the replica column,
                                            23.09 um up to the sae track
a_q0 to a_q3       20           4           up into the predecoders at the
                                            foot of the row decoder and
                                            across them
d_q0 to d_q15      6.17 to      1.23 to     2 um from the sequencer's pin,
                   60.17        12.03       3.6 um a column along the latch
                                            row, 2.3 um into the column and
                                            1.87 um up to its d strap
out0 to outb15     11.18        2.24        9.29 um down from the second
                                            inverter stage to the column's
                                            foot, 1.89 um into the latch
=================  ===========  ==========  ==================================

The a_q run is the least certain, because the decoder is not drawn. rbl_done
stays inside the replica column beside the detector and needs no estimate.

3. Limits
=========

The flow places the sequencer on a 110.44 um square die at 30% utilization
with its pins spread over all four edges, so its port nets carry routes that
the macro's floorplan will not keep (a_q[3] runs 38.8 um inside the block).
The port loads therefore sit on top of the estimates above, and the sum is
pessimistic for the address and data buses until the sequencer is placed with
its pins towards the decoder and the columns.

The 45 routed nets longer than 30 um have a median of 0.12 fF/um, their SPEF
totals against their lengths in 6_final.def, so 0.2 fF/um is conservative for
sparse routing. A bus at the minimum Metal3 pitch would come nearer 0.5 fF/um by the
sidewall term of the kit's Magic extraction rules, and the d_q bus should be
checked against that once it is drawn.

No macro transient was run with these loads.
