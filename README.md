# Forbit

Forbit is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2
(sg13_lv devices). A power-management sequencer keeps its fault records and
trim shadow values in it, so it must write and read from 1.08 to 1.32 V and
from -40 to 125 C at a 50 MHz clock, with access under 6 ns. Every block is
designed at transistor level: leaf cells are xschem schematics, the levels
above them are hand-written SPICE, and the sequencer is SystemVerilog
synthesised onto the kit's standard cells and simulated as their transistor
netlists.

The table below gives every row of the specification with its figure, from
the CI run of commit 2318c1a on 2026-12-27 (section 3). "Extracted" is the
macro with the drawn array (sixteen columns and the replica column) as Magic
extracts it, or the drawn column in the benches of a single column, and the
routed sequencer with the flow's wire capacitance, every other block on its
schematic.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| function_typical | 0 bits read wrong | 0 bits | tt, 69-cycle march | extracted |
| function | 0 bits read wrong | 0 bits at each | all five corners | extracted |
| access_time | at most 6 ns | 3.35 ns | ss, 1.08 V, 125 C (3.13 ns at -40 C) | extracted |
| read_snm | at least 50 mV, mean - 3 sigma | 125.2 mV | ff, 1.08 V, 125 C | schematic |
| write_margin | at least 200 mV | 399.7 mV | sf, 1.32 V, -40 C | schematic |
| far_end_write | written through 5 ns RC | written, tau 5.05 ns | ss, 1.08 V, -40 C | extracted |
| active_power | at most 300 uW | 171.1 uW | tt, 1.2 V, 27 C | extracted |
| standby_current | at most 10 uA | 8.83 uA | ff, 1.32 V, 125 C | extracted |
| model_agreement | within 15% | 5.71% | ss, 1.08 V, -40 C | model |
| sequencer_bench | 0 failed checks | 0 of 149,770 | RTL | cocotb |
| sequencer_reset | 0 unknown outputs | 0 | RTL | Icarus |
| sequencer_routing, setup, hold | 0 violations, slack at least 0 | 0, 0.022 ns, 1.086 ns | slow and fast, 5% derate | flow |
| retention_voltage (stretch) | at most 600 mV, mean + 3 sigma | 149.0 mV | tt, 125 C | schematic |
| read_error_probability (stretch) | below 1e-9 per bit | 5.9e-35 (below 1.2e-21 with the sigmas at 95% confidence) | ss, 1.08 V, -40 C | model |
| column_area | reported | 287.20 um2 (bounding box, 3.6 um pitch) | drawn column | layout |

## 1. Design

The array has 16 rows of 16 bitcells, one word a row, with no column
multiplexer. A replica column at the far end of the word lines discharges its
bitline through twelve cells that always read 0. A skewed inverter on it is
the detector, and a NAND2 and a 28 um inverter beside it drive sense enable
into the 16 sense amplifiers, gated by a read window from the sequencer that
opens before the word line rises. Sense timing therefore follows the cell
current over process, supply and temperature, and the sense amplifiers fire
at 170 to 500 mV of bitline differential. D is registered on writes only, so
the write drivers hold still on the floating bitlines of a read.

```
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
```

The bitcell carries over the sizing of "Performance Evaluation of 14 nm
FinFET-Based 6T SRAM Cell Functionality for DC and Transient Circuit
Analysis" (Section 2 and Table 1): beta 2 between pull-down and access
devices and alpha 1 in width between pull-up and access devices. The one
departure, a pull-up length of 0.20 um, and its reason are given in the
bitcell sizing record and the datasheet, section 7.

One column (16 bitcells, the precharge and equalizer, the write driver and the
sense amplifier) is drawn by layout/column.tcl in Magic from the kit's own
device generators, at a pitch of 3.6 um and a height of 78.47 um
(doc/column_layout.png). Bitcells are mirrored in pairs to share their supply
rails, wells and ties, and the periphery is stacked below the array. Sixteen
copies abut into the core, whose tie diffusion runs through the seams, and
layout/array.tcl places the replica column (layout/replica_column.tcl) at the
far end of the word lines, mirrored so that a static line faces column 15.
The array is extracted as one block (capacitance only, column-to-column
coupling included) and stands in for the schematic array in every macro
testbench; the benches of a single column use the column's own extraction.
The row decoder is drawn by layout/row_decoder.tcl at the bitcell row pitch
(doc/array_layout.png) but still simulated as its schematic in the macro.
signoff/column.toml, signoff/array.toml and signoff/row_decoder.toml hold
each drawn block to DRC, LVS, its own rows at the corners and the project's
own measurement of the kit's LU.b and wide-metal spacing rules. The array
measures 4,821.8 um2 and the decoder 1,208.3 um2; the output latches and
the sequencer (1,401 um2 of standard cells, placed and routed by the stock
flow) are not drawn into the macro yet.

