# =============================================================================
# test_edges.py  Crossing and access-time tests
# =============================================================================

import numpy as np
import pytest

from measure import access, readback, stimulus
from measure.edges import FALL, RISE, EdgeError, crossings, first_crossing, worst_delay


def test_ramp_crosses_at_its_midpoint():
    times = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.0, 1.2])
    assert crossings(times, values, 0.6, RISE) == pytest.approx([1.5e-9])
    assert crossings(times, values, 0.6, FALL).size == 0


def test_falling_edge_is_not_taken_for_a_rising_one():
    times = np.linspace(0, 4e-9, 5)
    values = np.array([1.2, 0.0, 0.0, 1.2, 1.2])
    assert first_crossing(times, values, 0.6, FALL, 0, 4e-9) == pytest.approx(0.5e-9)
    assert first_crossing(times, values, 0.6, RISE, 0, 4e-9) == pytest.approx(2.5e-9)


def test_missing_crossing_fails():
    with pytest.raises(EdgeError):
        first_crossing([0, 1, 2], [0, 0, 0], 0.6, RISE, 0, 2)


@pytest.mark.parametrize("delays", [[1e-9, 3e-9], [3e-9, 1e-9]])
def test_worst_delay_in_either_order(delays):
    assert worst_delay(delays) == 3e-9


def test_negative_or_no_delay_fails():
    with pytest.raises(EdgeError):
        worst_delay([])
    with pytest.raises(EdgeError):
        worst_delay([1e-9, -1e-12])


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


def synthetic_access(tmp_path, delay, wrong_bit=None):
    """CLK and Q of the access sequence with every read arriving delay after its edge."""
    cycles = stimulus.access()
    grid = np.arange(0.0, stimulus.stop_time(cycles), 10e-12)
    supply = 1.2
    clock = np.zeros_like(grid)
    for index in range(-1, len(cycles) + 1):
        rise = stimulus.edge_time(index)
        clock[(grid >= rise) & (grid < rise + stimulus.PERIOD / 2)] = supply
    columns = [grid, np.full_like(grid, supply), clock]
    for bit in range(stimulus.BITS):
        trace = np.zeros_like(grid)
        for index, _, word in stimulus.read_checks(cycles):
            level = (word >> bit) & 1
            if bit == wrong_bit and index == 4:
                level ^= 1
            trace[grid >= stimulus.edge_time(index) + delay] = supply * level
        columns.append(trace)
    cells = tmp_path / "cells.txt"
    np.savetxt(cells, np.column_stack([grid[::100], np.full(grid[::100].shape, supply),
                                       np.full(grid[::100].shape, supply)]),
               header="time vdda xdut.xcol0.xcell0.q", comments="")
    path = tmp_path / "readback.txt"
    header = "time v(vdd) v(clk) " + " ".join(f"v(q{bit})" for bit in range(stimulus.BITS))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def test_access_time_of_a_known_delay(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    assert access.main(["--outputs", str(path), "--cells", str(tmp_path / "cells.txt")]) == 0
    out = capsys.readouterr().out
    assert figure(out, "tacc_ns") == pytest.approx(2.5, abs=0.02)
    assert figure(out, "late_bits") == 0
    assert "read_errors = 0" in out


def test_wrong_word_counts_the_whole_cycle(tmp_path, capsys):
    # a bit that never turns valid in its cycle is timed as the whole window,
    # a lower bound that fails the limit, and is counted as late
    path = synthetic_access(tmp_path, 2.5e-9, wrong_bit=3)
    assert access.main(["--outputs", str(path), "--cells", str(tmp_path / "cells.txt")]) == 0
    out = capsys.readouterr().out
    assert figure(out, "tacc_ns") == pytest.approx(stimulus.PERIOD * 1e9, abs=0.02)
    assert figure(out, "late_bits") >= 1
    assert figure(out, "read_errors") >= 1


def test_missing_clock_gives_no_access_time(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    table = np.loadtxt(path, skiprows=1)
    table[:, 2] = 0.0
    np.savetxt(path, table, header=path.read_text().splitlines()[0], comments="")
    assert access.main(["--outputs", str(path), "--cells", str(tmp_path / "cells.txt")]) == 1
    assert "tacc_ns" not in capsys.readouterr().out
