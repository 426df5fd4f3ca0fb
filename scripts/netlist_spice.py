#!/usr/bin/env python3
# =============================================================================
# netlist_spice.py  Gate netlist to SPICE through Yosys write_spice
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "scripts" / "write_spice.tcl"
SUPPLIES = ("VDD", "VSS")
OPEN_PREFIX = "open_"


class NetlistError(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    return cells / "spice" / "sg13g2_stdcell.spice", cells / "verilog" / "sg13g2_stdcell.v"


# -----------------------------------------------------------------------------
# Kit views
# -----------------------------------------------------------------------------

def read_subckt_pins(path):
    """Pin order of every .subckt in a SPICE library."""
    joined = re.sub(r"\n\+", " ", Path(path).read_text())
    pins = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


def read_outputs(path):
    """Output pins of every module in a Verilog cell library."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", Path(path).read_text(), flags=re.S)
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
        names = set()
        for declaration in re.findall(r"\boutput\b([^;]*);", match.group(2)):
            declaration = re.sub(r"\b(reg|wire)\b|\[[^\]]*\]", " ", declaration)
            names.update(name.strip() for name in declaration.split(",") if name.strip())
        outputs[match.group(1)] = names
    if not outputs:
        raise NetlistError(f"no module in {path}")
    return outputs


def stubs(kit_pins, kit_outputs):
    """Black-box modules whose port order is that of the kit's subcircuits."""
    lines = ["// Black boxes written by scripts/netlist_spice.py from the kit's .subckt lines", ""]
    for cell, pins in sorted(kit_pins.items()):
        lines.append("(* blackbox *)")
        lines.append(f"module {cell} ({', '.join(pins)});")
        for pin in pins:
            if pin in SUPPLIES:
                direction = "inout"
            elif pin in kit_outputs.get(cell, ()):
                direction = "output"
            else:
                direction = "input"
            lines.append(f"  {direction} {pin};")
        lines.append("endmodule")
        lines.append("")
    return "\n".join(lines)


def port_list(text, top):
    """Port names of a module in a non-ANSI Verilog netlist, in order."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    match = re.search(r"\bmodule\s+\\?" + re.escape(top) + r"\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"no module {top}")
    names = [name.strip().lstrip("\\") for name in match.group(1).split(",") if name.strip()]
    declarations = {}
    for direction, bits, body in re.findall(r"\b(input|output|inout)\b\s*(\[[^\]]*\])?([^;]*);", match.group(2)):
        for name in body.split(","):
            declarations[name.strip().lstrip("\\")] = (direction, bits)
    missing = [name for name in names if name not in declarations]
    if missing:
        raise NetlistError(f"port {missing[0]} of {top} has no direction")
    return [(name, *declarations[name]) for name in names]


def wrapper(top, order, ports):
    """Module top with the ports of order, around the netlist renamed top_core."""
    if sorted(name for name, _, _ in order) != sorted(name for name, _, _ in ports):
        raise NetlistError(f"ports of {top} differ from the reference")
    widths = {name: bits for name, _, bits in ports}
    lines = [f"module {top} ({', '.join(name for name, _, _ in order)});"]
    for name, direction, bits in order:
        if widths[name] != bits:
            raise NetlistError(f"port {name} of {top} is {widths[name] or 'one bit'}, not {bits or 'one bit'}")
        lines.append(f"  {direction} {bits + ' ' if bits else ''}{name};")
    connections = ", ".join(f".{name}({name})" for name, _, _ in order)
    lines.append(f"  {top}_core core ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Output check
# -----------------------------------------------------------------------------

def check(text, top, kit_pins, kit_outputs):
    """Every instance on kit pins, supplies in place, no open input."""
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    headers = [line for line in body if line.upper().startswith(".SUBCKT")]
    if [line.split()[1] for line in headers] != [top]:
        raise NetlistError(f"expected one subcircuit {top}, found {len(headers)}")
    ports = headers[0].split()[2:]
    if ports[-2:] != list(SUPPLIES):
        raise NetlistError(f"subcircuit {top} does not end in {' '.join(SUPPLIES)}")

    instances = 0
    for line in body:
        words = line.split()
        keyword = words[0].upper()
        if keyword in (".SUBCKT", ".ENDS"):
            continue
        if keyword[0] != "X":
            raise NetlistError(f"element other than a cell: {line}")
        cell, nodes = words[-1], words[1:-1]
        if cell not in kit_pins:
            raise NetlistError(f"{words[0]}: cell {cell} is not in the kit")
        pins = kit_pins[cell]
        if len(nodes) != len(pins):
            raise NetlistError(f"{words[0]}: {cell} has {len(pins)} pins, written with {len(nodes)}")
        for pin, node in zip(pins, nodes):
            if pin in SUPPLIES:
                if node != pin:
                    raise NetlistError(f"{words[0]}: supply {pin} of {cell} is on {node}")
            elif pin in kit_outputs.get(cell, ()):
                if node in SUPPLIES:
                    raise NetlistError(f"{words[0]}: output {pin} of {cell} is shorted to {node}")
            elif node.startswith(OPEN_PREFIX):
                raise NetlistError(f"{words[0]}: input {pin} of {cell} is not connected")
        instances += 1
    if instances == 0:
        raise NetlistError(f"subcircuit {top} holds no cell")
    return instances


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def convert(verilog, spice, top, kit_pins, kit_outputs, ports_like=None):
    verilog, spice = Path(verilog), Path(spice)
    if not verilog.is_file():
        raise NetlistError(f"no netlist {verilog}")
    spice.parent.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(dir=spice.parent) as work:
        work = Path(work)
        (work / "stubs.v").write_text(stubs(kit_pins, kit_outputs))
        environment = dict(os.environ,
                           SPICE_TOP=top,
                           SPICE_STUBS=str(work / "stubs.v"),
                           SPICE_NETLIST=str(verilog.resolve()),
                           SPICE_CELL_LIST=str(work / "cells.txt"),
                           SPICE_OUTPUT=str(work / "out.spice"))
        if ports_like:
            order = port_list(Path(ports_like).read_text(), top)
            ports = port_list(verilog.read_text(), top)
            if [name for name, _, _ in order] != [name for name, _, _ in ports]:
                (work / "wrapper.v").write_text(wrapper(top, order, ports))
                environment["SPICE_WRAPPER"] = str(work / "wrapper.v")
        result = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-c", str(WRITER)],
                                env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            log = (work / "yosys.log").read_text() if (work / "yosys.log").exists() else ""
            errors = [line for line in (log + result.stderr).splitlines() if "ERROR" in line]
            raise NetlistError(errors[0] if errors else f"yosys exited with {result.returncode}")

        text = (work / "out.spice").read_text()
        count = check(text, top, kit_pins, kit_outputs)
        spice.write_text(text)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate netlist as SPICE with Yosys write_spice.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports-like", help="netlist whose port order the subcircuit takes")
    parser.add_argument("--kit-spice", help="SPICE library of the cells (default: the kit's)")
    parser.add_argument("--kit-verilog", help="Verilog models of the cells (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        if args.kit_spice and args.kit_verilog:
            spice_library, verilog_library = args.kit_spice, args.kit_verilog
        else:
            spice_library, verilog_library = kit_files()
            spice_library = args.kit_spice or spice_library
            verilog_library = args.kit_verilog or verilog_library
        count = convert(args.verilog, args.spice, args.top,
                        read_subckt_pins(spice_library), read_outputs(verilog_library),
                        ports_like=args.ports_like)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    print(f"netlist_spice: {count} cells in {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
