.. ============================================================================
.. datasheet.rst  Forbit 16 x 16 SRAM macro datasheet
.. ============================================================================

==========================================
Forbit 16-word by 16-bit SRAM, IHP SG13G2
==========================================

1. Description
==============

Forbit is a single-port 6T SRAM macro of 16 words of 16 bits on IHP SG13G2
sg13_lv devices. It holds the fault records and trim shadow values of a
power-management sequencer, and writes and reads from 1.08 to 1.32 V and from
-40 to 125 C at a 50 MHz clock, with access under 6 ns. Every block is
transistors: the leaf cells are xschem schematics, the levels above them are
hand-written SPICE, and the access sequencer is SystemVerilog on the kit's
standard cells, simulated as their transistor netlists.

The array has one word a row and no column multiplexer. A read opens one word
line for the high phase of CLK. A replica column at the far end of the word
lines discharges its bitline through twelve cells that always read 0. A
skewed inverter on it is the detector, and a NAND2 and an inverter beside it
drive sense enable into the 16 sense amplifiers once the sequencer's read
window is open, so the sense point follows the cell current over process,
supply and temperature and the amplifiers fire at 170 to 500 mV of bitline
differential. A write drives both bitlines of every column from
cross-coupled drivers while the word line is high and until precharge
starts. D is registered on writes only, so the write drivers hold still
while a read's bitlines float.

::

            A[3:0] D[15:0] WE EN RST_N CLK
                        |
              +---------v----------+  a_q[3:0]  +-------------+  WL[15:0]
              |  sequencer (SV on  |----------->| row decoder |-----------+
              |  sg13g2 std cells) |  wl_en     | predecode + |           |
              +--+----+-------+----+----------->| NAND3 + INV |   +-------v-------+  RWL  +-----------+
                 |    |       |                 +-------------+   | 16 x 16 array |<------| replica   |
           pre_n |  we_en     | read_window                       | of bitcells   |       | column,   |
                 |    |       |                                   | (VDDA)        |       | detector, |
                 |    |       |                                   +-------+-------+       | sae driver|
                 |    |       +---------------------------------------------------------->| VDDA cells|
                 v    v                                                                   +-----+-----+
              +--------------------------------------------------------+  BL/BLB x 16         | sae
              | 16 column peripheries: precharge and equalizer,        |<---------------------+
              | cross-coupled write driver, latch-type sense amplifier |
              +---------------------------+----------------------------+
                                          | out/outb x 16
                                  +-------v--------+
                                  | 16 output      |----> Q[15:0]
                                  | latches        |
                                  +----------------+

2. Ports
========

The macro has the ports below. Every input is registered on the rising edge
of CLK.

=======  =========  ======================================================
Port     Direction  Description
=======  =========  ======================================================
CLK      input      Clock, 50 MHz nominal, 50% duty cycle
RST_N    input      Asynchronous reset of the sequencer, active low
EN       input      Access enable, low holds the macro in standby
WE       input      Write when high, read when low
A[3:0]   input      Word address
D[15:0]  input      Write data
Q[15:0]  output     Read data, held until the next read
VDD      supply     Periphery and sequencer, 1.08 to 1.32 V
VDDA     supply     Bitcells and replica cells, equal to VDD in this revision
VSS      supply     Ground
=======  =========  ======================================================

3. Timing
=========

3.1 Cycle
---------

A cycle starts at the rising edge of CLK, at which EN, WE, A and D are
registered. The diagram shows a read of word k, a write of word j and a
standby cycle. Precharge is on while pre_n is low. It stops at the rising
edge of an enabled cycle and stays on through standby. The word line follows
the high phase of CLK, three delay cells late, so that the address has settled
through the decoder first. In a read the sequencer opens the read window
with the word-line phase, ahead of the word line itself. Sense enable rises
once the replica bitline has crossed its detector (rbl_done) inside that
window, and falls when the window closes with the word line. Precharge
returns two delay cells after the word line has fallen, and the write drivers
(we_en) stay on until then. Q changes once the sense amplifiers have latched
and holds until the next read. The data registers load only in a write.

