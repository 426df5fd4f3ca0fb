# =============================================================================
# supply.py  Supply current and power of the macro
# =============================================================================
"""Average supply current and power over the windows of a macro sequence.

Currents are ngspice's branch currents of the macro's own sources (vvdd and
vvdda), which flow out of the positive terminal as negative numbers.
"""

import argparse
import sys

import numpy as np

from measure import readback, stimulus


def average(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise readback.ReadbackError(f"window {start:g} to {stop:g} s is empty")
    if start < times[0] or stop > times[-1]:
        raise readback.ReadbackError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    trace = np.interp(grid, times, values)
    return float(np.trapezoid(trace, grid) / (stop - start))


def drawn(vectors, name, start, stop):
    """Current drawn from one supply source, positive, in amperes."""
    return -average(readback.column(vectors, "time"),
                    readback.column(vectors, f"i({name})"), start, stop)


def standby_figures(vectors, cycles):
    (run_start, run_stop), (stop_start, stop_stop) = stimulus.standby_windows(cycles)
    running_vdd = drawn(vectors, "vvdd", run_start, run_stop)
    running_vdda = drawn(vectors, "vvdda", run_start, run_stop)
    stopped = (drawn(vectors, "vvdd", stop_start, stop_stop)
               + drawn(vectors, "vvdda", stop_start, stop_stop))
    return {
        "idd_ua": (running_vdd + running_vdda) * 1e6,
        "idd_vdd_ua": running_vdd * 1e6,
        "idd_vdda_ua": running_vdda * 1e6,
        "idd_clock_stopped_ua": stopped * 1e6,
    }


def power_figures(vectors, cycles):
    start, stop = stimulus.edge_time(0), stimulus.edge_time(len(cycles))
    vdd = float(np.median(readback.column(vectors, "vdd")))
    vdda = float(np.median(readback.column(vectors, "vdda")))
    power = (vdd * drawn(vectors, "vvdd", start, stop)
             + vdda * drawn(vectors, "vvdda", start, stop))
    return {"active_uw": power * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=["standby", "power"])
    parser.add_argument("--currents", default=readback.run_file("currents.txt"))
    parser.add_argument("--outputs", default=readback.run_file("readback.txt"))
    parser.add_argument("--cells", default=readback.run_file("cells.txt"))
    args = parser.parse_args(argv)
    cycles = stimulus.SEQUENCES[args.sequence]()
    try:
        readback.check_cells(args.cells, args.sequence, cycles)
        vectors = readback.load(args.currents)
        if args.sequence == "standby":
            figures = standby_figures(vectors, cycles)
        else:
            outputs = readback.load(args.outputs)
            supply = float(np.median(readback.column(outputs, "vdd")))
            errors, _ = readback.read_errors(outputs, stimulus.read_checks(cycles), supply)
            figures = {"read_errors": errors, **power_figures(vectors, cycles)}
    except readback.ReadbackError as error:
        print(f"supply failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
