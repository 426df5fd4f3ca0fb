#!/usr/bin/env python3
# =============================================================================
# verilog_to_spice.py  Gate-level Verilog to a SPICE subcircuit
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}
TIE_CELLS = {"VSS": "sg13g2_tielo", "VDD": "sg13g2_tiehi"}


class NetlistError(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    return cells / "spice" / "sg13g2_stdcell.spice", cells / "verilog" / "sg13g2_stdcell.v"


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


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
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b",
                             strip_comments(Path(path).read_text()), re.S):
        names = set()
        for declaration in re.findall(r"\boutput\b([^;]*);", match.group(2)):
            declaration = re.sub(r"\b(reg|wire)\b|\[[^\]]*\]", " ", declaration)
            names.update(name.strip() for name in declaration.split(",") if name.strip())
        outputs[match.group(1)] = names
    if not outputs:
        raise NetlistError(f"no module in {path}")
    return outputs


# -----------------------------------------------------------------------------
# Netlist parser
# -----------------------------------------------------------------------------

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{};,.:=#]")


def tokenize(text):
    tokens = []
    for match in TOKEN.finditer(text):
        tokens.append(match.group(0))
    leftover = TOKEN.sub(" ", text).split()
    if leftover:
        raise NetlistError(f"unexpected text {leftover[0]!r}")
    return tokens


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.widths = {}
        self.directions = {}
        self.instances = []
        self.assigns = []


def plain(name):
    return name[1:] if name.startswith("\\") else name


def parse_range(tokens, index):
    """[msb:lsb] at index; returns (bits in ascending order, next index)."""
    if tokens[index] != "[":
        return None, index
    msb, colon, lsb, close = tokens[index + 1:index + 5]
    if colon != ":" or close != "]":
        raise NetlistError("malformed range")
    low, high = sorted((int(msb), int(lsb)))
    return list(range(low, high + 1)), index + 5


def parse_net(tokens, index):
    """One connection expression: a net, a bit of a bus, a constant or nothing."""
    token = tokens[index]
    if token == ")":
        return None, index
    if token == "{":
        raise NetlistError("concatenation in a connection is not supported")
    if "'" in token:
        if token not in CONSTANTS:
            raise NetlistError(f"constant {token} is not a single 0 or 1")
        return token, index + 1
    name = plain(token)
    if tokens[index + 1] == "[":
        bit, close = tokens[index + 2:index + 4]
        if close != "]" or not bit.isdigit():
            raise NetlistError(f"malformed bit select on {name}")
        return (name, int(bit)), index + 4
    return name, index + 1


def parse(text):
    tokens = tokenize(strip_comments(text))
    if tokens.count("module") != 1:
        raise NetlistError("expected exactly one module")
    index = tokens.index("module")
    module = Module(plain(tokens[index + 1]))
    index += 2
    if tokens[index] != "(":
        raise NetlistError("module has no port list")
    index += 1
    while tokens[index] != ")":
        if tokens[index] != ",":
            module.ports.append(plain(tokens[index]))
        index += 1
    index += 2

    while index < len(tokens):
        token = tokens[index]
        if token == "endmodule":
            return module
        if token in ("input", "output", "inout", "wire"):
            index += 1
            bits, index = parse_range(tokens, index)
            while tokens[index] != ";":
                if tokens[index] != ",":
                    name = plain(tokens[index])
                    module.widths[name] = bits
                    if token != "wire":
                        module.directions[name] = token
                index += 1
            index += 1
        elif token == "assign":
            left, index = parse_net(tokens, index + 1)
            if tokens[index] != "=":
                raise NetlistError("assign without =")
            right, index = parse_net(tokens, index + 1)
            if tokens[index] != ";":
                raise NetlistError("assign of an expression is not supported")
            module.assigns.append((left, right))
            index += 1
        else:
            cell, name = token, plain(tokens[index + 1])
            if tokens[index + 2] != "(":
                raise NetlistError(f"unexpected {token!r}")
            index += 3
            pins = {}
            while tokens[index] != ")":
                if tokens[index] == ",":
                    index += 1
                    continue
                if tokens[index] != "." or tokens[index + 2] != "(":
                    raise NetlistError(f"instance {name}: connections must be named")
                pin = tokens[index + 1]
                net, index = parse_net(tokens, index + 3)
                if tokens[index] != ")":
                    raise NetlistError(f"instance {name}: malformed connection of {pin}")
                pins[pin] = net
                index += 1
            if tokens[index + 1] != ";":
                raise NetlistError(f"instance {name} is not closed")
            module.instances.append((cell, name, pins))
            index += 2
    raise NetlistError("no endmodule")


