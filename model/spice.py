# =============================================================================
# spice.py  ngspice runs of the model's block decks
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!|"
    r"no such vector|unable to open|undefined parameter|is not a valid|"
    r"too (few|many) parameters",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(Exception):
    pass


# -----------------------------------------------------------------------------
# Headers
# -----------------------------------------------------------------------------

def mismatch_header(header, seed):
    """The run's header with the MOS corner's mismatch section and a fixed seed."""
    text, swapped = re.subn(r"(cornerMOSlv\.lib\s+mos_(?:tt|ss|ff|sf|fs))\b(?!_)", r"\1_mismatch", header)
    if swapped != 1:
        raise SimulationError("no cornerMOSlv section to swap for its mismatch one in the header")
    text, seeded = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeded != 1:
        raise SimulationError("no seed option in the header")
    return text


def column_wire(netlist, node):
    """Sum of the extracted column's capacitors on one node, in farads."""
    body = re.search(r"(?ims)^\.subckt\s+column\b(.*?)^\.ends", netlist)
    if body is None:
        raise SimulationError("no column subcircuit in the netlist")
    total, found = 0.0, 0
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and node in (fields[1], fields[2]):
            total += spice_number(fields[3])
            found += 1
    if found == 0:
        raise SimulationError(f"no capacitor on {node} in the extracted column")
    return total


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", word.strip(), re.IGNORECASE)
    if match is None:
        raise SimulationError(f"not a number: {word}")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def expand(text, count):
    """Repeat each block between *@repeat and *@end count times, @ becoming the index."""
    def block(match):
        return "".join(match.group(1).replace("@", str(index)) for index in range(count))
    return re.sub(r"(?ms)^\*@repeat\n(.*?)^\*@end\n", block, text)


def run(deck, folder, header, netlist, parameters=None, name=None, count=0):
    """Run benches/DECK in folder with the given header and netlist files.

    Returns the figures that the deck printed as name = value.
    """
    folder = Path(folder)
    name = name or Path(deck).stem
    template = expand((BENCHES / deck).read_text(), count).split("\n", 1)
    lines = [
        template[0],
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "replica_column.spice"}"',
    ]
    lines += [f".param {key}={value:.6g}" for key, value in (parameters or {}).items()]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + template[1])

    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1", "ROOT": str(ROOT)})
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    if match := FAILURE.search(text):
        raise SimulationError(f"{name}: {match.group(0).strip()}, see {log}")
    values = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            values[match.group(1).lower()] = float(match.group(2))
    return values


def table(path):
    """Columns of a wrdata file with vector names, as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"table {path} has fewer than two rows")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as problem:
        raise SimulationError(f"table {path} is garbled: {problem}") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"table {path} is garbled")
    return {key: data[:, index] for index, key in enumerate(names)}
