# =============================================================================
# test_snm.py  Noise margins from known butterfly curves
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from measure.snm import MeasureError, lobe_sides, read_curve, write_sides
from tests.butterfly import butterfly, transfer, write_curves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOLERANCE = 0.002


def run_snm(folder, mode):
    return subprocess.run([sys.executable, "-m", "measure.snm", mode], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# -----------------------------------------------------------------------------
# Lobe geometry
# -----------------------------------------------------------------------------

def test_ideal_steps_give_half_the_supply():
    side_q0, side_q1 = lobe_sides(*butterfly(0.6, 0.6, supply=1.2))
    assert side_q0 == pytest.approx(0.6, abs=TOLERANCE)
    assert side_q1 == pytest.approx(0.6, abs=TOLERANCE)


def test_linear_transition_known_square():
    # Gain 5 between 0.4 and 0.6 V: the square [0, 0.4] x [0.6, 1.0] is largest
    curve = transfer([(0.0, 1.0), (0.4, 1.0), (0.6, 0.0), (1.0, 0.0)], 1.0)
    mirror = (curve[1], curve[0])
    side_q0, side_q1 = lobe_sides(curve, mirror)
    assert side_q0 == pytest.approx(0.4, abs=TOLERANCE)
    assert side_q1 == pytest.approx(0.4, abs=TOLERANCE)


def test_smaller_lobe_is_q1_side():
    # q0 lobe is [0, 0.6] x [0.45, 1], q1 lobe is [0.6, 1] x [0, 0.45]
    side_q0, side_q1 = lobe_sides(*butterfly(0.6, 0.45))
    assert side_q0 == pytest.approx(0.55, abs=TOLERANCE)
    assert side_q1 == pytest.approx(0.40, abs=TOLERANCE)


def test_smaller_lobe_is_q0_side():
    side_q0, side_q1 = lobe_sides(*butterfly(0.4, 0.55))
    assert side_q0 == pytest.approx(0.40, abs=TOLERANCE)
    assert side_q1 == pytest.approx(0.55, abs=TOLERANCE)


def test_vanished_lobe_is_negative():
    # qb rests at 0.2 V above the trip of q, and q only reaches 0.5 V, so the
    # curves never meet on the q1 side and their closest square is 0.1 V
    curve_q, curve_qb = butterfly(0.6, 0.3, low_qb=0.2, high_q=0.5)
    side_q0, side_q1 = lobe_sides(curve_q, curve_qb)
    assert side_q0 == pytest.approx(0.6, abs=TOLERANCE)
    assert side_q1 == pytest.approx(-0.1, abs=TOLERANCE)


def test_write_snm_and_write_margin():
    # q reaches only 0.2 V against bl at 0: the q0 lobe holds a 0.5 V square
    # and the gap to the old state's side is 0.3 V wide
    curve_q, curve_qb = butterfly(0.5, 0.3, high_q=0.2)
    snm, wnm = write_sides(curve_q, curve_qb)
    assert snm == pytest.approx(0.5, abs=TOLERANCE)
    assert wnm == pytest.approx(0.3, abs=TOLERANCE)


def test_write_that_keeps_old_state_is_negative():
    curve_q, curve_qb = butterfly(0.5, 0.3, high_q=0.8)
    _, wnm = write_sides(curve_q, curve_qb)
    assert wnm < 0


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("trips, expected", [((0.6, 0.45), (550, 400, 400)),
                                             ((0.4, 0.55), (400, 550, 400))])
def test_command_prints_smaller_lobe(tmp_path, trips, expected):
    curve_q, curve_qb = butterfly(*trips)
    write_curves(tmp_path / "read_force_q.txt", curve_q, "q")
    write_curves(tmp_path / "read_force_qb.txt", curve_qb, "qb")
    result = run_snm(tmp_path, "read")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_q0_mv"] == pytest.approx(expected[0], abs=2)
    assert values["snm_q1_mv"] == pytest.approx(expected[1], abs=2)
    assert values["snm_mv"] == pytest.approx(expected[2], abs=2)


def test_command_write(tmp_path):
    curve_q, curve_qb = butterfly(0.5, 0.3, high_q=0.2)
    write_curves(tmp_path / "write_force_q.txt", curve_q, "q")
    write_curves(tmp_path / "write_force_qb.txt", curve_qb, "qb")
    result = run_snm(tmp_path, "write")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_mv"] == pytest.approx(500, abs=2)
    assert values["wnm_mv"] == pytest.approx(300, abs=2)


def test_command_failed_write_prints_no_snm(tmp_path):
    curve_q, curve_qb = butterfly(0.5, 0.3, high_q=0.8)
    write_curves(tmp_path / "write_force_q.txt", curve_q, "q")
    write_curves(tmp_path / "write_force_qb.txt", curve_qb, "qb")
    result = run_snm(tmp_path, "write")
    assert result.returncode != 0
    assert "snm_mv" not in figures(result.stdout)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    curve_q, _ = butterfly(0.6, 0.6)
    write_curves(tmp_path / "hold_force_q.txt", curve_q, "q")
    result = run_snm(tmp_path, "hold")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_garbled_number_fails(tmp_path):
    curve_q, curve_qb = butterfly(0.6, 0.6)
    write_curves(tmp_path / "hold_force_q.txt", curve_q, "q")
    write_curves(tmp_path / "hold_force_qb.txt", curve_qb, "qb")
    path = tmp_path / "hold_force_qb.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_snm(tmp_path, "hold")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_truncated_file_fails(tmp_path):
    curve_q, curve_qb = butterfly(0.6, 0.6)
    write_curves(tmp_path / "hold_force_q.txt", curve_q, "q")
    (tmp_path / "hold_force_qb.txt").write_text(" v-sweep v(xcell.q) v(xcell.qb)\n")
    result = run_snm(tmp_path, "hold")
    assert result.returncode != 0


def test_swapped_columns_fail(tmp_path):
    # q forced but written in the qb column: the forced node does not rise
    curve_q, curve_qb = butterfly(0.6, 0.6)
    write_curves(tmp_path / "hold_force_q.txt", (curve_q[1], curve_q[0]), "qb")
    write_curves(tmp_path / "hold_force_qb.txt", curve_qb, "qb")
    with pytest.raises(MeasureError):
        read_curve(tmp_path / "hold_force_q.txt", "q")


def test_unknown_mode_fails(tmp_path):
    assert run_snm(tmp_path, "retention").returncode != 0


def test_missing_folder_variable_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.snm", "hold"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_folded_curve_fails():
    # An output that rises faster than its input folds the rotated curve
    q = np.linspace(0.0, 1.0, 200)
    qb = np.where(q < 0.5, 1.0 - q, 2.0 * q - 0.5)
    with pytest.raises(MeasureError):
        lobe_sides((q, qb), (qb, q))
