# =============================================================================
# test_model_bench.py  Model bench arithmetic on known answers
# =============================================================================

import subprocess

import numpy as np
import pytest

from model import bench, spice
from model.read_path import replica_spread
from model.spice import SimulationError

VDD = 1.2
RESOLUTION = 2 * bench.OFFSET_RANGE / 2 ** bench.OFFSET_STEPS


class FakeRun:
    """Stands in for a corner's run folder, answering each deck with fixed figures."""

    def __init__(self, folder, values):
        self.folder, self.vdd, self.values = folder, VDD, values
        self.calls = []

    def deck(self, name, parameters=None, header=None, count=0, run_name=None):
        self.calls.append((name, dict(parameters or {}), header, count, run_name))
        return dict(self.values)


# -----------------------------------------------------------------------------
# Replica spread
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("slope, t_cross, s_rep, active, sigma_rep", [
    (5e8, 400e-12, 0.06, 16.0, 3.0e-3),
    (1e9, 300e-12, 0.045, 9.0, 4.5e-3),
    (5e8, 400e-12, 0.06, 1.0, 12.0e-3),
    (5e8, 400e-12, 0.06, 0.25, 12.0e-3),
    (0.0, 400e-12, 0.06, 16.0, 0.0),
])
def test_replica_spread_worked_by_hand(slope, t_cross, s_rep, active, sigma_rep):
    assert replica_spread(slope, t_cross, s_rep, active) == pytest.approx(sigma_rep, rel=1e-12, abs=1e-18)


def test_replica_spread_falls_as_the_root_of_its_cells():
    single = replica_spread(5e8, 400e-12, 0.06, 1.0)
    assert replica_spread(5e8, 400e-12, 0.06, 4.0) == pytest.approx(single / 2, rel=1e-12)
    assert replica_spread(5e8, 400e-12, 0.06, 12.0) == pytest.approx(single / np.sqrt(12), rel=1e-12)


# -----------------------------------------------------------------------------
# Offset search
# -----------------------------------------------------------------------------

class OffsetRun:
    """Latches that split positive when the applied dv (bl - blb) exceeds their own offset."""

    def __init__(self, folder, offsets):
        self.folder, self.vdd = folder, VDD
        self.offsets = np.asarray(offsets, dtype=float)
        self.seeds, self.calls = [], []

    def mismatch(self, seed):
        self.seeds.append(seed)
        return self.folder / f"header_seed{seed}.spice"

    def deck(self, name, parameters=None, header=None, count=0, run_name=None):
        self.calls.append((name, dict(parameters), header, count, run_name))
        dv = np.array([parameters[f"dv{k}"] for k in range(count)])
        split = np.where(dv > self.offsets, VDD, -VDD)
        return {f"split{k}": float(value) for k, value in enumerate(split)}


WIRES = {"cwire_wl": 1.5e-15, "cwire_sae": 2.0e-15}


