# =============================================================================
# butterfly.py  Piecewise-linear butterfly curves for measurement tests
# =============================================================================

import numpy as np

POINTS = 4001
EDGE = 1e-4


def transfer(breaks, supply, points=POINTS):
    """Sample a piecewise-linear transfer curve from (input, output) breaks."""
    inputs = np.linspace(0.0, supply, points)
    corners = np.array(breaks, dtype=float)
    return inputs, np.interp(inputs, corners[:, 0], corners[:, 1])


def step(trip, high, low, supply):
    """Inverter that switches from high to low within 0.2 mV of trip."""
    return transfer([(0.0, high), (trip - EDGE, high), (trip + EDGE, low),
                     (supply, low)], supply)


def write_curves(path, curve, forced, extra=None):
    """Write (q, qb) as ngspice wrdata does, with the forced node swept."""
    q, qb = curve
    sweep = q if forced == "q" else qb
    header = " v-sweep v(xcell.q) v(xcell.qb)"
    columns = [sweep, q, qb]
    if extra is not None:
        header += " v(vdda)"
        columns.append(np.full_like(q, extra))
    lines = [header] + [" ".join(f"{value:.10e}" for value in row)
                        for row in zip(*columns)]
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")


def butterfly(trip_q, trip_qb, supply=1.0, low_q=0.0, low_qb=0.0, high_q=None):
    """Curves of two step inverters on axes (q, qb).

    The inverter driven by q switches qb at trip_q and the one driven by qb
    switches q at trip_qb. low_* is the low output level of each and high_q
    the high level of q.
    """
    high_q = supply if high_q is None else high_q
    q_in, qb_out = step(trip_q, supply, low_qb, supply)
    qb_in, q_out = step(trip_qb, high_q, low_q, supply)
    return (q_in, qb_out), (q_out, qb_in)
