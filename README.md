# Forbit

Forbit is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2
(sg13_lv devices). A power-management sequencer keeps its fault records and
trim shadow values in it, so it must write and read from 1.08 to 1.32 V and
from -40 to 125 C at a 50 MHz clock, with access under 6 ns. Every block is
designed at transistor level: leaf cells are xschem schematics, the levels
above them are hand-written SPICE, and the sequencer is SystemVerilog
synthesised onto the kit's standard cells and simulated as their transistor
netlists.

## 1. Design

The array has 16 rows of 16 bitcells, one word a row, with no column
multiplexer. A replica column at the far end of the word lines discharges its
bitline through four cells that always read 0, and an inverter on it starts
sense enable, so sense timing follows the cell current over process, supply
and temperature instead of a gate delay.

```
            A[3:0] D[15:0] WE EN RST_N CLK
                        |
              +---------v----------+  a_q[3:0]  +-------------+  WL[15:0]
              |  sequencer (SV on  |----------->| row decoder |-----------+
              |  sg13g2 std cells) |  wl_en     | predecode + |           |
              +--+----+----+----+--+----------->| NAND3 + INV |   +-------v-------+  RWL  +---------+
                 |    |    |    ^               +-------------+   | 16 x 16 array |<------| replica |
           pre_n |  we_en sae   | rbl_done                        | of bitcells   |       | column  |
                 |    |    |    +---------------------------------| (VDDA)        |       | (VDDA)  |
                 v    v    v                                      +-------+-------+       +---------+
              +--------------------------------------------------------+  BL/BLB x 16
              | 16 column peripheries: precharge and equalizer,        |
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
departure, a pull-up length of 0.20 um, and its reason are given in
doc/bitcell_sizing.rst.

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

The table gives each row of the specification with the figure seen and the
run that made it. All figures are from the schematic with estimated wire
loads, because no block is drawn yet.

RESULTS_TABLE

## 4. Use

Two commands do all the set-up and work from a fresh clone on a machine with
the tools below.

| Command | What it does |
|---|---|
| `make demo` | Builds every netlist and the sequencer, then writes and reads the checkerboard march at the typical corner and prints every word read back |
| `make check` | Builds everything, runs the unit tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages of requirements.txt (and make and
rsync where they are missing) and then runs `make check`.

The project needs ngspice, xschem, Yosys, Icarus Verilog and the IHP SG13G2
kit under $PDK_ROOT, and the sign-off tool `signoff`. `signoff` judges every
row of the specification over its corners and mismatch samples. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which lists
every row not yet met and every part of the specification not yet built.

## 5. Sources

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: bitcell, replica_cell, precharge, write_driver, sense_amp, dout_latch, predecoder, row_driver |
| spice/ | Hand-written levels: column, replica_column, row_decoder; forbit.spice is typed out by scripts/gen_forbit.py |
| rtl/ | Sequencer in SystemVerilog, synthesised by scripts/synth_sequencer.tcl and written as SPICE by scripts/verilog_to_spice.py |
| benches/ | ngspice testbenches; stim_*.inc are typed out by measure/stimulus.py, cells_*.inc by scripts/gen_forbit.py |
| measure/ | Measurement code run after the benches (SNM, retention, read-back, access time, supply current) |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, the sequencer testbench, test inputs (cases/) and planted faults (faults/) |
| doc/ | Bitcell sizing, the plan review record and notes on design failures (notes/) |
