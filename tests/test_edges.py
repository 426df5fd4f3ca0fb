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
    """readback.txt from time, VDD, CLK and Q columns, a settled cells.txt and a sense.txt."""
    grid = columns[0][::100]
    cells = tmp_path / "cells.txt"
    np.savetxt(cells, np.column_stack([grid, np.full(grid.shape, supply), np.full(grid.shape, supply)]),
               header="time vdda xdut.xcol0.xcell0.q", comments="")
    path = tmp_path / "readback.txt"
    header = "time v(vdd) v(clk) " + " ".join(f"v(q{bit})" for bit in range(stimulus.BITS))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    synthetic_sense(tmp_path)
    return path, cells


def run_access(path, cells):
    return access.main(["--outputs", str(path), "--cells", str(cells),
                        "--sense", str(path.parent / "sense.txt")])


# -----------------------------------------------------------------------------
# Sense path
# -----------------------------------------------------------------------------

DETECTOR_AT = 2e-9      # rbl_done's 50% point after each read's clock edge
DISCHARGE_FROM = 1.5e-9


def synthetic_sense(tmp_path, sae_delay=0.1e-9, differentials=None, detector_ramp=50e-12,
                    sae_ramp=50e-12, sae_missing=False, cycles=None, step=5e-12):
    """sense.txt of a sequence (the access sequence unless cycles is given):
    rbl_done at 50% DETECTOR_AT after each
    read's edge, sae at 50% sae_delay later, and every pair discharging from
    DISCHARGE_FROM so that it holds its differential exactly at sae.

    differentials maps (read cycle, bit) to bl - blb signed towards the word
    read; the others get 300 mV.
    """
    cycles = cycles or stimulus.access()
    differentials = differentials or {}
    supply = 1.2
    grid = np.arange(0.0, stimulus.stop_time(cycles), step)
    detector = np.zeros_like(grid)
    enable = np.zeros_like(grid)
    lines = {f"xdut.xarray.{side}{bit}": np.full_like(grid, supply)
             for bit in range(stimulus.BITS) for side in ("bl", "blb")}
    for index, _, word in stimulus.read_checks(cycles):
        edge = stimulus.edge_time(index)
        t_done = edge + DETECTOR_AT
        t_sae = t_done + sae_delay
        inside = (grid >= edge) & (grid < edge + stimulus.PERIOD / 2)
        detector[inside] = supply * np.clip((grid[inside] - t_done) / detector_ramp + 0.5, 0, 1)
        if not sae_missing:
            enable[inside] = supply * np.clip((grid[inside] - t_sae) / sae_ramp + 0.5, 0, 1)
        fall = np.clip((grid[inside] - edge - DISCHARGE_FROM) / (t_sae - edge - DISCHARGE_FROM), 0, None)
        for bit in range(stimulus.BITS):
            dv = differentials.get((index, bit), 0.3)
            reads_one = (word >> bit) & 1
            # the side opposite the stored value discharges; a negative dv
            # discharges the other one
            falling = "blb" if reads_one == (dv > 0) else "bl"
            lines[f"xdut.xarray.{falling}{bit}"][inside] = supply - abs(dv) * fall
    names = ["time", "v(xdut.rbl_done)", "v(xdut.sae)"] + [f"v({name})" for name in lines]
    table = np.column_stack([grid, detector, enable, *lines.values()])
    np.savetxt(tmp_path / "sense.txt", table, header=" ".join(names), comments="")


