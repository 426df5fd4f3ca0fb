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
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import Optional

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "scripts" / "write_spice.tcl"
SUPPLIES = ("VDD", "VSS")
OPEN_PREFIX = "open_"
LOAD_PREFIX = "spef_net_"
WIRE_PREFIX = "Cwire_"
FEMTOFARADS = {"PF": Decimal(1000), "FF": Decimal(1)}
FREE_SECTIONS = ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE")
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")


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
        if words[0].startswith(WIRE_PREFIX):
            if len(words) != 4 or words[0] != WIRE_PREFIX + words[1] or words[2] != "VSS":
                raise NetlistError(f"malformed wire load: {line}")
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
# Extracted wire load
# -----------------------------------------------------------------------------

@dataclass
class SpefNet:
    raw: str
    name: str
    bit: Optional[int]
    femtofarads: Decimal

    def verilog(self):
        """The net as a Verilog expression."""
        reference = self.name if SIMPLE_NAME.match(self.name) else f"\\{self.name} "
        return reference if self.bit is None else f"{reference}[{self.bit}]"


def spef_name(raw, divider, bus):
    """Identifier and bus bit of a SPEF name, its escapes removed."""
    characters = []
    index = 0
    while index < len(raw):
        if raw[index] == "\\":
            if index + 1 == len(raw):
                raise NetlistError(f"name {raw} ends in an escape")
            characters.append((raw[index + 1], True))
            index += 2
        else:
            characters.append((raw[index], False))
            index += 1

    bit = None
    opening, closing = bus
    if characters and characters[-1] == (closing, False):
        plain = [position for position, (character, escaped) in enumerate(characters)
                 if character == opening and not escaped]
        digits = characters[plain[-1] + 1:-1] if plain else []
        if not digits or not all(character.isdigit() and not escaped for character, escaped in digits):
            raise NetlistError(f"name {raw} has a malformed bus bit")
        bit = int("".join(character for character, _ in digits))
        characters = characters[:plain[-1]]

    for character, escaped in characters:
        if not escaped and character in (divider, opening, closing):
            raise NetlistError(f"name {raw} holds an unescaped '{character}'")
    name = "".join(character for character, _ in characters)
    if not name:
        raise NetlistError(f"empty name {raw}")
    return name, bit


def read_spef(path, top):
    """Total capacitance of every net of a SPEF file, coupling included."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no SPEF {path}")
    lines = [re.sub(r"(^|\s)//.*", "", line).strip() for line in path.read_text().splitlines()]
    lines = [(number, line) for number, line in enumerate(lines, 1) if line]
    if not lines or not lines[0][1].startswith("*SPEF"):
        raise NetlistError(f"{path} is not a SPEF file")

    header, names, nets, seen = {}, {}, [], set()
    section, net = None, None
    for number, line in lines:
        where = f"{path.name}, line {number}"
        words = line.split()
        keyword = words[0]

        # inside a net
        if net is not None:
            if keyword == "*END":
                check_total(net, where)
                nets.append(net["entry"])
                net = None
            elif keyword in ("*CONN", "*RES", "*INDUC"):
                section = keyword
            elif keyword == "*CAP":
                section, net["caps"] = keyword, Decimal(0)
            elif section is None or keyword in ("*D_NET", "*R_NET", "*D_PNET", "*R_PNET", "*NAME_MAP"):
                raise NetlistError(f"{where}: {keyword} inside net {net['raw']}")
            elif section == "*CAP":
                if len(words) not in (3, 4) or not words[0].isdigit():
                    raise NetlistError(f"{where}: malformed capacitance {line}")
                net["caps"] += number_of(words[-1], where)
            continue

        # name map, ports and the other header sections
        if re.fullmatch(r"\*\d+", keyword):
            if section == "*NAME_MAP":
                if len(words) != 2 or keyword in names:
                    raise NetlistError(f"{where}: malformed name map entry {line}")
                names[keyword] = words[1]
            elif section not in FREE_SECTIONS:
                raise NetlistError(f"{where}: unexpected {line}")
        elif keyword == "*D_NET":
            if "*C_UNIT" not in header or "*BUS_DELIMITER" not in header or "*DIVIDER" not in header:
                raise NetlistError(f"{where}: *D_NET before *C_UNIT, *DIVIDER and *BUS_DELIMITER")
            if len(words) not in (3, 5) or (len(words) == 5 and words[3] != "*V"):
                raise NetlistError(f"{where}: malformed {line}")
            raw = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if raw.startswith("*"):
                raise NetlistError(f"{where}: {words[1]} is not in the name map")
            if raw in seen:
                raise NetlistError(f"{where}: net {raw} is given twice")
            seen.add(raw)
            total = number_of(words[2], where)
            name, bit = spef_name(raw, header["*DIVIDER"], header["*BUS_DELIMITER"])
            net = {"raw": raw, "total": total, "caps": None,
                   "entry": SpefNet(raw, name, bit, total * header["*C_UNIT"])}
            section = None
        elif keyword in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise NetlistError(f"{where}: {keyword} is not read, only *D_NET")
        elif keyword == "*DESIGN":
            design = line.split(None, 1)[1].strip().strip('"') if len(words) > 1 else ""
            if design != top:
                raise NetlistError(f"{path} is of design {design or 'none'}, not {top}")
        elif keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in FEMTOFARADS:
                raise NetlistError(f"{where}: malformed {line}")
            header[keyword] = number_of(words[1], where) * FEMTOFARADS[words[2].upper()]
        elif keyword == "*DIVIDER":
            header[keyword] = words[1] if len(words) == 2 and len(words[1]) == 1 else None
            if header[keyword] is None:
                raise NetlistError(f"{where}: malformed {line}")
        elif keyword == "*BUS_DELIMITER":
            pair = "".join(words[1:])
            if len(pair) != 2 or pair[0] == pair[1]:
                raise NetlistError(f"{where}: bus delimiter {pair} is not a pair of characters")
            header[keyword] = (pair[0], pair[1])
        elif keyword.startswith("*") and keyword != "*END":
            section = keyword
        elif section not in FREE_SECTIONS or keyword == "*END":
            raise NetlistError(f"{where}: unexpected {line}")

    if net is not None:
        raise NetlistError(f"{path} ends inside net {net['raw']}")
    if not nets:
        raise NetlistError(f"{path} holds no *D_NET")
    return nets


def check_total(net, where):
    """A net's *CAP entries, coupling included, add up to its total."""
    if net["caps"] is None:
        return
    allowed = max(net["total"] * Decimal("1e-4"), Decimal("1e-6"))
    if abs(net["caps"] - net["total"]) > allowed:
        raise NetlistError(f"{where}: *CAP of {net['raw']} add up to {net['caps']}, "
                           f"not to its total {net['total']}")


