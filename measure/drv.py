# =============================================================================
# drv.py  Data retention voltage from hold butterflies
# =============================================================================

import os
import sys

import numpy as np

from measure.snm import MeasureError, check_curve, lobe_sides, read_blocks

COLUMNS = ("q)", "qb)", "vdda)")


# -----------------------------------------------------------------------------
# Hold margin against supply
# -----------------------------------------------------------------------------

def hold_margins(blocks_q, blocks_qb):
    """Array supply and signed hold SNM of each pair of butterfly curves, in V.

    Every pair is checked, but margins stop after the first pair that holds
    no state, since the curves below it can miss each other altogether.
    """
    if len(blocks_q) != len(blocks_qb):
        raise MeasureError(f"{len(blocks_q)} curves with q forced, "
                           f"{len(blocks_qb)} with qb forced")
    supplies, margins = [], []
    for index, (block_q, block_qb) in enumerate(zip(blocks_q, blocks_qb)):
        where = f"curve pair {index + 1}"
        supply = block_q[0, 2]
        supplies.append(supply)
        if np.ptp(block_q[:, 2]) > 1e-6 or np.ptp(block_qb[:, 2]) > 1e-6 \
                or abs(block_qb[0, 2] - supply) > 1e-6:
            raise MeasureError(f"{where}: array supply changes within the pair")
        check_curve(block_q[:, 0], block_q[:, 1], "q", where)
        check_curve(block_qb[:, 0], block_qb[:, 1], "qb", where)
        if margins and margins[-1] <= 0:
            continue
        side_q0, side_q1 = lobe_sides((block_q[:, 0], block_q[:, 1]),
                                      (block_qb[:, 0], block_qb[:, 1]))
        margins.append(min(side_q0, side_q1))
    return np.array(supplies[:len(margins)]), np.array(margins)


def retention_voltage(supplies, margins):
    """Supply at which the hold SNM first reaches zero, stepping down.

    Supplies must fall from one pair to the next. The result is interpolated
    between the last step that holds both states and the first that does not.
    """
    if len(supplies) < 2:
        raise MeasureError("fewer than two supply steps")
    if np.any(np.diff(supplies) >= 0):
        raise MeasureError("array supply does not fall from step to step")
    if margins[0] <= 0:
        raise MeasureError(f"cell holds no state even at {supplies[0]:.3f} V")
    failed = np.flatnonzero(margins <= 0)
    if len(failed) == 0:
        raise MeasureError(f"cell still holds at {supplies[-1]:.3f} V, the lowest step")
    index = failed[0]
    above, below = margins[index - 1], margins[index]
    share = above / (above - below)
    return supplies[index - 1] + share * (supplies[index] - supplies[index - 1])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    if argv:
        print("usage: python3 -m measure.drv", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("drv: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        blocks_q = read_blocks(os.path.join(folder, "drv_force_q.txt"), COLUMNS)
        blocks_qb = read_blocks(os.path.join(folder, "drv_force_qb.txt"), COLUMNS)
        supplies, margins = hold_margins(blocks_q, blocks_qb)
        drv = retention_voltage(supplies, margins)
    except MeasureError as error:
        print(f"drv: {error}", file=sys.stderr)
        return 1

    print(f"drv_mv = {drv * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
