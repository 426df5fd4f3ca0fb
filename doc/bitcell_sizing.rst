.. ============================================================================
.. bitcell_sizing.rst  Bitcell and replica cell sizing and margins
.. ============================================================================

=========================
Forbit bitcell and sizing
=========================

1. Design
=========

The Forbit bitcell is a six-transistor cell of sg13_lv devices. Two
cross-coupled inverters hold the data on q (bl side) and qb (blb side), and two
NMOS access devices connect them to the bitlines while wl is high. Data 1 is
stored as q high, so a read of 1 leaves bl high and discharges blb. The array
supply vdda feeds the inverters, and the bodies of the NMOS devices are tied to
vss.

The devices of the cell are listed below. Widths and lengths are drawn values
in micrometres, and junction areas are left to the kit.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 10 52

   * - Device
     - Role
     - W
     - L
     - Reason
   * - M1, M2
     - access (bl, blb)
     - 0.20
     - 0.13
     - Reference width of the cell, alpha 1 in width against the pull-up
   * - M3, M4
     - pull-down
     - 0.40
     - 0.13
     - Beta 2 against the access device, for read stability
   * - M5, M6
     - pull-up
     - 0.20
     - 0.20
     - Lengthened from 0.13 um so that writes at -40 C keep their margin

The replica cell contains the same six devices with qb tied to vdda. Its
pull-down M3 is then always on and q always reads 0, so it discharges rbl
through M1 and M3 exactly as a bitcell reading 0 discharges its bitline. The
blb-side access device has both terminals on vdda and only keeps the word-line
load of a real cell. The cell-current testbench measures the replica current
beside the bitcell current (section 5.4).

2. Ports
========

The port order of both subcircuits is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Ports
     - Notes
   * - bitcell
     - bl blb wl vdda vss
     - Internal nodes q (bl side) and qb
   * - replica_cell
     - rbl rwl vdda vss
     - Reads 0 on rbl while rwl is high

3. Sizing
=========

3.1 Starting point
------------------

The cell starts from the 14 nm FinFET cell of "Performance Evaluation of 14 nm
FinFET-Based 6T SRAM Cell Functionality for DC and Transient Circuit
Analysis" (Section 2 and Table 1). It has two fins on the access and pull-up
devices and four on the pull-down devices, which gives beta 2 and alpha 1. In
planar widths this is access and pull-up W = 0.20 um and pull-down
W = 0.40 um, all at the minimum length of 0.13 um. That first cut met every
binding row, but its write margin with the word line at 0.93 V was 101 mV at
ss and 67 mV at sf (1.08 V, -40 C), against a budget of 100 mV.

3.2 Departures
--------------

Each change from the published sizing and its reason is listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Item
     - Published cell
     - Forbit
     - Reason
   * - Pull-up length
     - minimum
     - 0.20 um
     - Raises the write margin with the word line at 0.93 V from 101 to
       120 mV at ss and from 67 to 114 mV at sf (1.08 V, -40 C). Read SNM at
       fs, 1.08 V, 125 C falls from 179 to 169 mV, which the read row can
       afford.
   * - Pull-up width
     - alpha 1
     - alpha 1 (0.20 um)
     - A narrower pull-up is not weaker on sg13_lv. At W = 0.15 um the
       saturation current per micron rises by a third, so the device carries
       the same current as at 0.20 um, and the write margin at sf, 1.32 V,
       -40 C fell from 336 to 322 mV. The pull-up is weakened by length
       instead.
   * - Pull-up strength
     - equal to access
     - about 0.33 of access
     - The sg13_lv PMOS gives about half of the NMOS current per micron
       (211 against 401 uA at W = 1 um, tt, 1.2 V, 27 C), and the longer
       channel takes it to 62% of its minimum-length current.
   * - Beta
     - 2 in fins
     - 2 in width
     - Kept. Read SNM under mismatch is 125 mV against a budget of 80 mV, so
       beta does not need to grow. Lowering it would save little area,
       because the access width is set by current mismatch.
   * - Access width
     - 2 fins
     - 0.20 um
     - Widths are continuous. The access device is kept at 0.20 um rather than
       the 0.15 um minimum, because its threshold mismatch sets the read
       current spread (7.2% sigma over mean at ss, -40 C, budget 12%).
   * - Access body effect
     - none (SOI)
     - body at vss
     - During a read the source of the access device rises with the 0 node
       (q reaches 93 mV at ss, 1.08 V, -40 C). The higher threshold weakens
       the access device against the pull-down, which helps read stability
       and costs some read current. No change was needed.

