# =============================================================================
# test_sequencer_tb.py  Sequencer testbenches in Icarus, RTL and gates
# =============================================================================

import subprocess
from pathlib import Path

import pytest

from measure import icarus

ROOT = Path(__file__).resolve().parents[1]
SHORT_RUN = 400

GOOD_RESULTS = """cycles = 400
reads = 160
writes = 150
standby_cycles = 70
resets = 20
write_enables = 140
sense_enables = 150
checks = 15000
failures = 0
"""


def design(view):
    if view == "gates":
        subprocess.run(["make", "-s", "sequencer"], cwd=ROOT, check=True)
    return icarus.DESIGNS[view]


# -----------------------------------------------------------------------------
# Directed testbench
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("view", ["rtl", "gates"])
def test_sequencer(tmp_path, view):
    figures, log = icarus.simulate(design(view), tmp_path)
    assert figures.get("checks", 0) >= 200, log
    assert figures["failures"] == 0, log
    assert figures["unknown_outputs"] == 0, log


def test_parse_rejects_a_garbled_log():
    with pytest.raises(icarus.IcarusError):
        icarus.parse("checks = 250\nfailures = 0\n")
    with pytest.raises(icarus.IcarusError):
        icarus.parse("checks = 3\nfailures = 0\nunknown_outputs = 0\n")


def test_parse_reads_counts():
    figures = icarus.parse("checks = 246\nfailures = 1\nunknown_outputs = 2\n")
    assert figures == {"checks": 246, "failures": 1, "unknown_outputs": 2}


# -----------------------------------------------------------------------------
# Constrained-random bench
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("view", ["rtl", "gates"])
def test_random_bench(tmp_path, view):
    figures = icarus.run_bench(design(view), tmp_path, SHORT_RUN)
    assert figures["cycles"] == SHORT_RUN
    assert figures["failures"] == 0
    assert figures["sense_enables"] > 0 and figures["write_enables"] > 0


def test_random_bench_that_cannot_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "BENCH_MODULE", "tests.no_such_bench")
    with pytest.raises(icarus.IcarusError):
        icarus.run_bench(icarus.DESIGNS["rtl"], tmp_path, SHORT_RUN)


def test_results_are_read(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text(GOOD_RESULTS)
    figures = icarus.parse_results(path, SHORT_RUN)
    assert figures["checks"] == 15000
    assert figures["failures"] == 0
    assert set(figures) == set(icarus.BENCH_FIGURES)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="no results file"):
        icarus.parse_results(tmp_path / "results.txt", SHORT_RUN)


@pytest.mark.parametrize("text", [
    "",
    GOOD_RESULTS.replace("failures = 0\n", ""),
    GOOD_RESULTS.replace("failures = 0", "failures = many"),
    GOOD_RESULTS.replace("failures = 0", "failures = -1"),
    GOOD_RESULTS + "failures = 0\n",
    GOOD_RESULTS + "coverage = 90\n",
    GOOD_RESULTS + "Traceback (most recent call last):\n",
    GOOD_RESULTS[:40],
    GOOD_RESULTS.replace("cycles = 400", "cycles = 399"),
    GOOD_RESULTS.replace("resets = 20", "resets = 0"),
    GOOD_RESULTS.replace("checks = 15000", "checks = 12"),
], ids=["empty", "no_failures", "word", "negative", "twice", "unknown_name",
        "trailing_text", "truncated", "short_run", "no_resets", "few_checks"])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.txt"
    path.write_text(text)
    with pytest.raises(icarus.IcarusError):
        icarus.parse_results(path, SHORT_RUN)


def test_command_fails_without_a_design(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(icarus.DESIGNS, "rtl", tmp_path / "missing.sv")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert icarus.main(["rtl"]) != 0
    assert "failures" not in capsys.readouterr().out