::

    CLK       __/~~~~~~~~~~~\___________/~~~~~~~~~~~\___________/~~~~~~~~~~~\___
    EN        ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____________________
    WE        _____________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
    A, D      X=== k ==============X===== j, data =========X==== any ===========
    pre_n     __/~~~~~~~~~~~~~~~~\______/~~~~~~~~~~~~~~~~\______________________
    wl_en     ____/~~~~~~~~~~~\___________/~~~~~~~~~~~\_________________________
    read_win  ___/~~~~~~~~~~~~\_________________________________________________
    rbl_done  ______/~~~~~~~~~~~~\_________/~~~~~~~~~~~~~~\______________________
    sae       _______/~~~~~~~~\_________________________________________________
    we_en     ____________________________/~~~~~~~~~~~~~~\______________________
    Q         == old ===X=== word k ============================================

3.2 Clock and inputs
--------------------

The clock limits below are those that the runs support. The setup and hold
times of the inputs are the constraints of the sequencer's flow, met at its
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate.

======================  =======  ====================================================
Parameter               Value    Run
======================  =======  ====================================================
Clock period            20 ns    Every macro testbench (50 MHz)
CLK high time, minimum  10 ns    Every macro testbench
CLK low time, minimum   8 ns     duty bench, CLK high for 12 ns at ss, 1.08 V, 125 C
Input setup to CLK      5 ns     Flow constraint, register setup slack 2.90 ns
Input hold after CLK    2 ns     Flow constraint, hold slack 1.09 ns
RST_N low pulse         3 ns     events bench, resets 3 ns long in a write and a read, tt
Precharge window        7.03 ns  sequencer_timing at ss, 1.08 V, 125 C, 50% duty
======================  =======  ====================================================

The flow figures and the precharge window are from the CI run of section 4. The clock high time sets the word-line pulse, so a
shorter high time than 10 ns has not been run. The low time holds the
precharge window, which stays above the 3 ns that the bitlines need with CLK
high for 12 ns. The address must also settle through the decoder before the
word line rises. The flow checks that a_q settles before wl_en by the
decoder's delay plus 0.2 ns (0.28 ns at the slow corner and 0.12 ns at the
fast one, which the rows decoder_delay_slow and decoder_delay_fast hold the
transistors to), and the routed sequencer passes with 0.330 ns to spare at
the slow corner and 0.022 ns at the fast one.

3.3 Sense timing
----------------

Sense enable is set by the replica column. Its twelve active cells discharge
the replica bitline about twelve times as fast as one cell discharges a
bitline, so the replica crosses its detector at roughly a twelfth of the
swing, about 130 to 160 mV of bitline differential. The detector is a skewed
inverter (PMOS 4 um, NMOS 0.5 um) that trips early on the falling replica
bitline, and the sae driver (a NAND2 with the read window, then a 28 um
inverter at 0.14 um) carries the edge into the 242 fF of the 16 sense
amplifiers and the sae wire. The replica word line carries the twelve
active cells and a Metal3 line over the 16 columns, 28.2 fF of wire in the
drawn array against the 26 fF estimate that the replica bench still uses, so
it rises like a real word line.

The table below gives the least and greatest differential at sae over every
column and read on the extracted array, from the march at tt, ff, sf and fs
(both checkerboards and two solid words read right after writes of their
complement, 34 reads) and from the access bench at ss (seven reads), with the
delay from the detector's output to sae and the access time from the access
bench, and the replica word line's 90% point after a real word line's from
the replica bench, which still runs the schematic replica column. All
figures are from the CI run of section 4. The access bench runs only at ss,
where access is judged.

==================  =================  ================  ===============  ===========
Corner              Differential, mV   sae after         rwl lag, ps      Access, ns
                                       detector, ns