# -----------------------------------------------------------------------------
# Net names
# -----------------------------------------------------------------------------

def spice_name(net):
    if isinstance(net, tuple):
        return f"{net[0]}{net[1]}"
    return re.sub(r"[^\w]", "_", net)


def port_bits(module):
    bits = []
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        width = module.widths[port]
        bits.extend([port] if width is None else [(port, bit) for bit in width])
    return bits


class Nets:
    """Net aliases from assign statements, with ports and supplies as roots."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.tied = {}
        self.ports = set(port_bits(module))

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def bits(self, net):
        if isinstance(net, str) and net not in CONSTANTS and self.module.widths.get(net):
            return [(net, bit) for bit in self.module.widths[net]]
        return [net]

    def join(self, left, right):
        left_bits, right_bits = self.bits(left), self.bits(right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"assign of unequal widths to {spice_name(left_bits[0])}")
        for a, b in zip(left_bits, right_bits):
            a, b = self.find(a), self.find(b)
            if a == b:
                continue
            fixed_a = a in self.ports or a in CONSTANTS
            fixed_b = b in self.ports or b in CONSTANTS
            if fixed_a and fixed_b:
                if a in CONSTANTS and b in CONSTANTS:
                    raise NetlistError("assign joins two constants")
                if a in CONSTANTS or b in CONSTANTS:
                    port, constant = (b, a) if a in CONSTANTS else (a, b)
                    self.tied[port] = CONSTANTS[constant]
                    continue
                raise NetlistError(f"assign joins ports {spice_name(a)} and {spice_name(b)}")
            if fixed_a:
                self.parent[b] = a
            else:
                self.parent[a] = b

    def name(self, net):
        net = self.find(net)
        if net in CONSTANTS:
            return CONSTANTS[net]
        return spice_name(net)


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def convert(verilog_text, kit_pins, kit_outputs, source="netlist", generator="verilog_to_spice.py"):
    module = parse(verilog_text)
    nets = Nets(module)
    for left, right in module.assigns:
        nets.join(left, right)

    ports = [spice_name(bit) for bit in port_bits(module)] + list(SUPPLIES)
    seen = {}
    for port in ports:
        if port.lower() in seen:
            raise NetlistError(f"ports {seen[port.lower()]} and {port} collide in SPICE")
        seen[port.lower()] = port

    lines = [
        f"* Generated by {generator} from {source}; edit the RTL, not this file.",
        "* Pin order of every cell is that of the kit's own .subckt line.",
        "",
        ".subckt " + module.name + " " + " ".join(ports),
    ]

    names = {}
    for cell, instance, pins in module.instances:
        if cell not in kit_pins:
            raise NetlistError(f"instance {instance}: cell {cell} is not in the kit")
        order = kit_pins[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {sorted(unknown)[0]}")
        label = "x" + spice_name(instance).strip("_")
        if label.lower() in names:
            raise NetlistError(f"instances {names[label.lower()]} and {instance} collide in SPICE")
        names[label.lower()] = instance

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin) is not None:
                nodes.append(nets.name(pins[pin]))
            elif pin in kit_outputs.get(cell, ()):
                nodes.append(f"{label}_{pin}_open")
            else:
                raise NetlistError(f"instance {instance}: input {pin} of {cell} is not connected")
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    for port, supply in sorted(nets.tied.items(), key=lambda item: spice_name(item[0])):
        cell = TIE_CELLS[supply]
        if cell not in kit_pins:
            raise NetlistError(f"tie cell {cell} is not in the kit")
        nodes = [pin if pin in SUPPLIES else spice_name(port) for pin in kit_pins[cell]]
        lines.append(f"xtie_{spice_name(port)} {' '.join(nodes)} {cell}")

    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys gate netlist as a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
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
        text = convert(Path(args.verilog).read_text(),
                       read_subckt_pins(spice_library),
                       read_outputs(verilog_library),
                       source=args.verilog,
                       generator="scripts/verilog_to_spice.py")
    except IndexError:
        print(f"verilog_to_spice: {args.verilog} ends early", file=sys.stderr)
        return 1
    except (NetlistError, OSError, ValueError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