def test_offsets_on_the_search_grid_come_back_exactly(tmp_path):
    # midpoints of the final 1 mV steps, never equal to an applied dv
    offsets = np.repeat([10.5e-3, -5.5e-3], bench.SAMPLES // 2)
    mean, sigma = bench.sense_offsets(OffsetRun(tmp_path, offsets), 30e-15, WIRES)
    assert mean == pytest.approx(2.5e-3, abs=1e-12)
    assert sigma == pytest.approx(8e-3 * np.sqrt(30 / 29), abs=1e-12)


def test_offsets_off_the_grid_within_the_resolution(tmp_path):
    offsets = 3e-3 + 9e-3 * np.random.default_rng(5).standard_normal(bench.SAMPLES)
    mean, sigma = bench.sense_offsets(OffsetRun(tmp_path, offsets), 30e-15, WIRES)
    assert RESOLUTION == pytest.approx(1e-3)
    assert mean == pytest.approx(offsets.mean(), abs=RESOLUTION / 2)
    assert sigma == pytest.approx(offsets.std(ddof=1), abs=RESOLUTION)


def test_offset_search_runs_one_deck_a_step(tmp_path):
    run = OffsetRun(tmp_path, np.zeros(bench.SAMPLES) + 0.3e-3)
    bench.sense_offsets(run, 30e-15, WIRES)
    assert run.seeds == [bench.OFFSET_SEED]
    assert len(run.calls) == bench.OFFSET_STEPS
    assert len({call[4] for call in run.calls}) == bench.OFFSET_STEPS
    for name, parameters, header, count, _ in run.calls:
        assert (name, header, count) == ("model_offset.sp", tmp_path / "header_seed11.spice", bench.SAMPLES)
        assert parameters["cbl"] == 30e-15 and parameters["cwire_sae"] == 2.0e-15

    # first step at zero, then halfway to the top of the range
    assert run.calls[0][1]["dv0"] == 0.0
    assert run.calls[1][1]["dv0"] == pytest.approx(bench.OFFSET_RANGE / 2)


def test_offset_just_inside_the_range_is_kept(tmp_path):
    offsets = np.full(bench.SAMPLES, -1.7e-3)
    offsets[3] = 62.2e-3
    mean, _ = bench.sense_offsets(OffsetRun(tmp_path, offsets), 30e-15, WIRES)
    assert mean == pytest.approx((29 * -1.5e-3 + 62.5e-3) / 30, abs=1e-12)


@pytest.mark.parametrize("outlier", [70e-3, -70e-3, 63.6e-3])
def test_offset_beyond_the_range_fails(tmp_path, outlier):
    offsets = np.zeros(bench.SAMPLES)
    offsets[17] = outlier
    with pytest.raises(SimulationError, match="beyond 64 mV"):
        bench.sense_offsets(OffsetRun(tmp_path, offsets), 30e-15, WIRES)


def test_offset_step_without_a_sample_fails(tmp_path):
    class Lossy(OffsetRun):
        def deck(self, *arguments, **options):
            values = super().deck(*arguments, **options)
            del values["split29"]
            return values

    with pytest.raises(SimulationError, match="split29"):
        bench.sense_offsets(Lossy(tmp_path, np.zeros(bench.SAMPLES)), 30e-15, WIRES)


# -----------------------------------------------------------------------------
# Capacitances
# -----------------------------------------------------------------------------

CAPACITANCES = {"c_bl": 29.2e-15, "bl_start": 1.1987, "bl_share": 0.941, "c_rbl": 51.3e-15, "rbl_start": 1.1999}


def test_capacitances_map_to_their_names(tmp_path):
    run = FakeRun(tmp_path, CAPACITANCES | {"t_dv_start": 9.8e-10, "t_rbl_trip": 1.2e-9})
    assert bench.capacitances(run, 0.62) == CAPACITANCES
    assert run.calls == [("model_cap.sp", {"vtrip": 0.62}, None, 0, None)]


@pytest.mark.parametrize("name", sorted(CAPACITANCES))
def test_missing_capacitance_fails(tmp_path, name):
    values = {key: value for key, value in CAPACITANCES.items() if key != name}
    with pytest.raises(SimulationError, match=f"no figure {name} "):
        bench.capacitances(FakeRun(tmp_path, values), 0.62)


def test_need_names_every_missing_figure():
    assert bench.need({"a": 1.0, "b": 2.0, "c": 3.0}, "c", "a") == [3.0, 1.0]
    with pytest.raises(SimulationError, match="no figure t_sae, t_q in the run"):
        bench.need({"t_clk": 1.0}, "t_clk", "t_sae", "t_q")


# -----------------------------------------------------------------------------
# Chain and access
# -----------------------------------------------------------------------------

# wl_en at 50% at 5.3 ns, word line from 40 ps with tau 60 ps, replica word
# line from 20 ps with tau 30 ps, all after wl_en
REFERENCE = 5.3e-9
WL_START, WL_TAU = 40e-12, 60e-12
RWL_START, RWL_TAU = 20e-12, 30e-12
CHAIN_TIMES = {
    "t_clk": 5.0e-9,
    "t_wl_en": REFERENCE,
    "t_wl_50": REFERENCE + WL_START + WL_TAU * np.log(2),
    "t_wl_90": REFERENCE + WL_START + WL_TAU * np.log(10),
    "t_rwl_50": REFERENCE + RWL_START + RWL_TAU * np.log(2),
    "t_rwl_90": REFERENCE + RWL_START + RWL_TAU * np.log(10),
    "t_trip": REFERENCE + 450e-12,
    "t_sae": REFERENCE + 600e-12,
    "t_out": REFERENCE + 680e-12,
    "t_q": REFERENCE + 800e-12,
}


def test_chain_times_from_wl_en(tmp_path):
    run = FakeRun(tmp_path, CHAIN_TIMES)
    timing = bench.chain(run, 0.62, 29e-15, WIRES)
    expected = {"wl_start": WL_START, "wl_tau": WL_TAU, "rwl_start": RWL_START, "rwl_tau": RWL_TAU,
                "t_chain": 150e-12, "t_cross_block": 450e-12, "t_front": 300e-12, "t_sense": 80e-12,
                "t_output": 200e-12}
    assert timing.keys() == expected.keys()
    for name, value in expected.items():
        assert timing[name] == pytest.approx(value, abs=1e-16), name
    assert run.calls[0][:2] == ("model_chain.sp", {"vtrip": 0.62, "cbl": 29e-15} | WIRES)


def test_chain_edge_is_not_the_ten_percent_fit(tmp_path):
    # 10% and 90% crossings of the same edge, passed off as 50% and 90%
    times = CHAIN_TIMES | {"t_wl_50": REFERENCE + WL_START + WL_TAU * np.log(10 / 9)}
    timing = bench.chain(FakeRun(tmp_path, times), 0.62, 29e-15, WIRES)
    assert timing["wl_tau"] == pytest.approx(WL_TAU * np.log(9) / np.log(5), rel=1e-9)
    assert timing["wl_tau"] != pytest.approx(WL_TAU, rel=0.1)


def test_chain_with_a_missing_time_fails(tmp_path):
    times = {name: value for name, value in CHAIN_TIMES.items() if name != "t_rwl_90"}
    with pytest.raises(SimulationError, match="t_rwl_90"):
        bench.chain(FakeRun(tmp_path, times), 0.62, 29e-15, WIRES)


def test_access_time_sum():
    timing = {"t_front": 0.3e-9, "t_output": 0.2e-9, "t_chain": 5e-9, "t_sense": 7e-9}
    assert bench.access_time(timing, 0.45e-9) == pytest.approx(0.95e-9, abs=1e-18)


def test_access_time_is_clock_to_q_when_the_model_meets_the_chain(tmp_path):
    timing = bench.chain(FakeRun(tmp_path, CHAIN_TIMES), 0.62, 29e-15, WIRES)
    t_sae = CHAIN_TIMES["t_sae"] - REFERENCE
    access = bench.access_time(timing, t_sae)
    assert access == pytest.approx(1.1e-9, abs=1e-16)
    assert access == pytest.approx(CHAIN_TIMES["t_q"] - CHAIN_TIMES["t_clk"], abs=1e-16)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_table_reads_its_columns(tmp_path):
    path = write(tmp_path, "good.txt", " time dv_free\n 0.0 0.0\n 1e-10 2.5e-2\n 2e-10 5.5e-2\n")
    table = spice.table(path)
    assert list(table) == ["time", "dv_free"]
    assert table["dv_free"].tolist() == [0.0, 2.5e-2, 5.5e-2]


@pytest.mark.parametrize("text", [
    "",
    " time dv_free\n",
    " time dv_free\n 0.0 0.0\n",
    "\n\n\n",
    " time dv_free\n\n\n",
], ids=["zero_bytes", "header_only", "one_row", "blank_lines", "header_and_blank_lines"])
def test_empty_table_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        spice.table(write(tmp_path, "empty.txt", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no table"):
        spice.table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " time dv_free icell\n 0.0 0.0\n 1e-10 2.5e-2\n",
    " time dv_free\n 0.0 0.0 1.0\n 1e-10 2.5e-2 1.0\n",
    " time dv_free\n 0.0 0.0\n 1e-10\n 2e-10 5.5e-2\n",
    " time dv_free\n 0.0 0.0\n 1e-10 2.5e-2\n 2e-10 5.5e-\n",
], ids=["fewer_columns", "more_columns", "ragged_row", "cut_number"])
def test_table_against_its_header_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        spice.table(write(tmp_path, "garbled.txt", text))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_table_with_a_non_finite_number_fails(tmp_path, word):
    path = write(tmp_path, "garbled.txt", f" time dv_free\n 0.0 0.0\n 1e-10 {word}\n 2e-10 5.5e-2\n")
    with pytest.raises(SimulationError, match="garbled"):
        spice.table(path)


# -----------------------------------------------------------------------------
# Deck values
# -----------------------------------------------------------------------------

LOG = """
Note: No compatibility mode selected!

Circuit: Forbit model, bitline and replica bitline capacitance

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
No. of Data Rows : 1262
t_dv_start          =  9.812340e-10
C_BL = 2.917000e-14
bl_share = 9.410000e-01  (from 0.8n)
c_rbl = nan
rbl_start: 1.199990e+00
"""


def fake_ngspice(stdout, returncode=0):
    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")
    return ngspice


def test_run_keeps_only_name_value_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(LOG))
    values = spice.run("model_cap.sp", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice",
                       {"vtrip": 0.6213})
    assert values == {"t_dv_start": 9.81234e-10, "c_bl": 2.917e-14}
    assert ".param vtrip=0.6213\n" in (tmp_path / "model_cap.sp").read_text()
    assert (tmp_path / "model_cap.log").read_text() == LOG