==================  =================  ================  ===============  ===========
tt, 1.2 V, 27 C     333.0 to 443.4     not run           10.1             not run
ss, 1.08 V, -40 C   294.1 to 391.8     0.142             8.0              3.13
ss, 1.08 V, 125 C   277.1 to 369.8     0.138             12.8             3.35
ff, 1.32 V, -40 C   366.0 to 486.3     not run           7.0              not run
sf, 1.08 V, -40 C   272.5 to 365.9     not run           5.0              not run
fs, 1.08 V, 125 C   312.9 to 413.4     not run           15.2             not run
==================  =================  ================  ===============  ===========

The differential is least at sf and at ss, 125 C, where the cell current is
least against the driver's delay, and greatest at ff, where each picosecond
after the detector adds about 4 mV. On the extracted array the coupling
between neighbouring bitlines spreads it: a checkerboard, whose neighbours
discharge the opposite line, gains about 40 mV, and a solid word loses about
20 mV, so that in the access bench at ss, -40 C the middle columns sense
about 385 mV on a checkerboard and about 305 mV on a solid word. The window
stays 102 mV above the floor of 170 mV and 14 mV under the ceiling of
500 mV, the latter at ff on a checkerboard. On the access bench at ss, the
row sense_enable_after_detector gives 0.138 ns at 125 C.

4. Electrical characteristics
=============================

The table gives every row of the specification with its limit, the figure,
the corner at which the figure was taken and whether it comes from the model,
the schematic or the extracted layout. Every figure is from the CI run of
commit 2318c1a on 2026-12-27 (``.ci/run`` on a clean clone with an empty
HOME, ``signoff run`` on all four configurations), where the figure is the
worst over the corners and samples that the row names. "Extracted" means
that the drawn array (sixteen columns and the replica column) as extracted
by Magic (capacitance only, coupling between columns included), or the drawn
column in the benches of a single column, was simulated with every other
block on its schematic and the sequencer as its routed transistor netlist
with the flow's wire capacitance. Every row below was met in that run, and
its verdict was SIGNOFF PASS for every configuration.

=======================  ======================  =====================  ==================  =========  ================
Row                      Limit                   Where                  Figure              Source     Status
=======================  ======================  =====================  ==================  =========  ================
function_typical         0 bits read wrong       tt, 69-cycle march     0 bits              extracted  met
function                 0 bits read wrong       all five corners       0 bits at each      extracted  met
access_time              at most 6 ns            ss, 1.08 V, -40/125 C  3.35 ns at 125 C    extracted  met
read_snm                 at least 50 mV          every corner, 1.08 V,  125.2 mV at ff      schematic  met
                         (mean - 3 sigma, 30)    125 C
write_margin             at least 200 mV         every corner, 1.32 V,  399.7 mV at sf      schematic  met
                                                 -40 C
far_end_write            written through 5 ns    ss, 1.08 V, -40 C      written, tau        extracted  met
                         RC                                             5.05 ns
active_power             at most 300 uW          tt, 50 MHz             171.1 uW            extracted  met
standby_current          at most 10 uA           ff, 1.32 V, 125 C      8.83 uA             extracted  met
model_agreement          within 15%              every corner           5.71% at ss         model      met
sequencer_bench          0 failed checks         RTL, cocotb            0 of 149,770        RTL        met
sequencer_reset          0 unknown outputs       RTL, Icarus            0 bits              RTL        met
sequencer_routing        0 violations            flow                   0                   flow       met
sequencer_setup          slack at least 0        slow and fast, 5%      0.022 ns            flow       met
sequencer_hold           slack at least 0        slow and fast, 5%      1.086 ns            flow       met
retention_voltage        at most 600 mV          tt, 125 C, mean +      149.0 mV            schematic  stretch, met
                                                 3 sigma of 30
read_error_probability   below 1e-9 per bit      worst corner           5.9e-35 at ss       model      stretch, met
column_area              reported                drawn column           287.20 um2          layout     reported
=======================  ======================  =====================  ==================  =========  ================

