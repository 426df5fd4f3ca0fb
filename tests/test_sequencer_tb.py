# =============================================================================
# test_sequencer_tb.py  Sequencer testbench in Icarus, RTL and gates
# =============================================================================

import subprocess
from pathlib import Path

import pytest

from measure import icarus

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("view", ["rtl", "gates"])
def test_sequencer(tmp_path, view):
    if view == "rtl":
        design = ROOT / "rtl" / "sequencer.sv"
    else:
        subprocess.run(["make", "-s", "sequencer"], cwd=ROOT, check=True)
        design = ROOT / "build" / "sequencer" / "sequencer.v"
    figures, log = icarus.simulate(design, tmp_path)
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
