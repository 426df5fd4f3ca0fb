# =============================================================================
# test_drv.py  Retention voltage from known hold butterflies
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from measure.drv import retention_voltage
from measure.snm import MeasureError
from tests.butterfly import butterfly, write_curves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_drv(folder):
    return subprocess.run([sys.executable, "-m", "measure.drv"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def drv_mv(stdout):
    values = [line.split("=") for line in stdout.splitlines() if line.startswith("drv_mv")]
    assert len(values) == 1
    return float(values[0][1])


def write_sweep(folder, low_q, low_qb, supplies):
    """Step inverters tripping at half the supply with fixed low levels.

    The hold SNM is half the supply less the higher low level, so it reaches
    zero at twice that level.
    """
    for supply in supplies:
        curve_q, curve_qb = butterfly(supply / 2, supply / 2, supply=supply,
                                      low_q=low_q, low_qb=low_qb)
        write_curves(folder / "drv_force_q.txt", curve_q, "q", extra=supply)
        write_curves(folder / "drv_force_qb.txt", curve_qb, "qb", extra=supply)


SUPPLIES = np.round(np.arange(0.4, 0.015, -0.01), 4)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("low_q, low_qb", [(0.1025, 0.05), (0.05, 0.1025)])
def test_worse_lobe_sets_retention_voltage(tmp_path, low_q, low_qb):
    write_sweep(tmp_path, low_q, low_qb, SUPPLIES)
    result = run_drv(tmp_path)
    assert result.returncode == 0, result.stderr
    assert drv_mv(result.stdout) == pytest.approx(205, abs=5)


def test_interpolates_between_steps():
    supplies = np.array([0.5, 0.4, 0.3, 0.2])
    margins = np.array([0.1, 0.06, 0.02, -0.02])
    assert retention_voltage(supplies, margins) == pytest.approx(0.25)


def test_first_failure_going_down_counts():
    supplies = np.array([0.5, 0.4, 0.3, 0.2])
    margins = np.array([0.1, -0.01, 0.02, -0.02])
    assert retention_voltage(supplies, margins) == pytest.approx(0.4 + 0.01 / 0.11 * 0.1)


# -----------------------------------------------------------------------------
# Runs that must fail
# -----------------------------------------------------------------------------

def test_cell_that_never_fails_gives_no_figure():
    with pytest.raises(MeasureError):
        retention_voltage(np.array([0.5, 0.4]), np.array([0.1, 0.05]))


def test_cell_that_never_holds_gives_no_figure():
    with pytest.raises(MeasureError):
        retention_voltage(np.array([0.5, 0.4]), np.array([-0.1, -0.2]))


def test_rising_supply_fails():
    with pytest.raises(MeasureError):
        retention_voltage(np.array([0.3, 0.4, 0.2]), np.array([0.1, 0.05, -0.1]))


def test_missing_file_fails(tmp_path):
    write_sweep(tmp_path, 0.1, 0.1, SUPPLIES)
    os.remove(tmp_path / "drv_force_qb.txt")
    result = run_drv(tmp_path)
    assert result.returncode != 0
    assert "drv_mv" not in result.stdout


def test_unpaired_curves_fail(tmp_path):
    write_sweep(tmp_path, 0.1, 0.1, SUPPLIES)
    curve_q, _ = butterfly(0.01, 0.01, supply=0.02)
    write_curves(tmp_path / "drv_force_q.txt", curve_q, "q", extra=0.02)
    result = run_drv(tmp_path)
    assert result.returncode != 0
    assert "drv_mv" not in result.stdout


def test_garbled_line_fails(tmp_path):
    write_sweep(tmp_path, 0.1, 0.1, SUPPLIES)
    path = tmp_path / "drv_force_q.txt"
    lines = path.read_text().splitlines()
    lines[-5] = lines[-5][:20]
    path.write_text("\n".join(lines) + "\n")
    result = run_drv(tmp_path)
    assert result.returncode != 0
    assert "drv_mv" not in result.stdout
