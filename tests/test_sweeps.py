# =============================================================================
# test_sweeps.py  Run lists and checks of the long sweeps
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sweeps", ROOT / "scripts" / "sweeps.py")
sweeps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweeps)


def run_with(bench, values, returncode=0):
    run = sweeps.Run("case", bench, "ss", 1.08, -40)
    run.returncode, run.nominal = returncode, values
    return run


# -----------------------------------------------------------------------------
# Run lists
# -----------------------------------------------------------------------------

def test_points_cover_every_corner_supply_and_temperature():
    runs = sweeps.point_runs("access", ["ss", "tt"], [1.08, 1.32], [-40, 27, 125])

    assert len(runs) == 12
    assert len({run.name for run in runs}) == 12
    assert {(run.corner, run.vdd, run.temp) for run in runs} == {
        (corner, vdd, temp) for corner in ["ss", "tt"] for vdd in [1.08, 1.32]
        for temp in [-40, 27, 125]}


def test_points_run_corner_first_then_supply_then_temperature():
    runs = sweeps.point_runs("model", ["ff", "ss"], [1.32, 1.08], [125, -40])

    assert [run.name for run in runs] == [
        "model_ff_1.32v_125c", "model_ff_1.32v_-40c", "model_ff_1.08v_125c",
        "model_ff_1.08v_-40c", "model_ss_1.32v_125c", "model_ss_1.32v_-40c",
        "model_ss_1.08v_125c", "model_ss_1.08v_-40c"]


def test_points_set_vdda_on_macro_benches_alone():
    access = sweeps.point_runs("access", ["ss"], [1.2], [27])[0].command("grid")
    model = sweeps.point_runs("model", ["ss"], [1.2], [27])[0].command("model_grid")

    assert access[access.index("--corner") + 1] == "ss"
    assert "vdd=1.2" in access and "temp=27" in access and "vdda=1.2" in access
    assert "vdd=1.2" in model and not any(word.startswith("vdda=") for word in model)
    assert access[-1] == "build/sweeps/grid/access_ss_1.2v_27c"


def test_points_of_an_empty_axis_are_none():
    assert sweeps.point_runs("access", ["ss"], [], [27]) == []


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def test_sequencer_timing_bounds_come_from_the_rows():
    checks = {(figure, sense): (bound, kind)
              for figure, sense, bound, kind in sweeps.CHECKS["sequencer_timing"]}

    for name in ["precharge_gap", "reset_order", "read_window_lead",
                 "sense_enable_before_precharge", "word_line_width"]:
        row = sweeps.ROWS[name]
        figure = row["figure"].split(".")[1]
        for sense in ("min", "max"):
            if sense in row:
                assert checks[(figure, sense)] == (row[sense], "limit")


def test_every_checked_figure_is_shown():
    for bench, checks in sweeps.CHECKS.items():
        for figure, *_ in checks:
            assert figure in sweeps.SHOWN[bench], (bench, figure)


@pytest.mark.parametrize("lead, expected", [(0.05, "pass"), (-0.02, "FAIL")])
def test_window_lead_is_judged_on_its_sign(lead, expected):
    values = {name: 1.0 for name in sweeps.SHOWN["sequencer_timing"]}
    values.update(t_wl_width_ns=10.0, t_pre_window_ns=8.0, t_decoder_ns=0.2,
                  t_window_lead_ns=lead)

    state = sweeps.verdict(run_with("sequencer_timing", values), values)

    assert state.startswith(expected)
    assert ("t_window_lead_ns" in state) == (expected == "FAIL")


@pytest.mark.parametrize("dv, expected", [(120.0, "missed dv_at_sae_mv >= 170"),
                                          (620.0, "missed dv_at_sae_mv <= 500")])
def test_sense_differential_fails_on_either_side(dv, expected):
    values = {"vdd_saved_v": 1.08, "vdda_saved_v": 1.08, "read_errors": 0, "tacc_ns": 3.0,
              "t_sae_after_detector_ns": 0.1, "dv_at_sae_mv": dv, "dv_at_sae_max_mv": 400.0}

    assert expected in sweeps.verdict(run_with("access", values), values)


def test_budget_miss_is_recorded_not_failed():
    values = {"vdd_saved_v": 1.08, "vdda_saved_v": 1.08, "read_errors": 0, "tacc_ns": 4.0,
              "t_sae_after_detector_ns": 0.1, "dv_at_sae_mv": 300.0, "dv_at_sae_max_mv": 330.0}

    assert sweeps.verdict(run_with("access", values), values) == \
        "pass, over budget: tacc_ns <= 3.2"


def test_missing_limit_figure_fails():
    values = {"vcell_v": 1.08, "t_wl_en_ns": 1.2}

    state = sweeps.verdict(run_with("sequencer_timing", values), values)

    assert state.startswith("FAIL") and "t_sae_pre_ns missing" in state


def test_no_figure_and_exit_code_fail():
    run = run_with("hold_snm", {}, returncode=1)
    run.failures.append("signoff sim exit 1")

    state = sweeps.verdict(run, {})

    assert "no figure printed" in state and "signoff sim exit 1" in state


# -----------------------------------------------------------------------------
# Exit of signoff sim
# -----------------------------------------------------------------------------

def collected(tmp_path, monkeypatch, returncode, log, decoder_ns=0.27):
    monkeypatch.setattr(sweeps, "RUNS", tmp_path)
    run = sweeps.Run("timing", "sequencer_timing", "ss", 1.08, -40)
    folder = tmp_path / "crossings" / "timing" / "spec" / "sequencer_timing" / "ss"
    folder.mkdir(parents=True)
    values = {name: 1.0 for name in sweeps.SHOWN["sequencer_timing"]}
    values.update(t_wl_width_ns=10.0, t_pre_window_ns=8.0, t_decoder_ns=decoder_ns)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n"
                                            for name, value in values.items()))
    (tmp_path / "crossings" / "timing.log").write_text(log)
    run.returncode = returncode
    sweeps.collect(run, "crossings")
    return sweeps.verdict(run, run.nominal)


def test_exit_of_a_row_not_held_here_is_noted(tmp_path, monkeypatch):
    log = "row decoder_delay_fast, missed on the schematic: 0.27 ns (at most 0.12)\n"

    state = collected(tmp_path, monkeypatch, 1, log)

    assert state.startswith("pass; signoff also missed decoder_delay_fast")


def test_exit_of_a_held_row_is_its_own_miss(tmp_path, monkeypatch):
    log = "row decoder_delay_slow, missed on the schematic: 0.29 ns (at most 0.28)\n"

    state = collected(tmp_path, monkeypatch, 1, log, decoder_ns=0.29)

    assert state == "FAIL: missed t_decoder_ns <= 0.28"


def test_exit_of_a_row_that_nothing_holds_fails(tmp_path, monkeypatch):
    log = "row precharge_gap, missed on the schematic: 0.25 ns (at least 0.3)\n"
    monkeypatch.setitem(sweeps.CHECKS, "sequencer_timing",
                        [check for check in sweeps.CHECKS["sequencer_timing"]
                         if check[0] != "t_pre_gap_ns"])

    state = collected(tmp_path, monkeypatch, 1, log)

    assert state == "FAIL: signoff missed precharge_gap"


@pytest.mark.parametrize("returncode, log", [(1, "Traceback (most recent call last):\n"),
                                             (2, "row decoder_delay_fast, missed on x\n")])
def test_exit_without_a_missed_row_fails(tmp_path, monkeypatch, returncode, log):
    state = collected(tmp_path, monkeypatch, returncode, log)

    assert state.startswith(f"FAIL: signoff sim exit {returncode}")
