.. ============================================================================
.. design_review.rst  Plan review findings and their coverage
.. ============================================================================

=========================
Forbit plan review record
=========================

1. Scope
========

The plan was reviewed before any circuit was designed, against the
requirements and the locked limits, by reviewers who had no part in it. Each
finding below is a case worked by hand that breaks the plan, with the fix that
was taken and the test or run that covers it. No requirement was eased. A
second reading of the plan added cases R1 to R3, and the review of the first
cut, in which every block was transistors on the schematic, added R4 to R12.
The review of the signed-off first revision added R13 to R23, the review
of the plan of the second revision (architecture, section 10) R24 to R28,
the review of its read path and model R29 and R30, and the review of the
plan of the drawn array, retention and assembly R31 to R35.
Results name the run that made them; "open" means that the covering part is
not built yet, and every such item stands in the pending list of the
sign-off.

2. Findings
===========

The table below lists every finding, its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - DR1
     - The model places sense enable at the replica threshold, but the
       detector,
       sae gate and driver add about 0.4 ns at ss, so the model's bitline
       differential is far below the macro's.
     - serious
     - The model adds the chain delay t_chain from a block bench at the same
       corner, and the comparison transient drives sae through the real chain.
     - Unit test of the chain-delay shift (tests/test_model.py, a delay d
       moves dV by I d / C at two values of d). The model bench at every
       corner in CI. In the model grid (`make model-grid`, commit ca6268a,
       2026-12-25) the chain took 0.575 ns at ss, 1.08 V, -40 C and 0.237 ns
       at ff, 1.32 V, -40 C, and the model's dV at sense enable was 5.26%
       and 4.81% from the extracted column, against 15%.
   * - DR2
     - Rows that set vdd with at leave an array fed from vdda at the corner's
       value, so read SNM and write margin would run at the wrong cell supply.
     - serious
     - Every bench below the macro takes all its supplies from {vdd} and prints
       vcell_v. Only macro benches read {vdda}, and no macro row sets vdd.
     - write_margin at sf with vdd=1.32 and read_snm at ff with vdd=1.08,
       both printed vcell_v equal to the row's supply (1.32 V and 1.08 V) in
       the CI run of commit 82ebbc8 (2026-12-25).
   * - DR3
     - With every flip-flop clocked in standby the sequencer alone draws 24 to
       36 uA at ff, 1.32 V, and precharge toggled in standby.
     - serious
     - A kit clock gate (sg13g2_lgcp_1) stops every flip-flop clock but the EN
       flip-flop's while the macro is idle, and precharge is held on.
     - standby bench at ff, 1.32 V, 125 C with the clock running (the row's
       figure) and stopped, VDD and VDDA apart. In the CI run of commit
       8e9c5fb (2026-12-25): idd_ua = 8.91 with the clock running (VDD
       7.75, VDDA 1.16) and 7.26 with it stopped, against 10 uA.
   * - DR4
     - A plain checkerboard cannot see an aliased address bit, because word k
       holds data set by its parity alone.
     - serious
     - The macro bench runs a 64-cycle march: ascending write, ascending read
       each followed by a write of the inverse, descending read.
     - Unit test of the march against an ideal memory with each address bit
       stuck low (tests/test_readback.py, all four bits caught). One
       64-cycle march at tt outside CI, on a copy with a_q[3] tied low at
       the row decoder: read_errors = 128, half of the 256 bits read in the
       march, where the unaltered macro read 0 at every corner (`signoff sim
       signoff/forbit.toml macro --corner tt -j 1` on that copy, 2026-12-25).
   * - DR5
     - An RC sized at nominal is 8 ns at the row's corner, and a word line
       that falls late meets precharge while still above the access
       threshold.
     - serious
     - Kit rhigh and cap_cmim sized for 5.0 ns at ss, -40 C and wcs, pulse of
       half the period from one delayed clock, we_en held until precharge,
       precharge 3 ns or more after wl_en falls. Written is judged by reading
       the far-end cell back, both polarities, with tau inside 4.75 to
       5.25 ns.
     - wl_rc at ss, -40 C. tau_ns = 5.04 and written = 1 (`signoff sim
       signoff/forbit.toml wl_rc --corner ss`, 2026-12-25). A run of the
       same bench on a copy with precharge and the end of we_en moved up to
       the falling edge of wl_en also printed written = 1, because the cell
       is already flipped when precharge starts, so the 3 ns gap is kept as
       margin.
   * - DR6
     - A standby bench that starts from an unwritten array can leave every cell
       at its trip point, drawing milliamperes.
     - serious
     - Every current or data bench writes the cells first, and its post step
       prints no figure if any storage node lies between 0.2 and 0.8 of the
       supply when its window opens.
     - Unit test of the mid-rail check (tests/test_readback.py). A run of
       the standby bench at ff, 125 C on a copy with neither the pre-write
       nor the power-up state of the array did not trip the check: the
       operating point had already settled every cell to a rail, and the
       copy printed 8.52 uA (2026-12-25). The check is therefore shown by
       its unit test alone.
   * - DR7
     - Nine 64-cycle macro runs do not fit a 30-minute CI.
     - serious
     - Only the function rows run 64 cycles; access, power and standby run 6
       to 31 cycles. Transients use KLU and save only the nodes that a
       measure needs.
     - One 64-cycle march at ss took 2,090 s of CPU time in ngspice
       (`signoff sim signoff/forbit.toml macro --corner ss -j 1`, 2026-12-25,
       with five other macro runs sharing the 8 cores), so the function
       row alone, five such runs side by side, takes about 35 minutes of the
       CI. The wall time of the whole CI is given with the results in the
       README.
   * - DR8
     - The error-probability budget leaves out the cell's read-current
       mismatch, which alone gives 3.8e-8 at the plan's floors.
     - serious
     - The model adds the read-current sigma and the replica spread, and the
       differential budget at sae rises to 170 mV.
     - Model unit test with the worked answer 3.8e-8 (tests/test_model.py).
       In the model grid (`make model-grid`, commit ca6268a, 2026-12-25) the
       worst point was ss, 1.08 V, -40 C: dV = 800 mV at sense enable,
       sigma_os = 11.9 mV, noise 46.4 mV (an estimate from .noise), s_I =
       6.1%, sigma_rep = 13.6 mV, P_err = 1.6e-30 per bit.
   * - DR9
     - In the retention revision, an access while VDDA is still low flips the
       whole row.
     - moderate
     - The retention revision adds a VDDA-ready input that holds wl_en low.
       No change in this revision, which has no retention mode.
     - Open: belongs to the retention revision.
   * - R1
     - The clock gate latched the registered EN, so the first access after
       standby was blocked and lost.
     - serious
     - The clock gate's enable is the EN input itself, which its latch holds
       while CLK is high.
     - The events testbench writes word 5 in the first
       cycle after two standby cycles, then reads it in the first cycle
       after one more, and prints read_errors = 0 at tt (row
       standby_exit_and_reset, `signoff sim signoff/forbit.toml events
       --corner tt`). The sequencer's Icarus testbench also accesses in the
       first cycle after EN rises.
   * - R2
     - A reset during a write clears the address before the word line falls,
       so word 0 can take another word's data.
     - serious
     - RST_N lowers wl_en, we_en and sae at once and clears the address, data
       and WE registers only after the word line has fallen.
     - The events testbench resets during a write to
       word 15 and during a read of word 5; words 0 and 5 read back intact,
       read_errors = 0 at tt (row standby_exit_and_reset).
   * - R3
     - Clock buffers that the flow adds can delay the address against wl_en,
       and neither setup nor hold slack compares them.
     - serious
     - The macro benches simulate the routed netlist, clock tree included.
       After the flow, one OpenSTA session holds each a_q bit to settle
       before wl_en by the decoder's delay at that corner plus 0.2 ns
       (0.238 ns at ss, 1.08 V, 125 C and 0.101 ns at ff, 1.32 V, -40 C,
       t_decoder_ns of the sequencer_timing bench on the routed netlist). A
       first cut that took the decoder's ss budget of 0.3 ns at both corners
       missed by 0.20 ns at the fast corner (note "Address check margin").
     - sequencer_flow: address_slack_slow_ns = 0.3805, address_slack_fast_ns
       = 0.0460, so setup_slack_ns = 0.0460 (`make sequencer`, 2026-12-26),
       after a third word-line delay cell was added and the clock tree was
       kept off the delay chain. On the same netlist sequencer_timing gave
       t_addr_setup_ns = 0.344 at ff and 0.695 at ss (`signoff sim
       signoff/forbit.toml sequencer_timing --corner ff` and `--corner ss`,
       2026-12-25).
   * - R4
     - Precharge started 13 delay cells after wl_en fell, 7.6 ns at ss,
       1.08 V, 125 C, so it lasted 1.1 ns at 50% duty and vanished with CLK
       high for 11 ns. With CLK high for 12 ns, 3 of 8 reads returned the
       word of the read before.
     - serious
     - Precharge starts two delay cells after wl_en falls, enough for the
       near end of the word line to fall first (note "Precharge lost at a
       long clock phase").
     - Own row precharge_window (sequencer_timing at ss, 125 C, at least
       3 ns): 7.37 ns. Own rows reads_at_60_percent_duty and
       cells_kept_at_60_percent_duty (duty testbench, the access sequence
       with CLK high for 12 ns at ss, 1.08 V, 125 C): read_errors = 0 and
       cell_errors = 0 (`signoff sim signoff/forbit.toml duty --corner ss
       --at temp=125`, commit 534bc5a, 2026-12-25).
   * - R5
     - The march sampled Q 18 ns after the rising edge, so a read valid only
       after 6 ns passed the function rows.
     - moderate
     - Q is sampled 6 ns after each rising edge, the specification's access
       limit, in every macro testbench.
     - Rows function_typical and function: 0 bits read wrong with the 6 ns
       sample at all five corners, with the extracted column (CI run of
       commit d506f7c, 2026-12-25).
   * - R6
     - The Icarus testbench's own ordering failures were required but never
       printed or judged, so sequencer_reset stayed met when they failed.
     - serious
     - The reset bench prints them as ordering_failures, held to 0 by the
       own row sequencer_ordering.
     - Planted fault sae_on_writes (sense enable gated by the registered EN
       in place of the registered read): a patched copy printed
       ordering_failures = 7 (`python3 -m measure.icarus rtl`), and the
       [[fault]] entry failed the row sequencer_ordering in the CI run of
       commit d506f7c.
   * - R7
     - Every write of the power testbench put back the word's power-up
       state, so active_uw left out the write current.
     - moderate
     - Each write of the power sequence now writes the inverse of its
       word's power-up state, so all 16 cells flip.
     - Row active_power; unit tests of the power arithmetic with unequal
       supplies and of the averaging window (tests/test_supply.py).
   * - R8
     - Eight testbenches fed no row, so CI never ran them.
     - serious
     - Own rows decoder_one_hot, column_read_write, replica_differential
       (170 mV, the budget of the bitline differential), sense_offset_sigma
       (15 mV over 30 samples), cell_read_current (15 uA at ss, -40 C),
       precharge_window and address_setup (0.2 ns), and stretch rows hold_snm
       and write_snm, for which the architecture names no budget.
     - The rows run in every CI. Working runs at every corner of
       decoder, column_rw and replica, and cell_current at ss (32.8 uA),
       met their bounds (commit 534bc5a, 2026-12-25).
   * - R9
     - The measurement tests missed the power arithmetic, the 50% threshold
       of the access time, the worst-pick in both orders, a bad currents
       file beside a valid cells file and the stimulus clock edges.
     - moderate
     - Tests with known answers for each (tests/test_supply.py,
       tests/test_edges.py, tests/test_readback.py).
     - pytest in every CI run.
   * - R10
     - Neither README command installed the Python packages, and the demo
       ran the 64-cycle march for about half an hour.
     - moderate
     - make builds a virtual environment from requirements.txt (numpy 2 or
       newer for numpy.trapezoid, pytest) ahead of every target, make demo
       runs the 6-cycle access sequence and prints its words, and make march
       keeps the march.
     - The README gives each command's run time from its runs.
   * - R11
     - The far-end write testbench typed its own control edges and called
       them the sequencer's.
     - serious
     - wl_rc now drives the column from the synthesised sequencer through
       the macro's control drivers, with the replica word line through the
       same RC, so sense enable follows the slow word line.
     - Row far_end_write: written = 1, tau_ns = 5.04 at ss, -40 C
       (`signoff sim signoff/forbit.toml wl_rc --corner ss`, commit 534bc5a,
       2026-12-25).
   * - R12
     - The whole CI took 160 CPU-minutes, most of it in the five 64-cycle
       marches, against a budget of 150 with the extracted column still to
       come.
     - serious
     - The 13-cell gap chain of R4 switched 26 times a cycle and forced
       small timesteps through most of the clock's low phase. The first
       70 ns of the access testbench at ss, 125 C, run by hand with ngspice's
       rusage, took 3,993 transient iterations at 820 timepoints (71 s) with
       the first-cut sequencer of commit d8b89e3, and 2,126 iterations at 457
       timepoints (37 s) with two cells. The march at tt then took 850 s of
       CPU in place of 1,953 s.
     - The CI run of commit d506f7c (clean clone, empty HOME, extracted
       column in every macro testbench) took 7,781 s of CPU time (129.7
       minutes, user plus sys) and 1,209 s on 8 cores.
   * - R13
     - d_q loaded on every enabled cycle, so d and d_n at the write drivers
       moved after precharge had let the bitlines go and pushed them by 48 to
       63 mV in the direction of D. The march never reads against a moving D.
     - serious
     - D is registered on writes only (a multiplexer ahead of each data
       flip-flop holds it on reads). The access sequence ends with solid
       words read right after a write of their complement, with D held at
       that complement through the read.
     - Own rows reads_after_complement (every corner) and
       reads_after_complement_slow_hot (ss, 1.08 V, 125 C), 0 bits wrong;
       the directed Icarus testbench checks d_q against the last written
       word through reads, and the cocotb bench loads its d_q model on
       writes only. In the CI run of commit c95bb63, 2026-12-26: 0 bits wrong
       at tt, ff, sf and fs and at ss, -40 and 125 C; the least differential at
       sae over those reads 301.9 mV (sf).
   * - R14
     - sae followed the replica detector through the sequencer's AND4 and a
       buf_8, 0.49 ns at ss, 125 C, so the sense amplifiers saw 0.70 to
       0.99 V, and rwl led a real word line by 50 to 110 ps.
     - serious
     - The sequencer gives a read window only. sae comes from the leaf
       sae_driver beside the replica bitline: a skewed detector inverter, a
       NAND2 with the read window and a 28 um inverter into the 16 sense
       amplifiers. The replica column has 12 active cells, and rwl carries
       them and the wire of 16 columns (note "Sense enable set by the
       replica").
     - Own rows sense_differential and sense_differential_ceiling (least and
       greatest differential at sae over the 16 columns and every read of
       the access bench, 170 to 500 mV, every corner),
       sense_enable_after_detector (at most 0.15 ns at ss, 125 C),
       replica_differential and replica_word_line_match (replica bench at
       every corner and at ss, 125 C). In the CI run of commit c95bb63,
       2026-12-26: 301.9 to 438.0 mV at sae over every corner and ss, 125 C;
       sae 0.130 ns after the detector at ss, 125 C; the replica bench 307.2 to
       421.0 mV, and rwl 5.0 to 15.2 ps after a real word line.
   * - R15
     - The routed sequencer netlist had no wire capacitance, and the undrawn
       wires (rbl_done, the a_q and d_q buses, out and outb) had no estimate.
     - moderate
     - scripts/netlist_spice.py adds one grounded capacitor a net from the
       flow's SPEF (89 nets, 339.7 fF), and spice/forbit.spice carries
       estimates at 0.2 fF/um for the read window, the address and data
       buses and the sense outputs (note "Wire load of the sequencer and
       the undrawn wires"). rbl_done now stays beside the detector.
     - Unit tests of the SPEF reading (tests/test_netlist_spice.py). The
       access and sequencer_timing rows run on the loaded netlist in every
       CI. In the CI run of commit c95bb63, 2026-12-26: access_time 3.08 and
       3.28 ns at ss, -40 and 125 C (3.08 ns at 125 C on the same bench before
       the wire loads, commit 2735a51); decoder_delay_slow 0.269 ns,
       decoder_delay_fast 0.112 ns, which raised the delays typed into the
       flow's address check to 0.28 and 0.12 ns.
   * - R16
     - The sequencer timing testbench stood two delay cells and a latch in
       for the replica column, and five of its figures had no row.
     - moderate
     - The testbench drives the real replica column from the row decoder's
       rwl, and its sae drives the 16 sense amplifier loads.
     - Own rows word_line_width (9.5 to 11.9 ns), precharge_gap, reset_order,
       read_window_lead, sense_enable_before_precharge, write_enable_on_writes,
       sense_enable_on_reads, standby_quiet, decoder_delay_slow and
       decoder_delay_fast, and stretch rows on the clock-to-wl_en and reset
       delays, all met in the CI run of commit c95bb63, 2026-12-26 (reset_order
       0.522 ns, read_window_lead 0.131 ns at ff).
   * - R17
     - The offset testbench ran tt, ss and fs, fed the amplifier from ideal
       DC through 1 MOhm onto 18 fF without the write driver, and
       benches/model_dc.sp joined the bitcell and the replica column through
       a controlled source.
     - moderate
     - The offset testbench sets its differential on the extracted column's own
       bitlines through 1 MOhm, with the column's write driver and its d input
       switching 0.2 ns before sae, at tt, ss and sf. benches/model_dc.sp
       sweeps the bitcell and the replica column each from its own source.
     - sense_offset_sigma over 30 samples in the CI run of commit c95bb63,
       2026-12-26: 9.62 mV (tt), 8.69 mV (ss), 9.44 mV (sf), against 15 mV. The
       late d edge moves the mean by about 40 mV and not the sigma.
   * - R18
     - The model's agreement row cannot tell a good model from a bad one.
     - serious
     - The model bench reads through the macro's own control block (the
       routed sequencer with its wire, the drivers, the row decoder and the
       wire estimates, generated once for the macro and the benches), with
       fifteen column peripheries on pre_n, we_en and sae. A second
       extracted column, whose sense amplifier stays off, gives the
       differential without the latch's kick-back. The word-line edges are
       fitted through their 50% and 90% points, where the access devices
       conduct. The fit through 10% and 90% ran 30 ps ahead of the driver at
       50% and put the model 15% low at 100 and 200 ps.
     - Own rows model_dv_100ps, model_dv_200ps and model_dv_400ps (dV at fixed
       delays after the word line's 50% point), model_sense_enable_time
       (each within 10% at every corner) and model_access_agreement (within
       10% of the transistor read at ss, -40 and 125 C). In the CI run of
       commit 13fc2f6, 2026-12-26: 7.65% at 100 ps (ss), 3.23% at 200 ps (ff),
       5.08% at 400 ps (tt), 1.76% on sae (ss), 4.63% and 5.75% on access at
       -40 and 125 C, and model_agreement 5.71% (9.08% before). The model
       grid of the same day (125 points, five corners) met all of them:
       worst 7.65% at 100 ps, 3.23% at 200 ps, 6.12% at 400 ps and 6.29% on
       access. With
       the cell current scaled by 1.23 in the model alone, re-evaluated
       outside the bench on the ss run, dV at sae moves by 14.9%, inside the
       specification's 15%, and at 200 ps by 21.2%, so the fixed-time rows
       catch it. A bitline capacitance 1.23 times too large moves 200 ps by
       19.2%.
   * - R19
     - The model's noise term comes from a latch held at its trip point.
     - moderate
     - .noise is taken just after sae rises, with the latch nodes held at
       their reset level and the inputs at the precharge level, integrated
       up to 1 / (2 t_sense) (note "Sense amplifier noise at the sensing
       phase"). The error probability is printed with its z and every sigma,
       and again with each sampled sigma at its 95% confidence limit, which
       is the figure quoted as a bound.
     - Unit tests of the band integral and of 4kT gamma/gm on known numbers
       (tests/test_noise.py). Own rows model_noise_hand_check (.noise within
       a factor of two of the hand figure at every corner) and
       model_error_bound (at most 1e-9 at every corner), met in the CI run
       of commit 13fc2f6 (1.51 to 1.72 times, bound 1.2e-21 at ss). In the
       model grid:
       noise 0.56 to 1.38 mV rms against 24 to 47 mV before, 1.51 to 1.75
       times the hand figure, and the bound at most 1.2e-21 per bit (ss,
       1.08 V, -40 C, z = 9.48).
   * - R20
     - Sixteen abutted columns fail DRC at every seam.
     - serious
     - The tie's P+ diffusion runs to the column's edges, its implant
       0.03 um beyond them, so abutted ties merge (note "Tie implant at
       column seams"). The array of sixteen columns and the replica column
       is one drawn block with its own DRC and LVS (signoff/array.toml).
     - Three abutted columns in the kit's maximal deck: 24 pSD.b errors
       before, none after (2026-12-27). The array passes the kit's main and
       maximal decks and LVS (2,075 devices, 74 ports) in signoff/array.toml,
       CI run of commit 2318c1a, 2026-12-27.
   * - R21
     - Neighbouring columns couple more than a column's own bitlines.
     - moderate
     - Every macro bench simulates the array extracted as one block, with
       the coupling between columns. The array's own testbench reads solid
       words after their complement through the drawn array and decoder at
       every corner and at ss, 1.08 V, 125 C.
     - Rows array_solid_reads and array_sense_differential (at least
       170 mV) of signoff/array.toml, and the march and access rows of the
       macro on the extracted array. In the CI run of commit 2318c1a,
       2026-12-27: 0 bits wrong in every run, 274.1 mV least on the array's
       own testbench (sf) and 285.4 mV at ss, 125 C, and 272.5 mV least
       and 486.3 mV greatest in the marches. On the extracted array the
       solid words give about 80 mV less differential than the
       checkerboard in the middle columns (access bench at ss, 1.08 V,
       -40 C: about 305 against 385 mV), and the edge columns' bitlines
       differ by 5.3% (column 0) and 1.1% (column 15) in wiring.
   * - R26
     - The replica bitline couples into column 15.
     - serious
     - The replica column is drawn mirrored, with rbl on its far side and a
       static vdda line towards blb of column 15, and is extracted with the
       core as part of the array.
     - In the drawn array rbl couples 0.037 fF to blb of column 15 (its
       extraction beside the core, 2026-12-27). Solid words read right at
       column 15 in every run of the array's testbench and of the march, CI
       run of commit 2318c1a, 2026-12-27.
   * - R22
     - The README lost its table of results.
     - minor
     - The README's results section opens with a table of the
       specification's rows, naming the run.
     - The README opens with the table, from the CI run of commit c95bb63,
       2026-12-26.
   * - R23
     - The whole CI took 175 to 212 CPU-minutes against a budget of 150.
     - moderate
     - The march at tt was traced with ngspice's rusage (a copy of its run
       deck on commit 2735a51 with `rusage all` after the run, 2026-12-26).
       Of its 1,545 s, 1,420 s is matrix load, the evaluation of about 4,000
       PSP
       devices at each of 63,741 iterations (4.5 a timepoint, 25% of
       timepoints rejected on truncation error, none on the iteration
       limit). No event of the cycle stands out: 69 accepted timepoints
       follow each rising edge and 74 each falling edge, one a nanosecond
       elsewhere. The one waste found was the operating point, whose first
       Newton solve always stops at a singular matrix on the PSP noise nodes
       before gmin stepping: the macro testbenches now skip that solve
       (noopiter), which gave the same transient, iteration for iteration,
       and 44 s less CPU on the access testbench at tt. A doubled trtol cut
       iterations by 21% but moved sae by 5 ps and the differential by
       10 mV, and looser vntol and abstol saved 2 to 3%, so neither was
       taken.
     - The whole CI of the CI run of commit c95bb63, 2026-12-26: 13,639 s of
       CPU time (227 minutes) and 2,123 s on 8 cores, over the budget of 150
       minutes and the aim of 30; ci_cpu_time stands in the pending list with
       these figures. Own rows at ss now take the temperatures of the locked
       rows' runs, so no bench is run twice at ss, -40 C.
   * - R24
     - A 150 mV floor for the differential at sae lies below the rows already
       met and the error budget.
     - serious
     - The floor is 170 mV and the ceiling 500 mV.
     - Own rows sense_differential and replica_differential hold both.
       Met in the CI run of commit c95bb63, 2026-12-26: least 301.9 mV,
       greatest 438.0 mV.
   * - R25
     - The sequencer's gates cannot bring sae within 0.15 ns of the
       detector.
     - serious
     - sae comes from the NAND2 and inverter beside the detector, gated by an
       early read window; the access budget is 3.2 ns.
     - Own row sense_enable_after_detector. 0.130 ns at ss, 1.08 V, 125 C in
       the CI run of commit c95bb63, 2026-12-26.
   * - R27, R28
     - Retention can start under an open word line, and a 2 uA retention
       goal cannot be met with VDD at its level.
     - serious, moderate
     - Open: the retention mode is a later step of the revision.
     - Open.
   * - R29
     - The plan's model section gave the replica four active cells, while
       the built replica column has twelve.
     - minor
     - The architecture's model section gives twelve. The model bench takes
       the ratio of replica to cell current from its own DC runs.
     - The model bench prints replica_cells, the replica current over one
       cell's: 12 at tt, 27 C and 12.0011 at tt, 125 C (`signoff sim
       signoff/forbit.toml model --corner tt`, 2026-12-26). The replica
       spread term of the error probability is scaled by it.
   * - R30
     - The sense offset bench raised d 0.2 ns before sae, which the macro no
       longer does on a read.
     - moderate
     - d is held low through the whole decision, sae fires at 0.1 ns, and
       each search step takes the sign of the latch's own split at 3 ns (note
       "Sense offset with d held still"). The old steps read out - outb at
       2.5 ns, when near the trip point both outputs were still low, which
       had widened the spread at fs.
     - sense_offset_sigma over 30 samples, `signoff sim` at each corner,
       2026-12-26: mean 4.15, 3.15, 4.13, 3.19 and 7.14 mV and sigma 10.08,
       8.98, 10.33, 9.10 and 10.73 mV at tt, ss, ff, sf and fs, against
       46.28 and 42.64 mV of mean and 9.62 and 14.51 mV of sigma at tt and
       fs before. The CI run of commit b0aeab2, 2026-12-26, gave the same
       sigmas, 10.73 mV at fs the widest.
   * - R31
     - The CI cannot finish on a two-core host.
     - serious
     - The access bench runs at ss alone, the sense window comes from the
       march, runs whose length or tolerance sets no figure are shortened,
       and the tests and configurations run side by side (note "CI run CPU
       time").
     - The CI run of commit b0aeab2 on a clean clone pinned to two cores,
       2026-12-26: SIGNOFF PASS on both configurations, 16,884 s of CPU time
       (281 minutes) and 2 hours 26 minutes. Not met: the budget of 170
       CPU-minutes, and CI's 120 minutes on a two-core host. The five
       marches took 160 CPU-minutes, 32 each. ci_cpu_time stands in the
       pending list.
   * - R32
     - Taking the sense window from the march would judge it on the easy
       pattern.
     - serious
     - The march gains five cycles: 0xFFFF read from word 0 right after 0x0000
       is written to word 15, and 0x0000 read from word 15 right after
       0xFFFF is written to word 1, with D held at the complement through
       each read. It prints the least and greatest differential at sae over
       every column and read of both patterns, and the reads after a
       complement on their own.
     - Own rows sense_differential, sense_differential_ceiling and
       reads_after_complement at tt, ff, sf and fs from the march, and their
       _slow rows from the access bench at ss, -40 and 125 C. Unit tests of
       the sequence and the figures (tests/test_march.py). In the CI run of
       commit b0aeab2, 2026-12-26: 0 bits wrong in every march and in every
       read after a complement, least differential 301.3 mV (sf) and greatest
       438.7 mV (ff), against 301.9 and 438.0 mV on the access bench before.
   * - R33, R34
     - The mid-rail guard of the cell checks fails at the retention voltage,
       and the retention faults first proposed cannot be caught.
     - serious, serious
     - Open: the retention mode is a later step of the revision.
     - Open.
   * - R35
     - The sequencer does not fit under the row decoder.
     - serious
     - Open: the sequencer becomes a strip under the whole macro when the
       macro is assembled; the wire estimates still follow the earlier
       floorplan.
     - Open.