The access time at ss, 1.08 V, 125 C is 3.35 ns, within the specification's
6 ns but over the architecture's budget of 3.2 ns for this revision (3.13 ns
at -40 C). It stands in the pending list. The column's area is its bounding
box, which includes the 0.03 um of tie implant that reaches past each edge
into the neighbour; the pitch stays 3.6 um. The read error probability is the
model's Gaussian figure, and section 5 gives the bound with its sigmas.

The project's own rows, from the same run, hold the blocks to the budgets of
the architecture (section 5, Budgets, and section 10).

================================  =========================  =====================  ==================
Row                               Bound                      Where                  Figure
================================  =========================  =====================  ==================
standby_exit_and_reset            0 bits read wrong          tt                     0 bits
sequencer_ordering                0 outputs wrong            RTL, Icarus            0 of 246
reads_after_complement            0 bits read wrong          tt, ff, sf, fs         0 bits
reads_after_complement_slow       0 bits read wrong          ss, -40 and 125 C      0 bits
sense_differential                170 to 500 mV, least       tt, ff, sf, fs         272.5 mV at sf,
                                                                                    366.0 mV at ff
sense_differential_slow           170 to 500 mV, least       ss, -40 and 125 C      277.1 mV at 125 C
sense_differential_ceiling        at most 500 mV, greatest   tt, ff, sf, fs         486.3 mV at ff
sense_differential_ceiling_slow   at most 500 mV, greatest   ss, -40 and 125 C      391.8 mV at -40 C
sense_enable_after_detector       at most 0.15 ns            ss, 1.08 V, 125 C      0.138 ns
replica_differential              170 to 500 mV              every corner           307.2 mV at sf,
                                                                                    421.0 mV at ff
replica_differential_slow_hot     170 to 500 mV              ss, 1.08 V, 125 C      312.8 mV
replica_word_line_match           -30 to 30 ps               every corner           5.0 to 15.2 ps
replica_word_line_match_slow_hot  -30 to 30 ps               ss, 1.08 V, 125 C      12.8 ps
precharge_window                  at least 3 ns              ss, 1.08 V, 125 C      7.03 ns
address_setup                     at least 0.2 ns            ff, ss                 0.342 ns at ff
word_line_width                   9.5 to 11.9 ns             ss, -40 and 125 C      9.89 ns
precharge_gap                     at least 0.3 ns            ff                     0.573 ns
reset_order                       at least 0.2 ns            ff                     0.522 ns
read_window_lead                  at least 0 ns              ff, -40 and 125 C      0.131 ns
sense_enable_before_precharge     at least 0.1 ns            ff                     0.270 ns
write_enable_on_writes            1                          ff, ss                 1
sense_enable_on_reads             1                          ff, ss                 1
standby_quiet                     1                          ff, ss                 1
decoder_delay_slow                at most 0.28 ns            ss, 1.08 V, 125 C      0.269 ns
decoder_delay_fast                at most 0.12 ns            ff                     0.112 ns
reads_at_60_percent_duty          0 bits read wrong          ss, 1.08 V, 125 C      0 bits
cells_kept_at_60_percent_duty     0 cells changed            ss, 1.08 V, 125 C      0 cells
decoder_one_hot                   0 cycles wrong             every corner           0
column_read_write                 0 errors                   every corner           0
sense_offset_sigma                at most 15 mV              every corner, 30 runs  10.73 mV at fs
cell_read_current                 at least 15 uA             ss, 1.08 V, -40 C      32.78 uA
model_dv_at_sae                   at least 170 mV            every corner           293.2 mV at sf
model_dv_100ps                    within 10%                 every corner           7.65% at ss
model_dv_200ps                    within 10%                 every corner           3.23% at ff
model_dv_400ps                    within 10%                 every corner           5.08% at tt
model_sense_enable_time           within 10%                 every corner           1.76% at ss
model_access_agreement            within 10%                 ss, -40 and 125 C      5.75% at 125 C
model_noise_hand_check            0.5 to 2 times             every corner           1.51 to 1.72
model_error_bound                 at most 1e-9 per bit       every corner           1.2e-21 at ss
replica_crossing                  at most 0.5 ns             ss, -40 C              0.328 ns
replica_crossing_hot              at most 0.5 ns             ss, 125 C              0.317 ns
cell_current_spread               at most 12%                every corner           6.09% at ss
bitline_capacitance               at most 30 fF              every corner           20.46 fF at ss
replica_bitline_capacitance       at most 30 fF              every corner           21.16 fF at ff
model_access_budget (stretch)     at most 3.5 ns             ss, -40 and 125 C      3.01 ns at 125 C
model_error_budget (stretch)      at most 1e-12 per bit      every corner           5.9e-35 at ss
================================  =========================  =====================  ==================