def number_of(text, where):
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite() or value < 0:
        raise NetlistError(f"{where}: {text} is not a capacitance")
    return value


def module_match(text, top):
    """The module top: its body after the port list, then endmodule."""
    match = re.search(r"\bmodule\s+\\?" + re.escape(top) + r"\b.*?;(.*?)(\bendmodule\b)", text, re.S)
    if not match:
        raise NetlistError(f"no module {top}")
    return match


def declared_nets(text, top):
    """Declared nets of a module and their ranges (None for one bit)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    tokens = re.findall(r"\\\S+|[A-Za-z_][\w$]*|\d+|\S", module_match(text, top).group(1))
    nets = {}
    index = 0
    while index < len(tokens):
        if tokens[index] not in ("input", "output", "inout", "wire", "tri"):
            index += 1
            continue
        index += 1
        while index < len(tokens) and tokens[index] in ("wire", "reg", "logic", "signed"):
            index += 1
        bits = None
        if index < len(tokens) and tokens[index] == "[":
            window = tokens[index:index + 5]
            if len(window) < 5 or window[2] != ":" or window[4] != "]" \
                    or not (window[1].isdigit() and window[3].isdigit()):
                raise NetlistError(f"range {' '.join(window)} in {top} is not read")
            bits = (int(window[1]), int(window[3]))
            index += 5
        while index < len(tokens) and tokens[index] != ";":
            if tokens[index] != ",":
                nets[tokens[index].lstrip("\\")] = bits
            index += 1
    return nets


def find_nets(spef_nets, text, top, spef, verilog):
    """Every SPEF net must name a declared net of the netlist."""
    declared = declared_nets(text, top)
    for net in spef_nets:
        bits = declared.get(net.name, "absent")
        if net.bit is None:
            found = bits is None
        else:
            found = bits not in (None, "absent") and min(bits) <= net.bit <= max(bits)
        if not found:
            raise NetlistError(f"net {net.raw} of {spef} is not in {verilog}")


def with_loads(text, top, spef_nets):
    """The netlist with one load cell on every SPEF net."""
    loads = [f"  (* keep *) {LOAD_PREFIX}{index} {LOAD_PREFIX}{index}_load (.A({net.verilog()}));"
             for index, net in enumerate(spef_nets)]
    cut = module_match(text, top).start(2)
    return text[:cut] + "\n".join(loads) + "\n" + text[cut:]


def load_stubs(count):
    lines = []
    for index in range(count):
        lines += ["(* blackbox *)", f"module {LOAD_PREFIX}{index} (A);", "  input A;", "endmodule", ""]
    return "\n".join(lines)


def place_wire_load(text, top, spef_nets, spef):
    """Load cells written by Yosys become grounded capacitors on their nodes."""
    lines, nodes, kept = text.splitlines(), {}, []
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1].startswith(LOAD_PREFIX):
            index = int(words[-1][len(LOAD_PREFIX):])
            if len(words) != 3 or index in nodes:
                raise NetlistError(f"load of net {spef_nets[index].raw} written as {line}")
            nodes[index] = words[1]
        else:
            kept.append(line)

    # The load cells took numbers among the cells'. The cells are numbered
    # again in order, so that they keep the names of a netlist without loads.
    cells = 0
    for position, line in enumerate(kept):
        words = line.split()
        if words and words[0].upper().startswith("X"):
            kept[position] = " ".join([f"X{cells}"] + words[1:])
            cells += 1
    lost = [net.raw for index, net in enumerate(spef_nets) if index not in nodes]
    if lost:
        raise NetlistError(f"net {lost[0]} of {spef} was lost on the way to SPICE")

    # every loaded node must reach a cell or a port of the subcircuit
    connected = set()
    for line in kept:
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            connected.update(words[2:])
        elif words and words[0].upper().startswith("X"):
            connected.update(words[1:-1])
    owners = {}
    for index, node in sorted(nodes.items()):
        raw = spef_nets[index].raw
        if node not in connected:
            raise NetlistError(f"net {raw} of {spef} reaches no cell in the netlist")
        if node in owners:
            raise NetlistError(f"nets {owners[node]} and {raw} of {spef} are the one node {node}")
        owners[node] = raw

    total = sum(net.femtofarads for net in spef_nets)
    capacitors = [f"* wire load, the total capacitance of each net in {Path(spef).name}: "
                  f"{len(spef_nets)} nets, {format(total.normalize(), 'f')} fF"]
    for index, net in enumerate(spef_nets):
        capacitors.append(f"{WIRE_PREFIX}{nodes[index]} {nodes[index]} VSS "
                          f"{format(net.femtofarads.normalize(), 'f')}f")
    end = [position for position, line in enumerate(kept) if line.split()[:2] == [".ENDS", top]]
    if len(end) != 1:
        raise NetlistError(f"no .ENDS {top}")
    kept[end[0]:end[0]] = capacitors
    return "\n".join(kept) + "\n", total


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def convert(verilog, spice, top, kit_pins, kit_outputs, ports_like=None, spef=None):
    verilog, spice = Path(verilog), Path(spice)
    if not verilog.is_file():
        raise NetlistError(f"no netlist {verilog}")
    spice.parent.mkdir(parents=True, exist_ok=True)
    spef_nets = read_spef(spef, top) if spef else []
    source = verilog.read_text()
    if spef_nets:
        find_nets(spef_nets, source, top, spef, verilog)

    with tempfile.TemporaryDirectory(dir=spice.parent) as work:
        work = Path(work)
        (work / "stubs.v").write_text(stubs(kit_pins, kit_outputs) + "\n" + load_stubs(len(spef_nets)))
        (work / "netlist.v").write_text(with_loads(source, top, spef_nets) if spef_nets else source)
        environment = dict(os.environ,
                           SPICE_TOP=top,
                           SPICE_STUBS=str(work / "stubs.v"),
                           SPICE_NETLIST=str(work / "netlist.v"),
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
        total = None
        if spef_nets:
            text, total = place_wire_load(text, top, spef_nets, spef)
        count = check(text, top, kit_pins, kit_outputs)
        spice.write_text(text)
    return count, len(spef_nets), total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate netlist as SPICE with Yosys write_spice.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports-like", help="netlist whose port order the subcircuit takes")
    parser.add_argument("--kit-spice", help="SPICE library of the cells (default: the kit's)")
    parser.add_argument("--kit-verilog", help="Verilog models of the cells (default: the kit's)")
    parser.add_argument("--spef", help="extracted parasitics whose net totals become grounded capacitors")
    args = parser.parse_args(argv)

    try:
        if args.kit_spice and args.kit_verilog:
            spice_library, verilog_library = args.kit_spice, args.kit_verilog
        else:
            spice_library, verilog_library = kit_files()
            spice_library = args.kit_spice or spice_library
            verilog_library = args.kit_verilog or verilog_library
        count, loads, total = convert(args.verilog, args.spice, args.top,
                                      read_subckt_pins(spice_library), read_outputs(verilog_library),
                                      ports_like=args.ports_like, spef=args.spef)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    if args.spef:
        print(f"netlist_spice: {count} cells and {loads} wire loads, "
              f"{format(total.normalize(), 'f')} fF, in {args.spice}")
    else:
        print(f"netlist_spice: {count} cells in {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