def test_sense_path_of_a_known_delay_and_differential(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    synthetic_sense(tmp_path, sae_delay=0.12e-9)
    assert run_access(path, tmp_path / "cells.txt") == 0
    out = capsys.readouterr().out
    assert figure(out, "t_sae_after_detector_ns") == pytest.approx(0.12, abs=0.002)
    assert figure(out, "dv_at_sae_mv") == pytest.approx(300, abs=1)
    assert figure(out, "dv_at_sae_max_mv") == pytest.approx(300, abs=1)


def test_sense_delay_is_taken_at_half_the_supply(tmp_path, capsys):
    # rbl_done ramps over 400 ps and sae over 100 ps, both centred on their
    # 50% points, so only 50% on both gives the 0.13 ns between them
    path = synthetic_access(tmp_path, 2.5e-9)
    synthetic_sense(tmp_path, sae_delay=0.13e-9, detector_ramp=400e-12, sae_ramp=100e-12)
    assert run_access(path, tmp_path / "cells.txt") == 0
    assert figure(capsys.readouterr().out, "t_sae_after_detector_ns") == pytest.approx(0.13, abs=0.002)


@pytest.mark.parametrize("low_read", [2, 10])
def test_least_and_greatest_differential_in_either_read(tmp_path, capsys, low_read):
    high_read = 10 if low_read == 2 else 2
    path = synthetic_access(tmp_path, 2.5e-9)
    synthetic_sense(tmp_path, differentials={(low_read, 4): 0.21, (high_read, 11): 0.45})
    assert run_access(path, tmp_path / "cells.txt") == 0
    out = capsys.readouterr().out
    assert figure(out, "dv_at_sae_mv") == pytest.approx(210, abs=1)
    assert figure(out, "dv_at_sae_max_mv") == pytest.approx(450, abs=1)


def test_pair_discharged_the_wrong_way_counts_negative(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    synthetic_sense(tmp_path, differentials={(8, 0): -0.1})
    assert run_access(path, tmp_path / "cells.txt") == 0
    assert figure(capsys.readouterr().out, "dv_at_sae_mv") == pytest.approx(-100, abs=1)


def test_missing_sense_enable_gives_no_figure(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    synthetic_sense(tmp_path, sae_missing=True)
    assert run_access(path, tmp_path / "cells.txt") == 1
    assert "dv_at_sae_mv" not in capsys.readouterr().out


def test_missing_sense_file_fails(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    (tmp_path / "sense.txt").unlink()
    assert run_access(path, tmp_path / "cells.txt") == 1


def test_access_time_of_a_known_delay(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    assert run_access(path, tmp_path / "cells.txt") == 0
    out = capsys.readouterr().out
    assert figure(out, "tacc_ns") == pytest.approx(2.5, abs=0.02)
    assert figure(out, "late_bits") == 0
    assert "read_errors = 0" in out


def test_wrong_word_counts_the_whole_cycle(tmp_path, capsys):
    # a bit that never turns valid in its cycle is timed as the whole window,
    # a lower bound that fails the limit, and is counted as late
    path = synthetic_access(tmp_path, 2.5e-9, wrong_bit=3)
    assert run_access(path, tmp_path / "cells.txt") == 0
    out = capsys.readouterr().out
    assert figure(out, "tacc_ns") == pytest.approx(stimulus.PERIOD * 1e9, abs=0.02)
    assert figure(out, "late_bits") >= 1
    assert figure(out, "read_errors") >= 1


def test_missing_clock_gives_no_access_time(tmp_path, capsys):
    path = synthetic_access(tmp_path, 2.5e-9)
    table = np.loadtxt(path, skiprows=1)
    table[:, 2] = 0.0
    np.savetxt(path, table, header=path.read_text().splitlines()[0], comments="")
    assert run_access(path, tmp_path / "cells.txt") == 1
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
    assert run_access(path, cells) == 0
    assert figure(capsys.readouterr().out, "tacc_ns") == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("slow_read", [3, 5])
def test_slowest_bit_sets_the_access_time_in_either_read(tmp_path, capsys, slow_read):
    # one bit 1.7 ns late in an early or a late read, another 0.4 ns late in the other
    other = 5 if slow_read == 3 else 3
    path, cells = ramp_access(tmp_path, {(slow_read, 6): 2.7e-9, (other, 9): 1.4e-9}, 0.2e-9)
    assert run_access(path, cells) == 0
    assert figure(capsys.readouterr().out, "tacc_ns") == pytest.approx(2.8, abs=0.01)