## 2. Ports

The macro has the following ports. Every input is registered on the rising
edge of CLK.

| Port | Direction | Description |
|---|---|---|
| CLK | input | Clock, 50 MHz nominal, 50% duty cycle |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| EN | input | Access enable; low holds the macro in standby |
| WE | input | Write when high, read when low |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| VDD | supply | Periphery and sequencer, 1.08 to 1.32 V |
| VDDA | supply | Bitcells and replica cells, equal to VDD in this revision |
| VSS | supply | Ground |

## 3. Results

The datasheet in doc/ gives every row of the specification and every own row
with its limit, figure, corner, run and source, together with the timing,
the sense timing at each corner, the margins under mismatch and the area.
The table above and the figures below are from the CI run of commit 2318c1a
on 2026-12-27 (`.ci/run` on a clean clone with an empty HOME, on all eight
cores of this machine, `signoff run` on all four configurations). It ended
with exit status 0 and SIGNOFF PASS for every configuration: 59 of 59 rows
of the macro and 4 of 4 planted faults, 6 of 6 checks of the column, 5 of 5
of the array (7 rows) and of the row decoder (4 rows), and 343 tests passed.

The march reads both checkerboards and then solid words right after writes
of their complement with D held, and the sense window is judged on it at tt,
ff, sf and fs and on the access bench at ss, 1.08 V, -40 and 125 C, all on
the extracted array with its coupling between columns. The sense amplifiers
fire at 272.5 to 486.3 mV of bitline differential over the corners, about
40 mV more on a checkerboard and 20 mV less on a solid word than before the
array was extracted, and the replica word line comes 5.0 to 15.2 ps after a
real one on the replica bench. The access time at ss, 1.08 V, 125 C is
3.35 ns (3.13 ns at -40 C), short of the architecture's 3.2 ns budget for
this revision. The array's own testbench reads solid words after their
complement through the drawn array and decoder at every corner and at ss,
125 C, with 274.1 to 453.1 mV at sae.

The model reads through the macro's own control block and is held to the
extracted column at 100, 200 and 400 ps after the word line and on the time
of sense enable, within 10% at every corner, and to the transistor read on
access. Its noise term is taken at the sensing phase, and its read error
probability with every sampled sigma at its 95% confidence limit is
at most 1.2e-21 per bit. The sense offset bench holds d still through the decision, as
the macro does on a read, and reads each search step from the latch's own
split. Its sigma over 30 samples is 8.98 to 10.73 mV over the five corners,
against 14.51 mV at fs on the earlier bench.

