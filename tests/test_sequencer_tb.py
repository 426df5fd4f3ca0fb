# =============================================================================
# test_sequencer_tb.py  Sequencer testbench in Icarus, RTL and gates
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def models():
    verilog = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [str(verilog / "sg13g2_udp.v"), str(verilog / "sg13g2_stdcell.v")]


def simulate(design, tmp_path):
    image = tmp_path / "sequencer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "tests" / "sequencer_tb.sv"), str(design), *models()],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return {name: int(value) for name, value in
            re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}, result.stdout


@pytest.mark.parametrize("view", ["rtl", "gates"])
def test_sequencer(tmp_path, view):
    if view == "rtl":
        design = ROOT / "rtl" / "sequencer.sv"
    else:
        subprocess.run(["make", "-s", "sequencer"], cwd=ROOT, check=True)
        design = ROOT / "build" / "sequencer" / "sequencer.v"
    figures, log = simulate(design, tmp_path)
    assert figures.get("checks", 0) >= 200, log
    assert figures["failures"] == 0, log
    assert figures["unknown_outputs"] == 0, log
