.. ============================================================================
.. macro_solver_settings.rst  Solver settings of the macro transients
.. ============================================================================

=======================================
Solver settings of the macro transients
=======================================

1. Failure
==========

The whole CI takes about 241 CPU-minutes against the 170 that the
architecture allows. The five marches take half of it, and the access
testbench runs at ss, 1.08 V, -40 and 125 C. Both decks run with KLU, gear,
reltol 1e-3, vntol 10 uV, abstol 10 pA and a print step of 1 ns, which also
caps the internal step at 1 ns. The settings below were tried to see whether
the solver alone can cut that time while every judged figure stays at its
printed digits.

2. Runs
=======

The access testbench was run once at ff and once at ss
(`signoff sim signoff/forbit.toml access --corner CORNER -j 1`, 2026-12-26).
Its decks at ff, 1.32 V, -40 C and at ss, 1.08 V, 125 C and -40 C were then
copied with their cells and their .spiceinit into folders of their own, and
run by `ngspice -b` with one change to the deck's options or to its .tran
line, and with `rusage all` after the run. The routed sequencer that the
cells include was copied beside them, so every run saw the same netlist.
The step cap was set as the fourth argument of .tran
(`.tran 1n {tstop} 0 5n`), which keeps the 1 ns print step. The figures were
taken by the access measurement on each folder. Most runs are at ff, -40 C,
where the differential grows by about 4 mV a picosecond after the detector,
so that a small shift of sense enable shows most clearly.

CPU time is user plus system time of the ngspice process. The runs shared the
machine's 8 cores with other simulations, and two runs that took exactly the
same 12,070 iterations took 433 s and 329 s, so the transient iterations, not
the seconds, are the measure of the work.

3. Results
==========

The table below gives the runs at ff, 1.32 V, -40 C. Iterations and
timepoints are those of the transient, and rejected timepoints are counted
among the timepoints.

===========================  =====  ==========  ==========  ========  =========  =============  =========  ==========
Options changed              CPU s  Iterations  Timepoints  Rejected  tacc (ns)  sae after      dV at sae  Greatest
                                                                                 detector (ns)  (mV)       dV (mV)
===========================  =====  ==========  ==========  ========  =========  =============  =========  ==========
none                         433    12,070      2,807       736       1.3253     0.0578         410.96     437.97
itl4=30                      329    12,070      2,807       736       1.3253     0.0578         410.96     437.97
tmax 5 ns                    395    11,781      2,699       737       1.3253     0.0578         410.99     438.27
reltol=2e-3 trtol=3.5        340    11,850      2,799       729       1.3249     0.0578         410.94     437.81
reltol=2e-3                  313    9,065       1,935       447       1.3405     0.0591         399.20     435.29
method=trap                  268    8,052       1,628       290       1.3797     0.0617         425.24     460.07
reltol=1e-4 (reference)      752    27,567      7,495       2,238     1.2904     0.0561         412.98     442.54
===========================  =====  ==========  ==========  ========  =========  =============  =========  ==========

The table below gives the runs at ss, 1.08 V, where access and sense
timing are judged.

====================  ==================================  =====  ==========  =========  =============  =========  ==========
Corner                Options changed                     CPU s  Iterations  tacc (ns)  sae after      dV at sae  Greatest
                                                                                        detector (ns)  (mV)       dV (mV)
====================  ==================================  =====  ==========  =========  =============  =========  ==========
ss, 1.08 V, 125 C     none                                337    11,841      3.2765     0.1301         304.23     326.90
ss, 1.08 V, 125 C     tmax 5 ns                           361    11,700      3.2765     0.1301         304.29     326.93
ss, 1.08 V, 125 C     tmax 5 ns, reltol=2e-3, trtol=3.5   363    11,433      3.2765     0.1302         304.27     326.83
ss, 1.08 V, -40 C     none                                n/a    n/a         3.0772     0.1286         323.27     348.67
ss, 1.08 V, -40 C     tmax 5 ns                           290    11,731      3.0771     0.1286         323.31     348.72
====================  ==================================  =====  ==========  =========  =============  =========  ==========

Every run read every word back, and none stopped with "timestep too small".
The deck at -40 C with no change was not rerun, so its figures are those of
the signoff run.

The most promising setting, a 5 ns step cap, was then taken to the 69-cycle
march at tt, 1.2 V, 27 C. The table below sets it against the signoff run of
the same deck (`signoff sim signoff/forbit.toml macro --corner tt -j 1`,
2026-12-26), which took no rusage, so accepted timepoints are counted from
the saved waveforms.

==========  =====  ==========  ========  ===========  =========  ==========
Options     CPU s  Iterations  Accepted  Read errors  dV at sae  Greatest
changed                        points                 (mV)       dV (mV)
==========  =====  ==========  ========  ===========  =========  ==========
none        1,923  n/a         10,883    0            360.03     389.56
tmax 5 ns   1,663  64,731      10,343    0            361.86     390.23
==========  =====  ==========  ========  ===========  =========  ==========

The CPU time of the first line includes signoff's own work, and the two runs
did not share the machine equally, so only the 5% fewer accepted points is
taken as the saving. The least differential moved by 1.83 mV. It comes from
one read (cycle 60), whose detector fired 4 to 9 ps later than its
neighbours' in the run with no change and in line with them with the step
cap. Of the other 33 reads, two moved sense enable by 2.4 and 0.7 ps and
the rest by less than 0.2 ps.

4. Conclusion
=============

The transient's work is set by its timepoints, about four Newton iterations
each, and a quarter of them are rejected by the truncation error, none by a
failed Newton solve (itl4=30 changed no iteration). Settings that leave the
truncation error control alone (itl4, a 5 ns step cap, a looser Newton
tolerance with trtol scaled to keep the truncation tolerance) save 1 to 5%
of the work and move the access differential by up to 0.3 mV, and the
march's by 1.8 mV. Settings that loosen it save 25 to 33% and move sense
enable by 13 to 35 ps.

method=trap is not taken. It moves the detector and sense enable about 31 ps
later at ff, -40 C, away from the reference at reltol 1e-4, and adds 54 ps
to the access time. reltol 2e-3 moves the least differential by 11.8 mV and
the access time by 15 ps. Note that the decks at reltol 1e-3 are themselves
35 ps slower in access and 2 mV lower in differential at ff, -40 C than the
reference, and that a single read can land 5 to 10 ps off its neighbours
(section 3). A figure printed to 0.01 mV therefore carries about 2 mV of
step-control scatter at reltol 1e-3, and any change to the steps shows in
its last digits.

The solver options cannot bring the CI within its budget without moving
the judged figures. The 5 ns step cap would save about 5% of a march, but it
moved the march's least differential by 1.83 mV, so it was not taken either,
and the macro testbenches keep their settings. The rest of the cut must come
from fewer timepoints in the marches, by fewer cycles or fewer devices.