def test_run_failures_raise(tmp_path, monkeypatch):
    failed = LOG + "Error: measure  t_rbl_trip  (WHEN) : out of interval\n"
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(failed))
    with pytest.raises(SimulationError, match="(?i)error"):
        spice.run("model_cap.sp", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")

    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(LOG, returncode=1))
    with pytest.raises(SimulationError, match="exited with 1"):
        spice.run("model_cap.sp", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_unknown_argument_fails_before_any_run(monkeypatch):
    monkeypatch.setattr(bench.sys, "argv", ["bench", "--parameter"])
    monkeypatch.setattr(bench, "Run", lambda: pytest.fail("a run was started"))
    with pytest.raises(ValueError, match="unknown arguments"):
        bench.main()


def test_parameters_print_the_capacitances_alone(monkeypatch, capsys):
    class FakeRun:
        vdd = 1.2

    def cell(vwl, vbl):
        return 60e-6

    monkeypatch.setattr(bench.sys, "argv", ["bench", "--parameters"])
    monkeypatch.setattr(bench, "Run", FakeRun)
    monkeypatch.setattr(bench, "cell_currents", lambda run: (cell, cell, 0.69))
    monkeypatch.setattr(bench, "capacitances", lambda run, trip: {"c_bl": 20.3e-15, "c_rbl": 21.0e-15})
    monkeypatch.setattr(bench, "chain", lambda *args: pytest.fail("the chain ran"))
    bench.main()
    out = capsys.readouterr().out
    assert "c_bl_ff = 20.3\n" in out and "c_rbl_ff = 21\n" in out and "icell_ua = 60\n" in out
    assert "dv_error_pct" not in out
