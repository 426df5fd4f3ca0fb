# =============================================================================
# snm.py  Static noise margins from butterfly curves
# =============================================================================

import os
import sys

import numpy as np

MODES = ("hold", "read", "write")
ROOT2 = np.sqrt(2.0)


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Curve files
# -----------------------------------------------------------------------------

def read_blocks(path, columns):
    """Blocks of a wrdata file as arrays, one column for each name in columns.

    Every block starts with a header line holding the scale and then names
    that end with the given suffixes, as ngspice writes with wr_vecnames and
    appendwrite. The scale column is dropped.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().split("\n")

    blocks, rows = [], None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            names = fields[1:]
            if len(names) != len(columns) or not all(
                    name.endswith(suffix) for name, suffix in zip(names, columns)):
                raise MeasureError(f"{path}:{number}: header is not "
                                   f"'sweep {' '.join(columns)}'") from None
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise MeasureError(f"{path}:{number}: data before the header")
        if len(values) != len(columns) + 1:
            raise MeasureError(f"{path}:{number}: expected {len(columns) + 1} columns")
        rows.append(values[1:])

    if not blocks:
        raise MeasureError(f"{path}: no data")
    return [np.array(rows) for rows in blocks]


def check_curve(q, qb, forced, where):
    """Reject a transfer curve that is short, non-finite or not swept upward."""
    if len(q) < 20:
        raise MeasureError(f"{where}: only {len(q)} points")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise MeasureError(f"{where}: non-finite value")
    swept = q if forced == "q" else qb
    if np.any(np.diff(swept) <= 0):
        raise MeasureError(f"{where}: forced node {forced} does not rise monotonically")


def read_curve(path, forced):
    """Return (q, qb) from a wrdata file in which node `forced` was swept."""
    blocks = read_blocks(path, ("q)", "qb)"))
    if len(blocks) != 1:
        raise MeasureError(f"{path}: {len(blocks)} curves, expected 1")
    q, qb = blocks[0][:, 0], blocks[0][:, 1]
    check_curve(q, qb, forced, path)
    return q, qb


# -----------------------------------------------------------------------------
# Rotated frame
# -----------------------------------------------------------------------------

def _rotate(x, y):
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if np.any(np.diff(u) <= 0):
        raise MeasureError("curve folds back in the rotated frame")
    return u, v


def diagonal_gap(curve_q, curve_qb):
    """Gap along the 45-degree diagonal between the two transfer curves.

    curve_q is (q, qb) with q swept and curve_qb is (q, qb) with qb swept,
    both on axes x = q, y = qb. The gap is positive where the curve driven
    from q lies above the other one, which is the lobe that stores q = 0.
    Returns (u, gap) on the union of both curves' points inside their overlap.
    """
    u_a, v_a = _rotate(*curve_q)
    u_b, v_b = _rotate(*curve_qb)
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high <= low:
        raise MeasureError("transfer curves do not overlap")
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    return u, np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def lobe_sides(curve_q, curve_qb):
    """Signed sides of the largest squares in the q = 0 and q = 1 lobes, in V.

    The two lobes are the highest gap and the lowest gap after it (the pair
    with the largest fall). A lobe that has vanished gets a negative side, the
    closest approach of the curves, so that mismatch statistics stay smooth.
    """
    _, gap = diagonal_gap(curve_q, curve_qb)
    running_max = np.maximum.accumulate(gap)
    fall = running_max - gap
    low_index = int(np.argmax(fall))
    high_value = running_max[low_index]
    return high_value / ROOT2, -gap[low_index] / ROOT2


def write_sides(curve_q, curve_qb):
    """Write SNM and write noise margin of a butterfly with q driven to 0, in V.

    The write SNM is the largest square in the lobe of the new state. The
    write noise margin is the smallest square between the curves on the old
    state's side, and is negative when the old state survives.
    """
    _, gap = diagonal_gap(curve_q, curve_qb)
    peak = int(np.argmax(gap))
    return gap[peak] / ROOT2, gap[peak:].min() / ROOT2


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1 or argv[0] not in MODES:
        print(f"usage: python3 -m measure.snm {'|'.join(MODES)}", file=sys.stderr)
        return 2
    mode = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        curve_q = read_curve(os.path.join(folder, f"{mode}_force_q.txt"), "q")
        curve_qb = read_curve(os.path.join(folder, f"{mode}_force_qb.txt"), "qb")
        if mode == "write":
            snm, wnm = write_sides(curve_q, curve_qb)
        else:
            side_q0, side_q1 = lobe_sides(curve_q, curve_qb)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    if mode == "write":
        print(f"wnm_mv = {wnm * 1e3:.2f}")
        if wnm <= 0:
            print("snm: write butterfly is bistable, the cell keeps its old state",
                  file=sys.stderr)
            return 1
        print(f"snm_mv = {snm * 1e3:.2f}")
    else:
        print(f"snm_q0_mv = {side_q0 * 1e3:.2f}")
        print(f"snm_q1_mv = {side_q1 * 1e3:.2f}")
        print(f"snm_mv = {min(side_q0, side_q1) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
