# =============================================================================
# test_supply.py  Supply averaging tests
# =============================================================================

import numpy as np
import pytest

from measure import readback, stimulus, supply


def test_average_of_a_square_wave_is_its_duty():
    times = np.linspace(0, 100e-9, 10001)
    current = np.where((times % 20e-9) < 5e-9, 4e-6, 0.0)
    assert supply.average(times, current, 0, 100e-9) == pytest.approx(1e-6, rel=0.01)


def test_average_over_a_partial_window():
    times = np.array([0.0, 10e-9, 20e-9])
    values = np.array([0.0, 10.0, 10.0])
    assert supply.average(times, values, 10e-9, 20e-9) == pytest.approx(10.0)
    assert supply.average(times, values, 0.0, 10e-9) == pytest.approx(5.0)


@pytest.mark.parametrize("window", [(20e-9, 10e-9), (0.0, 50e-9), (-1e-9, 5e-9)])
def test_empty_or_outside_window_fails(window):
    with pytest.raises(readback.ReadbackError):
        supply.average([0.0, 10e-9, 20e-9], [0, 1, 1], *window)


def test_standby_separates_supplies_and_clock_states(tmp_path):
    cycles = stimulus.standby()
    (run_start, run_stop), (stop_start, _) = stimulus.standby_windows(cycles)
    times = np.linspace(0, stimulus.stop_time(cycles, stimulus.CLOCK_STOPS["standby"]), 20001)
    vdd_current = np.where(times < stop_start - 5e-9, -3e-6, -1e-6)
    vdda_current = np.full_like(times, -0.5e-6)
    path = tmp_path / "currents.txt"
    np.savetxt(path, np.column_stack([times, vdd_current, vdda_current]),
               header="time i(vvdd) i(vvdda)", comments="")
    figures = supply.standby_figures(readback.load(path), cycles)
    assert figures["idd_vdd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["idd_vdda_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(3.5, rel=1e-3)
    assert figures["idd_clock_stopped_ua"] == pytest.approx(1.5, rel=1e-3)


def test_missing_current_file_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert supply.main(["standby"]) == 1


# -----------------------------------------------------------------------------
# Active power
# -----------------------------------------------------------------------------

def write_currents(path, times, vdd_current, vdda_current):
    np.savetxt(path, np.column_stack([times, vdd_current, vdda_current]),
               header="time i(vvdd) i(vvdda)", comments="")


def test_power_weights_each_supply_by_its_own_voltage(tmp_path):
    # unequal supplies and currents, so a halved product or swapped supplies show
    cycles = stimulus.power()
    times = np.linspace(0, stimulus.stop_time(cycles), 2001)
    path = tmp_path / "currents.txt"
    write_currents(path, times, np.full_like(times, -100e-6), np.full_like(times, -20e-6))
    vectors = readback.load(path)
    vectors["vdd"] = np.full_like(times, 1.2)
    vectors["vdda"] = np.full_like(times, 1.0)
    assert supply.power_figures(vectors, cycles)["active_uw"] == pytest.approx(140.0, rel=1e-3)


def test_power_averages_over_the_sequence_alone(tmp_path):
    # current before the first edge and after the last one is left out
    cycles = stimulus.power()
    start, stop = stimulus.edge_time(0), stimulus.edge_time(len(cycles))
    times = np.linspace(0, stimulus.stop_time(cycles), 20001)
    current = np.where((times >= start) & (times <= stop), -50e-6, -5e-3)
    path = tmp_path / "currents.txt"
    write_currents(path, times, current, np.zeros_like(times))
    vectors = readback.load(path)
    vectors["vdd"] = np.full_like(times, 1.2)
    vectors["vdda"] = np.full_like(times, 1.2)
    assert supply.power_figures(vectors, cycles)["active_uw"] == pytest.approx(60.0, rel=0.01)


def valid_cells(path, sequence):
    cycles = stimulus.SEQUENCES[sequence]()
    times = np.linspace(0, stimulus.stop_time(cycles, stimulus.CLOCK_STOPS.get(sequence, 0)), 101)
    np.savetxt(path, np.column_stack([times, np.full_like(times, 1.2), np.full_like(times, 1.2)]),
               header="time v(vdda) v(xdut.xcol0.xcell0.q)", comments="")


@pytest.mark.parametrize("sequence", ["standby", "power"])
@pytest.mark.parametrize("content", [None, "time i(vvdd)\n0 1 2\ngarbled\n"])
def test_missing_or_garbled_currents_beside_valid_cells_fail(tmp_path, capsys, sequence, content):
    cells = tmp_path / "cells.txt"
    valid_cells(cells, sequence)
    currents = tmp_path / "currents.txt"
    if content is not None:
        currents.write_text(content)
    arguments = [sequence, "--cells", str(cells), "--currents", str(currents),
                 "--outputs", str(tmp_path / "readback.txt")]
    assert supply.main(arguments) == 1
    assert "_u" not in capsys.readouterr().out
