# =============================================================================
# sense.py  Sense enable timing and bitline differential at sae
# =============================================================================

import numpy as np

from measure import readback, stimulus
from measure.edges import RISE, EdgeError, first_crossing


def sense_points(vectors, cycles, supply):
    """(delays from rbl_done to sae, least and greatest differentials at sae) over the reads."""
    times = readback.column(vectors, "time")
    detector = readback.column(vectors, "xdut.rbl_done")
    enable = readback.column(vectors, "xdut.sae")
    half = supply / 2
    delays, least, greatest = [], [], []
    for index, _, expect in stimulus.read_checks(cycles):
        start, stop = stimulus.edge_time(index), stimulus.edge_time(index + 1)
        t_detector = first_crossing(times, detector, half, RISE, start, stop)
        t_sae = first_crossing(times, enable, half, RISE, start, stop)
        delays.append(t_sae - t_detector)
        differentials = []
        for bit in range(stimulus.BITS):
            bl = np.interp(t_sae, times, readback.column(vectors, f"xdut.xarray.bl{bit}"))
            blb = np.interp(t_sae, times, readback.column(vectors, f"xdut.xarray.blb{bit}"))
            differentials.append(bl - blb if (expect >> bit) & 1 else blb - bl)
        least.append(min(differentials))
        greatest.append(max(differentials))
    if not delays:
        raise EdgeError("the sequence has no read")
    return delays, min(least), max(greatest)
