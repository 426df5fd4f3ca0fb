# =============================================================================
# access.py  Clock-to-output access time of the macro
# =============================================================================
"""Access time from the macro's CLK pin at 50% to each toggling Q bit at 50%.

Only reads whose expected word differs from the previous read are timed, and
only the bits that change. A timed bit that does not cross in its own
direction before the next clock edge is not valid within its cycle: its delay
is taken as the whole window from the clock edge to the next one, a lower
bound of its access time, and it is counted in late_bits. A wrong word thus
gives a figure that fails the limit; a missing clock edge gives none.

The sense path is judged on every read: the delay from the replica
detector's output (rbl_done) to sense enable (sae), both at 50%, and the
bitline differential of every column at that moment, signed so that a pair
discharged the wrong way counts as negative.
"""

import argparse
import sys

import numpy as np

from measure import readback, stimulus
from measure.sense import sense_points
from measure.edges import FALL, RISE, EdgeError, first_crossing, worst_delay


def access_delays(vectors, cycles, supply):
    times = readback.column(vectors, "time")
    clock = readback.column(vectors, "clk")
    half = supply / 2
    checks = stimulus.read_checks(cycles)
    delays, late = [], 0
    for (_, _, before), (index, _, after) in zip(checks, checks[1:]):
        start = stimulus.edge_time(index) - stimulus.PERIOD / 4
        stop = stimulus.edge_time(index + 1)
        edge = first_crossing(times, clock, half, RISE, start, stop)
        for bit in range(stimulus.BITS):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            if old == new:
                continue
            direction = RISE if new else FALL
            output = readback.column(vectors, f"q{bit}")
            try:
                delays.append(first_crossing(times, output, half, direction, edge, stop) - edge)
            except EdgeError:
                delays.append(stop - edge)
                late += 1
    return delays, late


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--outputs", default=readback.run_file("readback.txt"))
    parser.add_argument("--cells", default=readback.run_file("cells.txt"))
    parser.add_argument("--sense", default=readback.run_file("sense.txt"))
    args = parser.parse_args(argv)
    cycles = stimulus.access()
    try:
        readback.check_cells(args.cells, "access", cycles)
        vectors = readback.load(args.outputs)
        supply = float(np.median(readback.column(vectors, "vdd")))
        errors, _ = readback.read_errors(vectors, stimulus.read_checks(cycles), supply)
        delays, late = access_delays(vectors, cycles, supply)
        tacc = worst_delay(delays)
        sense_delays, dv_least, dv_greatest = sense_points(readback.load(args.sense), cycles, supply)
        t_sae = worst_delay(sense_delays)
    except (readback.ReadbackError, EdgeError) as error:
        print(f"access failed: {error}", file=sys.stderr)
        return 1
    print(f"read_errors = {errors}")
    print(f"timed_bits = {len(delays)}")
    print(f"late_bits = {late}")
    print(f"tacc_ns = {tacc * 1e9:.4f}")
    print(f"t_sae_after_detector_ns = {t_sae * 1e9:.4f}")
    print(f"dv_at_sae_mv = {dv_least * 1e3:.2f}")
    print(f"dv_at_sae_max_mv = {dv_greatest * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
