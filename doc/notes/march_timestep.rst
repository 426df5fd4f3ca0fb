.. ============================================================================
.. march_timestep.rst  March stopped by a failed timestep at tt
.. ============================================================================

=========================
March timestep at tt
=========================

1. Failure
==========

With the routed sequencer in place of the synthesised one, the 64-cycle march
at tt stopped with "timestep too small" three times: at 592 ns (trouble with
node xdut.d_q0) with an sd3 word-line delay cell and a clock tree on
register_clock, at 632 ns (xdut.xseq.x6.net5) with the sd3 cell and a tree on
CLK, and at 161 ns (xbrst.net1, the testbench's RST_N buffer) with the final
sequencer. Every run used KLU, gear and reltol 2e-3. The same march had
passed at all five corners with the synthesised sequencer, and with the
routed one while the tree sat on CLK.

2. Cause
========

Not traced. The failing nodes are quiet at the failing times, and the failure
moves with the sequencer's netlist, so it is taken as a convergence failure
of the transient at the loose tolerance, not as a fault of the circuit.
Raising the iteration limit (itl4=40) gave the same failure at 161 ns, and
method=trap moved it to 682 ns at the same node.

3. Fix
======

The march runs at reltol 1e-3, as the other macro testbenches do. At tt it
then read every word back and took 1,576 s of CPU time, with other runs
sharing the cores (`signoff sim signoff/forbit.toml macro --corner tt -j 1`,
2026-12-26). That costs CPU time, and the whole CI's CPU time stands in the
pending list.

4. Recurrence
=============

The access bench at ss, 1.08 V, -40 C stopped the same way at 92.75 ns
(trouble with node d0, a quiet input at that time) on the sequencer of commit
2735a51 (`signoff sim signoff/forbit.toml access --corner ss`, 2026-12-26).
Its run.sp and cells.spice, copied with their .spiceinit into another folder,
ran to the end and read every word back, but cells.spice includes the routed
sequencer from build/ by its path, and by then that netlist carried the
flow's wire capacitance, so the rerun was not the same circuit. The deck cut
at 100 ns also passed as it was and with maxord=2, method=trap or
rshunt=1e12, so none of those options is shown to help. The kit's own ngspice
start-up file notes that KLU does not yet work for every simulation, and
every macro testbench uses it. The cause is not traced and nothing was
changed for it. Any such run in CI stops that run, which fails its rows, and
is not retried.