The drawn blocks have configurations of their own, in which every simulated
cell is drawn or a kit cell. Their rows, from the same run, are below. The
array's testbench writes and reads solid words through the drawn array and
decoder, with the routed sequencer and a kit inverter on each sense output in
place of the output latch.

==================================  =====================  =====================  ==================
Row                                 Bound                  Where                  Figure
==================================  =====================  =====================  ==================
array_solid_reads                   0 bits read wrong      every corner           0 bits
array_solid_reads_slow_hot          0 bits read wrong      ss, 1.08 V, 125 C      0 bits
array_sense_differential            at least 170 mV        every corner           274.1 mV at sf
array_sense_differential_slow_hot   at least 170 mV        ss, 1.08 V, 125 C      285.4 mV
array_sense_differential_ceiling    at most 500 mV         every corner           453.1 mV at ff
(stretch)
decoder_one_hot (row decoder)       0 cycles wrong         tt, ss cold, ff hot    0
lu_b, wide_metal (each block)       0 violations           layout                 0
==================================  =====================  =====================  ==================

The sense offset row runs at all five corners on the extracted column with
its write driver, whose d input is held low through the decision, as the
macro holds D on a read. Each search step takes the sign of the latch's own
split at 3 ns, about 2.8 ns after sae. Before, a d edge 0.2 ns ahead of sae moved the mean
by about 40 mV, and steps read from out - outb near the trip point followed
noise, which had widened the spread at fs from about 10.7 to 14.5 mV (note
"Sense offset with d held still"). In the CI run of section 4 the sigma is
10.08 mV at tt, 8.98 at ss, 10.33 at
ff, 9.10 at sf and 10.73 at fs, and the means in the runs of that note are
3.2 to 7.1 mV. The bounds of the timing rows come from what each event must leave
to the next: the word line must stay up long enough for the far-end write
(it failed at 7.5 ns and held at 8.0 ns of wl_en at ss, -40 C in copies of
the far-end write deck) and short enough for 3 ns of precharge with CLK high
for 12 ns, and the decoder rows hold the transistors to the delays that the
flow's address check assumes.

5. Margins under mismatch
=========================

Read SNM, sense offset and retention voltage are judged by signoff over 30
fixed-seed mismatch samples in every CI run. A longer sweep of 40 seeds at
the worst corner of each quantity, and of the sense offset at all five, was
made by ``python3 scripts/sweeps.py margin --workers 4`` (the margin-sweep
target) on the present sense path, on 2026-12-26 from 10:51 to 11:09 UTC
(2,969 s of CPU time, recorded in the margin sweep record). Its results are
given in the table below, from the schematic, with the column extracted in
the offset runs.

