.. ============================================================================
.. sense_enable_replica.rst  Sense enable set by the replica column
.. ============================================================================

==================================
Sense enable set by the replica
==================================

1. Design
=========

Sense enable comes from a driver beside the replica detector. The sequencer
makes a read window (wl_phase, the registered read and RST_N in an and3_1),
which is high before the word line rises. The leaf sae_driver holds the
detector on the replica bitline, a NAND2 of the detector output and the read
window, and an inverter that drives sae into the 16 sense amplifiers. Only the
edge that fires sae is fast: the detector and the inverter have strong PMOS,
the NAND2 strong NMOS. The sae load is 242 fF, of which 120 fF is the sae
wire of 16 drawn columns (7.49 fF each, extracted).

2. Failure: differential above the ceiling
==========================================

The first cut kept the four active replica cells and the kit inverter as the
detector (inv_1, then inv_2) and put a NAND2 and an inverter behind it. The
replica bench, with word 0 read through the row decoder and rwl over a dummy
row of 16 cells, gave 518 to 671 mV at sae over the five corners and ss at
125 C, against the ceiling of 500 mV. The macro's access bench at ss, 1.08 V,
125 C gave 518 mV (`signoff sim signoff/forbit.toml access --corner ss --at
temp=125`, working tree of commit 2735a51's parent, 2026-12-26).

Cause. At four cells the replica bitline crosses the detector threshold with
about 130 to 160 mV on the bitlines, and everything after the crossing is
gate delay. The kit inverter took a further 100 mV or more while the replica
bitline kept falling (rbl was 0.9 to 1.1 V below the supply when rbl_done
reached 50%), and the driver added 60 ps at ff, -40 C, where the cell adds
about 4 mV each picosecond.

Fix. The detector is a skewed inverter (PMOS 4 um, NMOS 0.5 um) inside
sae_driver, which trips early on the falling rbl and rises fast, and the
replica column has 12 active cells, so the crossing comes at about a third of
the differential it came at before. Runs on copies of the replica deck with
each change alone (2026-12-26) gave, at ff, -40 C: 671 mV for the first cut,
540 mV with eight active cells, 490 mV with eight and the skewed detector,
401 mV with twelve and the skewed detector. With the final column the replica
bench gives 297 to 401 mV at sae over the five corners and 301 mV at ss, 125 C
(`signoff sim signoff/forbit.toml replica --corner CORNER`, commit 2735a51).

3. Failure: the replica word line behind a real one
===================================================

With rwl over a dummy row of 16 cells, its 90% point came 13 to 30 ps after
wl0's, 30.02 ps at ss, 125 C, just outside the 30 ps allowed. Dummy cells
with both access terminals at 0 V form a full channel under rwl, while a real
row holds half its access devices off, so equal gate counts are not equal
loads. With twelve active cells, which load rwl too, the dummy row was
dropped: rwl now carries the twelve active cells and the estimated wire of 16
columns, and its 90% point comes 5 to 15 ps after a real word line's at every
corner (same runs as above).

4. Failure: standby current near its limit
==========================================

With the driver's output PMOS at 32 um and 0.13 um, and D taken on writes
through a multiplexer ahead of each data flip-flop, the standby current at
ff, 1.32 V, 125 C rose from 8.66 to 9.68 uA against the limit of 10 uA
(`signoff sim signoff/forbit.toml standby --corner ff --at temp=125`,
2026-12-26). At that corner the driver leaks 0.51 uA where the buf_8 it
replaced leaked 0.15 uA, and each multiplexer 33 nA, 0.53 uA for the sixteen
(operating points of each cell alone at ff, 1.32 V, 125 C).

Fix. The data flip-flops take D behind a second kit clock gate, opened by EN
and WE, in place of the multiplexers, which also stops their clock on reads.
The output PMOS is 28 um at 0.14 um, which leaks 0.34 uA. In the replica
bench at ss, 1.08 V, 125 C, sae then comes 0.131 ns after the detector, where
32/0.13 um gave 0.123 ns and 32/0.15 um 0.136 ns (copies of the replica deck
with each size, 2026-12-26).
