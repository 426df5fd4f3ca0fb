.. ============================================================================
.. ci_cpu_time.rst  CPU time of the whole CI run
.. ============================================================================

======================
CI run CPU time
======================

1. Failure
==========

A CI host may have two cores, and a CI run stops after 120 minutes. The
signed-off design's CI took 14,476 s of CPU time (241 minutes, user plus
sys) on a clean clone of commit 84d97e7, and the same clone pinned to two
cores took 2 hours 6 minutes to its SIGNOFF PASS (design review record,
R31). The architecture's budget is 170 CPU-minutes before the drawn array,
retention and assembly add their runs, and no single run over 40.

2. Where the time went
======================

The five 64-cycle marches took half of the CPU time, 22 to 23 minutes each
on two cores. The access bench ran at six conditions, four of them only for
the rows on the sense window and on reads after a complement, and the 150
sense offset samples ran eleven 2.5 ns transients each at a 5 ps step. The
four planted faults took 9 minutes of the two-core run.

The table below gives the CPU time of every bench in the final CI run of
section 4, taken from each process's own user and system time in /proc,
sampled every second and summed by run folder (a monitor outside the
project). Processes shorter than a second are missed, so the polled total is
16,557 s against the 16,884 s of the whole run.

====================================  ====  ==========  =========
Bench                                 Runs  CPU, min    CPU a run
====================================  ====  ==========  =========
macro (march, 69 cycles)              5     160.1       1,922 s
sense_offset (30 samples a corner)    150   19.3        8 s
model                                 6     13.0        130 s
sequencer_timing                      4     12.4        186 s
access                                2     11.9        358 s
standby                               1     9.3         555 s
duty                                  1     7.7         461 s
decoder                               5     6.9         83 s
events                                1     6.8         409 s
power                                 1     4.5         267 s
replica                               6     4.1         41 s
drv, read_snm and the other DC runs   320   1.8         under 4 s
wl_rc                                 1     1.5         88 s
column_rw (both configurations)       8     1.7         13 s
model_parameters                      5     0.9         11 s
fault: swapped sense outputs (duty)   1     8.2         493 s
fault: replica wire (capacitance)     5     0.9         11 s
fault: sequencer (two RTL faults)     2     0.5         about 15 s
build, tests, flow, DRC, LVS, Icarus  -     4.2         -
====================================  ====  ==========  =========

The five marches take 57% of the run. The access bench now costs 12
CPU-minutes in place of about 36 for six runs, the sense offset samples 19
in place of about 48 (570 to 588 s a corner before, measured with other runs
sharing the cores), and the replica wire fault 1 in place of about 11.

3. Attempts
===========

Three attempts were made on the figure, each run and recorded.

1. The sense window and the reads after a complement are taken from the
   march at tt, ff, sf and fs. The march gained five cycles of solid words
   read right after writes of their complement with D held, so it reads
   both patterns, and the access bench runs only at ss, 1.08 V, -40 and
   125 C, where access is judged. Four access runs of about 5 CPU-minutes
   each go, and the march grows by five cycles in 69.

2. Runs whose length or tolerance sets no figure were shortened. The sense
   offset samples fire sae at 0.1 ns and stop at 3 ns on a 20 ps step (note
   "Sense offset with d held still"), 1,028 s of CPU for the five corners in
   place of about 2,900 s. The decoder bench runs at the macro testbenches'
   tolerances and the other block benches skip the failing first
   operating-point solve (note "Solver options of block testbenches"). The
   retention voltage sweep starts at 0.65 V on the same 10 mV grid, every
   sample's figure unchanged at tt, 116 s in place of 208 s for 30 samples.
   The capacitance rows read the model's capacitance block runs alone, so
   that the replica wire fault reruns 15 s runs in place of five model
   runs, and the swapped sense output fault is caught by the single duty
   run in place of the two access runs.

3. Solver settings of the march were tried on copies of the access and
   march decks (note "Solver settings of the macro transients"). Settings
   that cut a quarter to a third of the work moved the differential at sae
   by 12 to 14 mV and access by 15 to 54 ps. A 5 ns largest step saved 5%
   of a march but moved its least differential by 1.83 mV. None was taken,
   so the march keeps its settings and its 21 to 24 CPU-minutes.

The unit tests and both configurations now run side by side in `make
check`, so that a two-core host keeps both cores busy while the tests, the
column's DRC or the last march run alone.

4. Result
=========

The final CI ran once, on a clean clone of commit b0aeab2 beside a
read-only copy of the shared documents, with an empty HOME, as
``taskset -c 0,1 /usr/bin/time -v bash .ci/run`` on 2026-12-26 from 21:04 to
23:30 UTC. It ended with exit status 0 and SIGNOFF PASS on both
configurations (59 of 59 rows of the macro, 4 of 4 faults), and 340 tests
passed. It took 16,790.9 s of user and 93.2 s of system time, 16,884 s or
281 CPU-minutes, and 2 hours 26 minutes of wall time.

The figure is not met. The budget of 170 CPU-minutes is missed by 111, and on
a two-core host the run would pass CI's 120-minute limit. The marches alone
take 160 CPU-minutes on this machine, 32 each against the 22 to 23 that the
same march took on the machine of the first measurement, so no cut outside
them can reach the budget. ci_cpu_time stays in the pending list with these
figures. Meeting it needs a march that costs less per cycle, fewer devices
or fewer timepoints, since the solver's settings were shown to move the
judged figures.

5. With the drawn array
=======================

The CI run of commit 2318c1a on 2026-12-27 (clean clone, empty HOME, all
eight cores of this machine, not pinned) adds the array's and the row
decoder's configurations and simulates the extracted array in every macro
bench. It ended with exit status 0 and SIGNOFF PASS on all four
configurations and took 22,354.9 s of user and 121.7 s of system time,
22,477 s or 375 CPU-minutes, in 55.5 minutes. The table below gives the
largest items, polled as in section 2 (22,141 s seen).

====================================  ====  ==========  =========
Bench                                 Runs  CPU, min    CPU a run
====================================  ====  ==========  =========
macro (march, 69 cycles)              5     200.4       2,405 s
array_solid (array's own testbench)   6     31.0        310 s
access                                2     18.7        560 s
sense_offset (30 samples a corner)    150   16.6        7 s
model                                 6     16.0        160 s
sequencer_timing                      4     13.5        203 s
standby                               1     12.7        762 s
decoder (macro and row decoder)       8     12.0        90 s
====================================  ====  ==========  =========

Every macro bench took 10 to 55% more CPU time than in the two-core run of
section 4, the standby bench 762 s against 555 s and the access bench 560 s
against 358 s, and the march 2,405 s against 1,922 s, over 40 CPU-minutes.
The extracted array has as many devices and capacitors as the sixteen
extracted columns and schematic replica before it (2,352 devices and 6,599
capacitors against 2,331 and 6,514), and its march took a similar number of
timepoints (10,905 at ff in a `signoff sim` run on 2026-12-27 against 11,268
in one on 2026-12-26). The first 100 ns of the march at tt, rerun by hand
with `rusage all`, took 34 ms an iteration on the extracted array with four
other runs on the machine, against 27 ms before the array on an idle
machine, so part of the rise is
the eight cores sharing the machine and part may be the array's own matrix.
The two were not separated, and the figure stays in the pending list.