4. Testbenches
==============

4.1 Butterfly curves
--------------------

The hold, read and write testbenches follow the set-ups of "Performance
Evaluation of 14 nm FinFET-Based 6T SRAM Cell Functionality for DC and
Transient Circuit Analysis" (Section 6, Figures 4 to 6). Their bias is given
below, with every supply taken from vdd.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Testbench
     - wl
     - bl
     - blb
     - Figure
   * - hold_snm
     - 0
     - vdd
     - vdd
     - snm_mv
   * - read_snm
     - vdd
     - vdd
     - vdd
     - snm_mv
   * - write_snm
     - vdd
     - 0
     - vdd
     - snm_mv, wnm_mv

The loop of the cell is broken inside the testbench. Each storage node has its
own forcing source behind a resistor, and the control block switches the two
resistors between 1 ohm and 1 Tohm. A DC sweep of q from 0 to vdd in 2 mV
steps gives the qb-side inverter, and a sweep of qb gives the q-side inverter.
Both transfer curves therefore come from the same six devices and the same
mismatch draw. The node voltages are written to the run folder and read by
``python3 -m measure.snm``.

The curves are rotated by 45 degrees, and the gap between them is taken along
the diagonal. The side of the largest square in a lobe is the largest gap
divided by the square root of 2. The lobe with q low and the lobe with q high
are the highest gap and the lowest gap that follows it. A lobe that has
vanished gets a negative side, the closest approach of the curves, so that
mismatch statistics stay continuous through a failing sample. The hold and
read testbenches print both lobes (snm_q0_mv, snm_q1_mv) and the smaller one as
snm_mv.

The write testbench prints the write SNM as the paper defines it in its
Section 7, the side of the largest square inside the write butterfly, which is
the lobe of the new state within the swept range. It also prints wnm_mv, the
smallest square between the curves on the side of the old state. When wnm_mv
is not positive, the old state survives, the cell has not been written and no
snm_mv is printed.

4.2 Write margin
----------------

Write margin is the highest bl voltage that flips the cell while blb stays at
the supply. The cell starts with q at the supply, and bl falls from the supply
to 0 in 200 ns through 1 kohm into 25 fF of estimated bitline load. The figure
wm_mv is bl at the cell when q crosses half the supply. A second cell with its
word line at 0.93 V runs on the same ramp and gives wm_wl093_mv. Neither figure
is printed unless its cell held 1 before the ramp and 0 after it. With the
word line at 0.93 V a cell at 1.32 V does not flip at all (section 5.2).

4.3 Data retention voltage
--------------------------

The drv testbench steps the array supply from vdd down to 20 mV in 10 mV steps
while the word line stays low and both bitlines stay at vdd, as precharge holds
them in standby. At each step it records a hold butterfly, swept 50 mV past
the array supply because bitline leakage lifts the nodes above a very low
supply. ``python3 -m measure.drv`` computes the signed hold SNM of each step,
and drv_mv is the supply at which it first reaches zero on the way down,
interpolated between steps. Every mismatch sample is judged on its own curves.

4.4 Read current
----------------

The cell_current testbench holds both bitlines at the supply and raises the
word line through a kit buffer (sg13g2_buf_1) from a source with 100 ps edges.
The cell starts with q at 0. icell_ua is the current drawn from bl between 8
and 10 ns, and ireplica_ua the current that a replica cell draws from its own
bitline on the same word line. No figure is printed unless q is below 20% and
qb above 80% of the supply at the end of the run.

5. Results
==========

Every figure below is from the schematic, simulated with ``signoff sim`` on
the sizes of section 1. A corner given alone runs at its own supply and
temperature (ss, sf and fs at 1.08 V, ff at 1.32 V, ss, ff and sf at -40 C,
fs at 125 C, tt at 1.2 V and 27 C).

5.1 Read SNM
------------