================  =================  =====  =====  =================  ======  ======
Quantity          Corner             Mean   Sigma  Judged             Limit   Budget
================  =================  =====  =====  =================  ======  ======
Read SNM, mV      ff, 1.08 V, 125 C  154.7  9.99   124.8 (mean - 3s)  >= 50   >= 80
Hold SNM, mV      fs, 1.08 V, 125 C  378.7  7.99   354.7 (mean - 3s)  none    none
Write margin, mV  sf, 1.32 V, -40 C  401.0  18.4   361.3 (least)      >= 200  >= 300
Sense offset, mV  fs, 1.08 V, 125 C  46.0   14.7   14.7 (sigma)       <= 15   <= 15
Retention, mV     fs, 1.08 V, 125 C  133.6  16.5   183.1 (mean + 3s)  <= 600  <= 450
Read current, uA  ss, 1.08 V, -40 C  32.58  2.3    27.29 (least)      >= 15   >= 15
================  =================  =====  =====  =================  ======  ======

The offset sigma over 40 seeds was 9.6 mV at tt, 8.4 at ss, 9.7 at ff, 8.8 at
sf and 14.7 at fs, 1.08 V, 125 C, and its mean 42 to 50 mV, on the offset
bench before its fix (section 4). The sweep has not been rerun on the fixed
bench, whose 30 seeds give 10.7 mV at fs. The read current spread is 7.1% sigma
over mean against a budget of 12%. The hold, read and write butterflies of
the nominal cell at tt, 1.2 V, 27 C are shown below (``make plots``, commit
e9e3ba2).

.. image:: butterflies.png

The read error probability per bit is

.. math::

   P_{err} = \Phi\left(-\frac{\Delta V - |\mu_{os}|}
   {\sqrt{\sigma_{os}^2 + \sigma_n^2 + (s_I \Delta V)^2 + \sigma_{rep}^2}}\right)

with the differential at sense enable, the sense offset's mean and sigma (30
samples of the amplifier on the column's bitline capacitance with its write
driver), the noise term, the cell's read current spread (30 samples) and the
replica's spread. The noise term is .noise of the sense amplifier just after
sae rises, with its latch nodes at their reset level and its inputs at the
precharge level, integrated up to half the inverse of its sensing time
(note "Sense amplifier noise at the sensing phase"). ngspice has no periodic
noise analysis, so it is an estimate, and the own row model_noise_hand_check
holds it within a factor of two of 4kT gamma/gm of the input pair (1.51 to
1.75 times in the model grid). The offset and current spreads come from 30
samples, so Phi(-z) far beyond 2 sigma is the tail of a Gaussian, not a
measured rate. The model therefore also gives P_err with each sampled sigma
at its one-sided 95% confidence limit (chi-square, 29 degrees of freedom, a
factor of 1.28) and the mean offset at its own limit, and this figure is
quoted as the bound, for Gaussian tails.

The table below gives the worst point of the model grid (section 6), ss,
1.08 V, -40 C, in mV.

==============================  ========  =============
Term                            Nominal   95% limit
==============================  ========  =============
Differential at sae             312.4     312.4
Mean offset                     0.57      4.2
Offset sigma                    12.23     15.7
Noise (sensing phase)           0.56      0.56
Current spread, s_I dV          19.04     24.4
Replica spread                  11.51     14.7
z                               12.28     9.48
P_err per bit                   5.9e-35   below 1.2e-21
==============================  ========  =============

The bound holds the specification's stretch of 1e-9 and the architecture's
budget of 1e-12 at every point of the model grid, and the own row
model_error_bound holds it to 1e-9 at every corner in CI. The bitlines' own
kT/C noise (about 0.6 mV differential) is not in the noise term.

6. Supply and temperature
=========================

The access testbench (11 cycles, far and near words read with every Q bit
toggling, solid words read right after writes of their complement) was run
at ss, tt and ff over 1.08, 1.2 and 1.32 V and -40, 27 and 125 C, 27 runs with
the extracted column and the routed sequencer, by ``python3 scripts/sweeps.py
grid --workers 4`` (the grid target) at commit 29cd839 on 2026-12-26 from
11:11 to 11:48 UTC (8,452 s of CPU time, recorded in the access grid
record). Every point read every bit right, with no late bit. The table below
gives the range of each figure over the nine supply and temperature points
of a corner.