The run took 22,477 s of CPU time (375 minutes, user plus sys) and
55.5 minutes on eight cores. It misses the architecture's 190 CPU-minutes
for the revision with the array in, and a two-core host would run past
CI's 120-minute limit (it was not run pinned), so ci_cpu_time stands in
signoff/pending with the three attempts of the CI time record (note "CI run
CPU time"). The five 69-cycle marches took 200 of those minutes, 40 each
with all eight cores busy, and the array's own testbench 31. The CI run of
commit b0aeab2 on 2026-12-26, before the array, pinned to two cores, took
16,884 s (281 minutes) and 2 hours 26 minutes, with 32 CPU-minutes a march.

The planted faults were caught in the same run: the swapped sense outputs by
reads_at_60_percent_duty, the read window opened on writes by
sequencer_ordering, the clock gate on the registered enable by
sequencer_bench, the replica bitline's wire typed ten times too large by
replica_bitline_capacitance (on the model's capacitance block runs), and a
bitline via left out at the sense amplifier by the column's LVS.

## 4. Use

Each command below builds what it needs from a fresh clone, the Python
packages of requirements.txt included (into build/venv, which make puts first
on PATH). The run times are CPU times on one core of this machine.

| Command | What it does | Run time |
|---|---|---|
| `make demo` | Builds the leaf netlists, the drawn column and the sequencer, then writes four words at the typical corner, reads each back in the next cycle (the power sequence, 8 cycles) and prints every word read back | about 3 minutes |
| `make march` | The 69-cycle march at the typical corner (both checkerboards, then solid words read after their complement), with every word read back and the least and greatest differential at sae | about 25 minutes |
| `make check` | Builds everything, then runs the unit tests and `signoff run` on every configuration in signoff/ side by side, each into its own log under build/logs, and prints the tests' log, signoff/pending and each configuration's log once all have ended | see section 3 |
| `make crossings`, `make margin-sweep`, `make grid` | The runs outside CI: each block's shortest bench at the corner crossings, the 40-seed margin sweep and the supply-temperature grid of the access time, each writing its table into doc/ | see each table |
| `make model-grid` | The model bench at the five corners over five supplies and five temperatures, 125 points, writing its table and CSV into doc/ | 16,381 s of CPU, 54 minutes on 6 workers |
| `make plots` | Runs the butterfly benches and the model bench at tt and draws the datasheet's curves into doc/ from them and from the model grid's CSV | about 2 minutes |
| `make flow` | The stock OpenROAD flow on the sequencer at its slow and fast corners, and the address check after it (also part of `make all`) | about 1 CPU-minute |

`.ci/run` installs make and rsync where they are missing and then runs `make
check`.

The project needs ngspice, xschem, Magic, KLayout's Python module, Yosys,
Icarus Verilog, OpenROAD with its flow scripts in $FLOW_HOME and the IHP
SG13G2 kit under $PDK_ROOT, and the sign-off tool `signoff`. Of the unit
tests, tests/test_sequencer_tb.py needs Icarus Verilog, Yosys and cocotb,
tests/test_netlist_spice.py needs Yosys, and tests/test_layout_rules.py the
klayout module of requirements.txt; the others need Python alone. `signoff` judges every row of
the specification over its corners and mismatch samples. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which lists
every row not yet met and every part of the specification not yet built.

## 5. Sources

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: bitcell, replica_cell, precharge, write_driver, sense_amp, dout_latch, predecoder, row_driver |
| spice/ | Hand-written levels: column, replica_column, row_decoder; forbit.spice is typed out by scripts/gen_forbit.py |
| rtl/ | Sequencer in SystemVerilog, synthesised by scripts/synth_sequencer.tcl |
| flow/ | Settings, constraints and hooks of the stock OpenROAD flow for the sequencer, and the address check after it (address_check.tcl); scripts/netlist_spice.py writes the routed and the synthesised netlists as SPICE with Yosys write_spice |
| model/ | Read-path model (read_path.py), the sense amplifier's noise figure (noise.py) and the model bench that simulates its blocks and checks it against the extracted column (bench.py) |
| benches/ | ngspice testbenches; model_*.sp are the block runs of the model bench; stim_*.inc are typed out by measure/stimulus.py, cells_*.inc by scripts/gen_forbit.py |
| measure/ | Measurement code run after the benches (SNM, retention, read-back, access time, supply current) and on the drawn blocks (LU.b, wide-metal spacing, wiring of named nets) |
| layout/ | The Magic scripts of the drawn blocks (column.tcl, replica_column.tcl, row_decoder.tcl), array.tcl, which places sixteen columns and the replica column into the array, and draw.tcl, the drawing procedures they share; scripts/plot_layout.py draws doc/column_layout.png and doc/array_layout.png from their GDS |
| signoff/ | Sign-off configurations (forbit.toml for the macro, column.toml, array.toml and row_decoder.toml for the drawn blocks), the locked limits and the pending list |
| sweeps/ | Configuration of the corner crossings, run by scripts/sweeps.py outside CI |
| tests/ | Unit tests, the sequencer's Icarus testbench and cocotb bench (sequencer_bench.py), test inputs (cases/) and planted faults (faults/) |
| doc/ | Datasheet, bitcell sizing, plan review record, sweep and grid records, and notes on design failures (notes/); the PNGs are drawn by scripts/plot_curves.py and scripts/plot_layout.py, model_grid.csv is written by scripts/sweeps.py |