Read SNM at 1.08 V and 125 C without mismatch is listed below. Each row comes
from ``signoff sim signoff/forbit.toml read_snm --corner X --samples 0 --at
vdd=1.08 --at temp=125``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Corner
     - snm_mv
   * - tt
     - 193.3
   * - ss
     - 222.9
   * - ff
     - 165.6
   * - sf
     - 218.9
   * - fs
     - 168.7

The two lowest corners were run with 30 fixed-seed mismatch samples
(``--samples 30``, same conditions). The row takes the mean less three sigma.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Lowest sample (mV)
     - Sigma (mV)
     - Mean less 3 sigma (mV)
   * - ff
     - 123.3
     - 10.0
     - 125.2
   * - fs
     - 125.9
     - 10.0
     - 128.3

The specification's limit is 50 mV and the budget 80 mV.

5.2 Write margin
----------------

Write margin at 1.32 V and -40 C is listed below. Each row comes from
``signoff sim signoff/forbit.toml write_margin --corner X``, which applies the
row's conditions.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Corner
     - wm_mv
   * - tt
     - 446.3
   * - ss
     - 407.0
   * - ff
     - 483.2
   * - sf
     - 399.7
   * - fs
     - 491.3

The specification's limit is 200 mV and the budget 300 mV. With the word line
at 0.93 V and the cell at 1.32 V the cell does not flip at ss and sf, and
flips only near bl = 0 at tt, ff and fs (49 to 96 mV). The design-review case
runs the cell at 1.08 V (``--corner ss --at vdd=1.08``), and its results are
given below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner, 1.08 V, -40 C
     - wm_mv
     - wm_wl093_mv
   * - ss
     - 281.3
     - 120.3
   * - sf
     - 274.4
     - 113.8

5.3 Retention, read current and other margins
---------------------------------------------

The remaining figures and the commands that produced them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Command (signoff sim signoff/forbit.toml ...)
     - Figure
     - Value
   * - drv --corner tt --samples 30 --at temp=125
     - drv_mv, mean plus 3 sigma
     - 149.0 (samples 79.6 to 142.8)
   * - drv --corner fs --samples 30 --at temp=125
     - drv_mv, mean plus 3 sigma
     - 184.5 (samples 101.8 to 169.8)
   * - cell_current --corner ss
     - icell_ua, ireplica_ua
     - 32.8, 32.8
   * - cell_current --corner ss --samples 30
     - icell_ua, sigma
     - 2.33 (7.2% of a 32.4 uA mean)
   * - hold_snm --corner tt
     - snm_mv
     - 476.2
   * - hold_snm --corner fs
     - snm_mv
     - 387.2
   * - read_snm --corner tt --samples 0
     - snm_mv
     - 239.0
   * - write_snm --corner tt
     - snm_mv, wnm_mv
     - 510.6, 510.6
   * - write_snm --corner sf
     - snm_mv, wnm_mv
     - 515.7, 451.5

The retention row is a stretch row with a limit of 600 mV and a budget of
450 mV. The read-current budget is 15 uA at ss and -40 C. In the write
butterfly at tt the widest gap on the old state's side lies at the edge of the
swept range, so wnm_mv equals snm_mv there.

5.4 Supply checks
-----------------

The two cases below confirm that each cell testbench runs the cell at the
supply that the row sets, not at the corner's vdda.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Command (signoff sim signoff/forbit.toml ...)
     - vcell_v
   * - write_margin --corner sf --at vdd=1.32
     - 1.32
   * - read_snm --corner ff --at vdd=1.08
     - 1.08

6. Area
=======

Area is reported from the drawn column, which contains the bitcells. The gate
area of one cell is 0.236 um2, against 0.208 um2 for the first cut, because
the two pull-ups are 0.07 um longer.

7. Limits of this work
======================

The sizing candidates of section 3.2 were compared with the same testbenches
on a copy of the cell netlist at ss, sf, fs and ff, outside sign-off. The
hold and write butterflies were run only at the corners listed in section 5.3,
and retention under mismatch only at tt and fs. The write through a word line
with an added 5 ns RC (wl_rc) is not part of these testbenches and was not run
here. No layout of the cell was drawn.
