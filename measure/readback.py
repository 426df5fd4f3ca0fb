# =============================================================================
# readback.py  Words read back from a macro transient
# =============================================================================
"""Compare the outputs of a macro transient with the words a sequence expects.

The deck writes its saved vectors with `set wr_singlescale` and
`set wr_vecnames`, so the file holds one time column and one named column a
vector. Every sample of Q outside 0.2 to 0.8 of the supply is a bit; a sample
inside that band counts as an error. Storage nodes are checked at the first
read, and the run gives no figure if any of them lies in the band. For the
sequences of CELLS_KEPT every cell is also compared with its last write at the
end of the run, and the cells that differ are printed as cell_errors.
"""

import argparse
import os
import re
import sys

import numpy as np

from measure import stimulus

LOW, HIGH = 0.2, 0.8

# node q of bitcell k of column b, hierarchical or flattened by extraction
CELL = re.compile(r"xcol(\d+)[._]xcell(\d+)[._]q\)?$")


class ReadbackError(Exception):
    pass


def run_file(name):
    """A file the deck wrote into its run folder (post steps start in the project root)."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadbackError(f"cannot read {path}: {error}") from error
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise ReadbackError(f"{path}: {len(header)} names for {data.shape[1] if data.size else 0} columns")
    names = [name.lower() for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}


def column(vectors, name):
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise ReadbackError(f"vector {name} is missing")


def sample(vectors, name, time):
    times = column(vectors, "time")
    if not times[0] <= time <= times[-1]:
        raise ReadbackError(f"time {time:g} s lies outside the run")
    return float(np.interp(time, times, column(vectors, name)))


def word_at(vectors, time, supply, bits=stimulus.BITS):
    """(word, number of undecided bits) of Q at one time."""
    word, undecided = 0, 0
    for bit in range(bits):
        level = sample(vectors, f"q{bit}", time) / supply
        if LOW < level < HIGH:
            undecided += 1
        elif level >= HIGH:
            word |= 1 << bit
    return word, undecided


def read_errors(vectors, checks, supply):
    """Bit errors over every read, undecided bits counted as errors."""
    errors, words = 0, []
    for index, time, expect in checks:
        word, undecided = word_at(vectors, time, supply)
        errors += bin(word ^ expect).count("1") + undecided
        words.append((index, word, expect))
    return errors, words


def midrail_nodes(vectors, time, supply):
    """Storage nodes between 0.2 and 0.8 of the supply at one time.

    A storage node is a vector named like node q of a bitcell of a column;
    bitlines and other saved nodes are left out.
    """
    names = [name for name in vectors if CELL.search(name)]
    if not names:
        raise ReadbackError("no storage node was saved")
    return [name for name in names if LOW < sample(vectors, name, time) / supply < HIGH]


# sequences whose every cell is compared with its last write at the end of the run
CELLS_KEPT = ("duty",)


def window_opens(sequence, cycles):
    """Time at which storage nodes must be settled: the first read, or standby's window."""
    checks = stimulus.read_checks(cycles)
    if checks:
        return stimulus.edge_time(checks[0][0])
    if sequence == "standby":
        return stimulus.standby_windows(cycles)[0][0]
    raise ReadbackError(f"sequence {sequence} has neither a read nor a window")


def cell_errors(vectors, cycles, time, supply):
    """Cells whose state at one time differs from the sequence's last write.

    A cell counts as 1 when its node q lies above half the array supply. Every
    bit of every word must have been saved.
    """
    expected = stimulus.final_words(cycles)
    seen = set()
    errors = 0
    for name in vectors:
        match = CELL.search(name)
        if not match:
            continue
        bit, word = int(match.group(1)), int(match.group(2))
        seen.add((bit, word))
        state = sample(vectors, name, time) > supply / 2
        errors += state != bool((expected[word] >> bit) & 1)
    missing = stimulus.BITS * stimulus.WORDS - len(seen)
    if missing:
        raise ReadbackError(f"{missing} storage nodes were not saved")
    return errors


def check_cells(path, sequence, cycles):
    cells = load(path)
    array_supply = float(np.median(column(cells, "vdda")))
    stuck = midrail_nodes(cells, window_opens(sequence, cycles), array_supply)
    if stuck:
        raise ReadbackError(f"{len(stuck)} storage nodes at mid-rail when the window opens, "
                            f"first {stuck[0]}")
    return cells, array_supply


def print_words(words, cycles):
    for index, word, expect in words:
        mark = "ok" if word == expect else "WRONG"
        print(f"cycle {index:3d}  address {cycles[index].address:2d}  read 0x{word:04X}  "
              f"expected 0x{expect:04X}  {mark}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(stimulus.SEQUENCES))
    parser.add_argument("--outputs", default=run_file("readback.txt"))
    parser.add_argument("--cells", default=run_file("cells.txt"))
    args = parser.parse_args(argv)
    cycles = stimulus.SEQUENCES[args.sequence]()
    checks = stimulus.read_checks(cycles)
    try:
        if not checks:
            raise ReadbackError(f"sequence {args.sequence} has no read")
        cells, array_supply = check_cells(args.cells, args.sequence, cycles)
        outputs = load(args.outputs)
        supply = float(np.median(column(outputs, "vdd")))
        errors, words = read_errors(outputs, checks, supply)
        changed = None
        if args.sequence in CELLS_KEPT:
            end = float(column(cells, "time")[-1])
            changed = cell_errors(cells, cycles, end, array_supply)
    except ReadbackError as error:
        print(f"readback failed: {error}", file=sys.stderr)
        return 1
    print_words(words, cycles)
    print(f"read_errors = {errors}")
    if changed is not None:
        print(f"cell_errors = {changed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
