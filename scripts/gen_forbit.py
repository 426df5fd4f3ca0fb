#!/usr/bin/env python3
# =============================================================================
# gen_forbit.py  Types out the regular top-level netlist
# =============================================================================
"""Write spice/forbit.spice, the macro's top level around the array of 16
identical columns, benches/cells_save.inc, the storage nodes that macro
benches save, and benches/cells_ic.inc, the array's power-up state."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure.stimulus import BITS, WORDS, power_up  # noqa: E402


# -----------------------------------------------------------------------------
# Estimated wire
# -----------------------------------------------------------------------------
# Lengths in um follow the floorplan of the drawn array, with column 0 next to
# the row decoder and the sequencer's right edge on the core's left edge. The
# y figures are those of layout/column.tcl, whose array ends at y = 0.
WIRE_PER_UM   = 0.2                       # fF/um, Metal2 and Metal3
PITCH         = 3.6                       # column pitch
COLUMN_FOOT   = -(78.47 - WORDS * 2.95)   # lower edge of the drawn column, -31.27
SAE_TRACK     = -8.18                     # sae across the column, Metal3
D_STRAP_X     = 2.3                       # d on Metal4, from D_STRAP_FOOT up
D_STRAP_FOOT  = -29.4
SENSE_OUTPUT  = -21.98                    # out and outb, second inverter stage
LATCH_INPUT   = 3.78 / 2                  # half a kit cell row into the latch
SEQUENCER_JOG = 2.0                       # sequencer pin to the bus

# The decoder is not drawn, so a_q is taken as a 20 um run up into the
# predecoders at its foot and across them.
ADDRESS_RUN   = 20.0


def wire_estimates():
    """Node, length in um and group of every estimated wire."""
    to_latch = SENSE_OUTPUT - COLUMN_FOOT + LATCH_INPUT
    wires = [("read_window", BITS * PITCH + PITCH / 2 + SAE_TRACK - COLUMN_FOOT, "read")]
    wires += [(f"a_q{bit}", ADDRESS_RUN, "address") for bit in range(4)]
    wires += [(f"d_q{bit}", SEQUENCER_JOG + bit * PITCH + D_STRAP_X + D_STRAP_FOOT - COLUMN_FOOT, "data")
              for bit in range(BITS)]
    for bit in range(BITS):
        wires += [(f"out{bit}", to_latch, "sense"), (f"outb{bit}", to_latch, "sense")]
    return [(node, round(length, 2), group) for node, length, group in wires]


TITLES = {
    "read": "read window, along the latch row and up the replica column to the sae driver",
    "address": "address bus, up into the predecoders at the foot of the row decoder",
    "data": "data bus, along the latch row and up to each column's d strap",
    "sense": "sense outputs, down from the second inverter stage into the output latch",
}


def estimated_wire(groups, bit=None):
    """Capacitors of the given groups, for one bit's nets where bit is set."""
    lines = []
    group = None
    for node, length, kind in wire_estimates():
        if kind not in groups or (bit is not None and node.rstrip("0123456789") + str(bit) != node):
            continue
        if kind != group:
            lines += ["", f"* {TITLES[kind]}"]
            group = kind
        name = node.rstrip("0123456789") if bit is not None else node
        capacitance = f"{round(length * WIRE_PER_UM, 2):g}f"
        lines.append(f"cwire_{name:<12} {name:<12} VSS {capacitance:<7} $ {length:g} um at {WIRE_PER_UM:g} fF/um")
    return lines


WIRE_NOTE = [
    "* No extraction covers the estimated wires until the array is drawn. Lengths",
    "* follow the floorplan of the drawn array, with column 0 next to the row",
    "* decoder and the sequencer's right edge on the core's left edge, at "
    f"{WIRE_PER_UM:g} fF/um",
    "* as in the row decoder's estimates.",
]


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width))


