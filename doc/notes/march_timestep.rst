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
every macro testbench uses it. The next section gives what was found
later and the fix.

5. Cause and fix
================

The CI run of commit 77571f4 (2026-12-26) stopped the access bench at ss,
1.08 V, -40 C at 92.91 ns (trouble with node d5), in both of its runs of that
deck, and a copy of the deck stopped there again (trouble with xdut.d_q0), so
on one netlist the failure repeats. It comes 2.9 ns after the clock edge of a
read, while the 16 sense amplifiers resolve together, and every node that
ngspice has named (d0, d5, d_q0, and a leaf of the data registers' clock
tree) rests at 0 V in a read. Such a node converges on vntol alone, 1 uV by
default. On copies of the failing deck run to the end:

=================================  =========================================
Options added                      Result
=================================  =========================================
none                               stops at 92.91 ns
gmin=1e-10                         stops at 92.91 ns
sparse solver in place of KLU      stops at 192.9 ns, 16% slower at tt
method=trap                        passes, sae 22 ps later than the others
rshunt=1e12                        passes
vntol=1e-5 abstol=1e-11            passes
vntol=5e-5 abstol=1e-11            passes
=================================  =========================================

The last three agree to 0.01 ns on the access time and to 0.05 mV on the
differential at sae. The macro testbenches now set vntol to 10 uV and
abstol to 10 pA, which changes no figure at tt to four digits and adds no
element to the circuit.