======  ============  =======================  ======================
Corner  Access, ns    Differential at sae, mV  sae after detector, ns
======  ============  =======================  ======================
ss      1.85 to 3.28  304 to 418               0.078 to 0.130
tt      1.57 to 2.64  309 to 431               0.067 to 0.107
ff      1.33 to 2.15  312 to 438               0.058 to 0.089
======  ============  =======================  ======================

The slowest access, 3.28 ns at ss, 1.08 V, 125 C, is the only point over the
architecture's 3.2 ns budget for this revision. The grid was run before the
array was extracted; the CI run of section 4 gives 3.35 ns there on the
extracted array.

The crossings of the specification's ranges that the five sign-off corners
leave out (ss at 1.08 V, -40 C and ff at 1.08 V, 125 C, and the passive
corners crossed with ss and ff) were run on every block's shortest testbench
by ``python3 scripts/sweeps.py crossings --workers 4`` (the crossings target)
on 2026-12-26 from 10:40 to 10:49 UTC (2,013 s of CPU time, recorded in the
corner crossings record). Every block worked and every row's bound held. The
replica gave 324 to 328 mV at sae, and the sequencer's precharge window was
at least 7.34 ns. The far-end write testbench wrote and read back both
values at every crossing, but its word-line RC, sized for 5 ns at ss, -40 C
with the wcs passives, came out at 2.11 to 4.39 ns there, so its figure
written, which also holds the RC to 4.75 to 5.25 ns, reads 0 at three
crossings. The decoder's fast row holds the flow's figure for ff, 1.32 V,
-40 C and is not judged at the crossings.

The finer grid comes from the model. The model bench was run at the five
corners over 1.08, 1.14, 1.2, 1.26 and 1.32 V and -40, 0, 27, 85 and 125 C,
125 points, by ``python3 scripts/sweeps.py model-grid --workers 6`` (the
model-grid target) at commit 29cd839 on 2026-12-26 from 11:21 to 12:15 UTC
(16,381 s of CPU time, recorded in the model grid record). At every point
the model's parameters come from block runs at that point, and the model is
checked against reads of the extracted column through the macro's control
block. Every point met every row of the model. The table below gives the
worst point of each comparison.

==============================================  =======  ==================  =====
Figure                                          Worst    Where               Bound
==============================================  =======  ==================  =====
dV at sense enable, error against the column    5.71%    ss, 1.08 V, -40 C   15%
dV 100 ps after the word line's 50% point       7.65%    ss, 1.08 V, -40 C   10%
dV 200 ps after                                 3.23%    ff, 1.32 V, -40 C   10%
dV 400 ps after                                 6.12%    ss, 1.32 V, 85 C    10%
Access, error against the transistor read       6.29%    sf, 1.08 V, 125 C   10%
Error probability, sigmas at 95% confidence     1.2e-21  ss, 1.08 V, -40 C   1e-9
==============================================  =======  ==================  =====

The model's access time is plotted below. Its worst point is 3.01 ns at ss,
1.08 V, 125 C, where the transistor read gives 3.20 ns and the access
testbench of the whole macro 3.28 ns (the grid above). The model's front end
is the routed sequencer with the macro's drivers, row decoder and wire
estimates, the same block that the macro instantiates.

.. image:: access_grid.png

The bitline differential of a read at tt, 1.2 V, 27 C is shown below, from
the model, from the extracted column and from a second extracted column whose
sense amplifier stays off, with the sense enable of each marked (``make
plots`` on 2026-12-26, at commit 13fc2f6). After sense enable the latch's
kick-back bends the reading column's curve, which the model leaves out, so
the model is compared at fixed times with the column whose amplifier is off.

.. image:: bitline_differential.png

7. Bitcell
==========

The bitcell starts from the 6T sizing of "Performance Evaluation of 14 nm
FinFET-Based 6T SRAM Cell Functionality for DC and Transient Circuit
Analysis" (Section 2 and Table 1): beta 2 between the pull-down and access
devices and alpha 1 in width between the pull-up and access devices. Planar
sg13_lv devices change it as given in the table below.