def control():
    """Sequencer, control drivers and row decoder, with the wire they drive."""
    return [
        "* " + "-" * 76,
        "* Control: sequencer, drivers and row decoder",
        "* " + "-" * 76,
        "* The model and the sequencer benches instantiate this block, so that they",
        "* see the macro's own loads.",
        "",
        f".subckt forbit_control CLK RST_N EN WE {bus('A', 4)} {bus('D', BITS)} {bus('a_q', 4)} "
        f"{bus('d_q', BITS)} wl_en pre_n we_en read_window {bus('wl', WORDS)} rwl VDD VSS",
        "",
        "* sequencer",
        f"xseq CLK RST_N EN WE {bus('A', 4)} {bus('D', BITS)} {bus('a_q', 4)} "
        f"{bus('d_q', BITS)} wl_en_seq pre_n_seq we_en_seq read_window VDD VSS sequencer",
        "",
        "* control drivers",
        "xdrv_wl_en  wl_en  wl_en_seq  VDD VSS sg13g2_buf_4    $ 17 NAND3 inputs and the wire",
        "xdrv_pre_n  pre_n  pre_n_seq  VDD VSS sg13g2_buf_16   $ 17 precharge cells, 51 PMOS gates",
        "xdrv_we_en  we_en  we_en_seq  VDD VSS sg13g2_buf_8    $ 16 write drivers",
        "",
        "* row decoder",
        f"xdec a_q3 a_q2 a_q1 a_q0 wl_en {bus('wl', WORDS)} rwl VDD VSS row_decoder",
        "",
        *WIRE_NOTE,
        *estimated_wire({"read", "address", "data"}),
        "",
        ".ends forbit_control",
        "",
    ]


def output():
    """One bit's output latch with the estimated wire from its sense amplifier."""
    return [
        "* " + "-" * 76,
        "* Output: latch and its input wires",
        "* " + "-" * 76,
        "",
        ".subckt forbit_output outb out Q VDD VSS",
        "xlat outb out Q VDD VSS dout_latch",
        *estimated_wire({"sense"}, bit=0),
        ".ends forbit_output",
        "",
    ]


def netlist():
    word_lines = bus("wl", WORDS)
    lines = [
        "* " + "=" * 76,
        "* forbit.spice  Forbit 16x16 SRAM macro top level",
        "* " + "=" * 76,
        "* Generated by scripts/gen_forbit.py; edit the script, not this file.",
        "",
        *control(),
        *output(),
        "* " + "-" * 76,
        "* Macro",
        "* " + "-" * 76,
        "",
        f".subckt forbit CLK RST_N EN WE {bus('A', 4)} {bus('D', BITS)} {bus('Q', BITS)} VDD VDDA VSS",
        "",
        "* sequencer, drivers and row decoder",
        f"xctl CLK RST_N EN WE {bus('A', 4)} {bus('D', BITS)} {bus('a_q', 4)} {bus('d_q', BITS)} "
        f"wl_en pre_n we_en read_window {word_lines} rwl VDD VSS forbit_control",
        "",
        "* array: sixteen columns and the replica column",
        f"xarray {word_lines} rwl pre_n we_en sae read_window rbl_done rbl {bus('d_q', BITS)} "
        f"{bus('out', BITS)} {bus('outb', BITS)} VDD VDDA VSS array",
        "",
        "* output latches",
    ]
    for bit in range(BITS):
        lines.append(f"xout{bit} outb{bit} out{bit} Q{bit} VDD VSS forbit_output")
    lines += ["", ".ends forbit", ""]
    return "\n".join(lines)


# The drawn array is simulated as its flat extracted netlist, in which the
# node q of bitcell k of column b is xcolb_xcellk_q
def cell_node(bit, word, node):
    return f"xdut.xarray.xcol{bit}_xcell{word}_{node}"


def cells_save():
    lines = [
        "* Generated by scripts/gen_forbit.py; edit the script, not this file.",
        "* storage node q of every bitcell, for the mid-rail check",
    ]
    for bit in range(BITS):
        nodes = " ".join(f"v({cell_node(bit, word, 'q')})" for word in range(WORDS))
        lines.append(f".save {nodes}")
    return "\n".join(lines) + "\n"


def cells_ic():
    """Start every cell opposite to the checkerboard, so the first writes must flip it."""
    lines = [
        "* Generated by scripts/gen_forbit.py; edit the script, not this file.",
        "* power-up state of the array, the inverse checkerboard",
    ]
    for word in range(WORDS):
        state = power_up(word)
        for bit in range(BITS):
            high = (state >> bit) & 1
            q, qb = ("{vdda}", "0") if high else ("0", "{vdda}")
            lines.append(f".ic v({cell_node(bit, word, 'q')})={q} v({cell_node(bit, word, 'qb')})={qb}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "."
    with open(f"{folder}/spice/forbit.spice", "w") as handle:
        handle.write(netlist())
    with open(f"{folder}/benches/cells_save.inc", "w") as handle:
        handle.write(cells_save())
    with open(f"{folder}/benches/cells_ic.inc", "w") as handle:
        handle.write(cells_ic())
