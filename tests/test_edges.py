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
    return write_access_files(tmp_path, columns, supply)[0]


def write_access_files(tmp_path, columns, supply):
    """readback.txt from time, VDD, CLK and Q columns, and a settled cells.txt."""
    grid = columns[0][::100]
    cells = tmp_path / "cells.txt"
    np.savetxt(cells, np.column_stack([grid, np.full(grid.shape, supply), np.full(grid.shape, supply)]),
               header="time vdda xdut.xcol0.xcell0.q", comments="")
    path = tmp_path / "readback.txt"
    header = "time v(vdd) v(clk) " + " ".join(f"v(q{bit})" for bit in range(stimulus.BITS))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path, cells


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


# -----------------------------------------------------------------------------
# Thresholds and worst-picking on real edges
# -----------------------------------------------------------------------------

def ramp_access(tmp_path, delays, rise_time):
    """Access sequence whose reads ramp over rise_time, bit by bit delayed.

    delays maps (read cycle, bit) to its start after the clock's 50% point;
    others start at 1 ns. The clock ramps over 200 ps.
    """
    cycles = stimulus.access()
    grid = np.arange(0.0, stimulus.stop_time(cycles), 5e-12)
    supply = 1.2
    clock = np.zeros_like(grid)
    for index in range(-1, len(cycles) + 1):
        rise = stimulus.edge_time(index)
        up = np.clip((grid - rise) / 200e-12, 0, 1)
        down = np.clip((grid - rise - stimulus.PERIOD / 2) / 200e-12, 0, 1)
        clock = np.maximum(clock, supply * (up - down) * (grid < rise + stimulus.PERIOD))
    columns = [grid, np.full_like(grid, supply), clock]
    checks = stimulus.read_checks(cycles)
    for bit in range(stimulus.BITS):
        trace = np.zeros_like(grid)
        previous = 0
        for index, _, word in checks:
            level = (word >> bit) & 1
            start = stimulus.edge_time(index) + 100e-12 + delays.get((index, bit), 1e-9)
            step = np.clip((grid - start) / rise_time, 0, 1)
            after = grid >= stimulus.edge_time(index)
            trace[after] = supply * (previous + (level - previous) * step[after])
            previous = level
        columns.append(trace)
    return write_access_files(tmp_path, columns, supply)


def test_access_time_is_taken_at_half_the_supply(tmp_path, capsys):
    # the outputs ramp over 2 ns from 1 ns after the clock's midpoint, so
    # only a 50% threshold on both gives 2 ns
    path, cells = ramp_access(tmp_path, {}, 2e-9)
    assert access.main(["--outputs", str(path), "--cells", str(cells)]) == 0
    assert figure(capsys.readouterr().out, "tacc_ns") == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("slow_read", [3, 5])
def test_slowest_bit_sets_the_access_time_in_either_read(tmp_path, capsys, slow_read):
    # one bit 1.7 ns late in an early or a late read, another 0.4 ns late in the other
    other = 5 if slow_read == 3 else 3
    path, cells = ramp_access(tmp_path, {(slow_read, 6): 2.7e-9, (other, 9): 1.4e-9}, 0.2e-9)
    assert access.main(["--outputs", str(path), "--cells", str(cells)]) == 0
    assert figure(capsys.readouterr().out, "tacc_ns") == pytest.approx(2.8, abs=0.01)