==============  ==============  ====================  ==================================================
Item            Published cell  Forbit                Reason
==============  ==============  ====================  ==================================================
Pull-up length  minimum         0.20 um               Raises the write margin with the word line at
                                                      0.93 V from 67 to 114 mV at sf, 1.08 V, -40 C,
                                                      for 10 mV of read SNM
Pull-up width   alpha 1         alpha 1 (0.20 um)     A narrower sg13_lv PMOS is not weaker, because its
                                                      current per micron rises by a third at 0.15 um
Beta            2 in fins       2 in width            Kept, since read SNM under mismatch is 125 mV
                                                      against a budget of 80 mV
Access width    2 fins          0.20 um               Set above the 0.15 um minimum by read-current
                                                      mismatch (7.2% sigma over mean, budget 12%)
Access body     none (SOI)      body at vss           The raised threshold during a read helps read
                                                      stability and costs some read current
==============  ==============  ====================  ==================================================

The pull-down devices are 0.40 um wide and the access devices 0.20 um, all
NMOS at the minimum length of 0.13 um. The bitcell sizing record gives the
runs behind each entry.

8. Area
=======

One column (16 bitcells, the precharge and equalizer, the write driver and
the sense amplifier) is drawn at a pitch of 3.6 um and a height of 78.47 um,
282.49 um2 (287.20 um2 as the bounding box that the sign-off reports, with
0.03 um of tie implant past each edge). Sixteen copies abut into the core, and the replica column, drawn
at the same pitch with its detector and sae driver, ends the word lines. The
replica word line runs over the top of the core on Metal3. The array
(``make layout``, layout/array.tcl) measures 4,821.8 um2 and passes the kit's
DRC decks and LVS as one block. The row decoder is drawn at the bitcell row
pitch left of the core, each driver's output on its word line's track, and
measures 1,208.3 um2. The sequencer is placed and routed by the stock flow,
where its cells take 1,401 um2 in a core of 4,226 um2 (33% utilisation,
``make sequencer``). Decoder and array together span 76.3 by 81.3 um. With
the sequencer as a strip of about 85 by 30 to 35 um under them (architecture,
section 10.2), the macro's outline comes to about 85 by 111 to 116 um, 9,500
to 9,900 um2, before the output latches are drawn.

The picture below shows the row decoder (left) and the array, with the
column peripheries below the cells and the replica column on the right.

.. image:: array_layout.png

The drawn column alone is shown below, turned with its cells on the left.

.. image:: column_layout.png

9. Stability and start-up
=========================

No block of the macro has a feedback amplifier or a self-biased circuit. The
sense amplifier is a clocked latch, and every bias is a supply rail, so there
is no loop whose stability or start-up must be shown.

10. Not yet built
=================

The items below are not part of this revision. The review cases among them
stand in the pending list of the sign-off.

* The VDDA-ready input of the retention revision (design review case DR9),
  which holds wl_en low until VDDA is within 100 mV of VDD. This revision has
  no retention mode and ties VDDA to VDD.
* The output latches drawn into the column's periphery. The macro benches
  simulate their schematic, and the array's own testbench loads each sense
  output with a kit inverter in their place.
* The drawn row decoder in the macro benches. It passes its own DRC, LVS and
  decoding rows, but its extraction is slower than the schematic with its
  estimated wires (a0 to low0 0.347 against 0.339 ns at ss, 1.08 V, -40 C,
  on copies of the decoder bench's deck with probes, 2026-12-27), so the
  macro benches still simulate the schematic decoder.
* The replica bench on the drawn replica column, and the replica re-centred
  for the coupled array, whose greatest differential at sae comes to within
  14 mV of the 500 mV ceiling at ff, 1.32 V, -40 C (section 3.3).
* The sequencer as a strip under the macro (R35), its placement, the macro
  assembled as one drawn block with its views, and the retention mode (R27,
  R28).
