# =============================================================================
# test_march.py  March sequence, read-back and sense window tests
# =============================================================================

import numpy as np
import pytest

from measure import march, stimulus
from tests.test_edges import figure, synthetic_sense

SUPPLY = 1.2
DELAY = 2.5e-9
# the march is 1.4 us long, so its traces are sampled coarser than the access sequence's
STEP = 25e-12


def synthetic_march(tmp_path, wrong=()):
    """readback.txt, cells.txt and sense.txt of the march, every read valid
    DELAY after its edge; wrong holds (read cycle, bit) pairs read inverted."""
    cycles = stimulus.march()
    grid = np.arange(0.0, stimulus.stop_time(cycles), 200e-12)
    columns = [grid, np.full_like(grid, SUPPLY)]
    for bit in range(stimulus.BITS):
        trace = np.zeros_like(grid)
        for index, _, word in stimulus.read_checks(cycles):
            level = ((word >> bit) & 1) ^ ((index, bit) in wrong)
            trace[grid >= stimulus.edge_time(index) + DELAY] = SUPPLY * level
        columns.append(trace)
    header = "time v(vdd) " + " ".join(f"v(q{bit})" for bit in range(stimulus.BITS))
    np.savetxt(tmp_path / "readback.txt", np.column_stack(columns), header=header, comments="")
    coarse = grid[::50]
    np.savetxt(tmp_path / "cells.txt",
               np.column_stack([coarse, np.full_like(coarse, SUPPLY), np.full_like(coarse, SUPPLY)]),
               header="time vdda xdut.xcol0.xcell0.q", comments="")
    return cycles


def run_march(tmp_path):
    return march.main(["--outputs", str(tmp_path / "readback.txt"), "--cells", str(tmp_path / "cells.txt"),
                       "--sense", str(tmp_path / "sense.txt")])


# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

def test_march_reads_both_solid_words_after_their_complement():
    cycles = stimulus.march()
    checks = stimulus.complement_checks(cycles)
    assert sorted(check[2] for check in checks) == [0x0000, 0xFFFF]
    for index, _, expect in checks:
        before = cycles[index - 1]
        assert before.write and before.data == stimulus.invert(expect)
        assert cycles[index].data == stimulus.invert(expect)


def test_checkerboard_reads_are_no_complement_reads():
    # each checkerboard read follows a write of the word the read expects,
    # or another read, and D is low in every read
    cycles = stimulus.march()[:64]
    assert stimulus.complement_checks(cycles) == []


def test_read_with_d_not_held_is_no_complement_read():
    cycles = stimulus.solid_after_complement(0, 15, 1)
    held = stimulus.complement_checks(cycles)
    moved = [stimulus.Cycle(c.enable, c.write, c.address, 0 if c.expect is not None else c.data, c.expect)
             for c in cycles]
    assert len(held) == 2
    assert [check[2] for check in stimulus.complement_checks(moved)] == [0xFFFF]


def test_access_sequence_keeps_its_two_complement_reads():
    assert [check[0] for check in stimulus.complement_checks(stimulus.access())] == [8, 10]


# -----------------------------------------------------------------------------
# Read-back and sense window
# -----------------------------------------------------------------------------

def test_clean_march_reads_no_error(tmp_path, capsys):
    cycles = synthetic_march(tmp_path)
    synthetic_sense(tmp_path, step=STEP, cycles=cycles)
    assert run_march(tmp_path) == 0
    out = capsys.readouterr().out
    assert figure(out, "read_errors") == 0
    assert figure(out, "complement_reads") == 2
    assert figure(out, "complement_read_errors") == 0
    assert figure(out, "dv_at_sae_mv") == pytest.approx(300, abs=1)


def test_wrong_solid_read_counts_in_both_figures(tmp_path, capsys):
    cycles = synthetic_march(tmp_path, wrong={(68, 7)})
    synthetic_sense(tmp_path, step=STEP, cycles=cycles)
    assert run_march(tmp_path) == 0
    out = capsys.readouterr().out
    assert figure(out, "read_errors") == 1
    assert figure(out, "complement_read_errors") == 1


def test_wrong_checkerboard_read_counts_only_in_read_errors(tmp_path, capsys):
    cycles = synthetic_march(tmp_path, wrong={(16, 2), (50, 9)})
    synthetic_sense(tmp_path, step=STEP, cycles=cycles)
    assert run_march(tmp_path) == 0
    out = capsys.readouterr().out
    assert figure(out, "read_errors") == 2
    assert figure(out, "complement_read_errors") == 0


@pytest.mark.parametrize("low_read", [18, 66])
def test_least_and_greatest_differential_over_both_patterns(tmp_path, capsys, low_read):
    high_read = 66 if low_read == 18 else 18
    cycles = synthetic_march(tmp_path)
    synthetic_sense(tmp_path, step=STEP, cycles=cycles, differentials={(low_read, 3): 0.18, (high_read, 12): 0.47})
    assert run_march(tmp_path) == 0
    out = capsys.readouterr().out
    assert figure(out, "dv_at_sae_mv") == pytest.approx(180, abs=1)
    assert figure(out, "dv_at_sae_max_mv") == pytest.approx(470, abs=1)


def test_pair_discharged_the_wrong_way_in_a_solid_read_counts_negative(tmp_path, capsys):
    cycles = synthetic_march(tmp_path)
    synthetic_sense(tmp_path, step=STEP, cycles=cycles, differentials={(68, 15): -0.05})
    assert run_march(tmp_path) == 0
    assert figure(capsys.readouterr().out, "dv_at_sae_mv") == pytest.approx(-50, abs=1)


def test_missing_sense_file_gives_no_figure(tmp_path, capsys):
    synthetic_march(tmp_path)
    assert run_march(tmp_path) == 1
    assert "dv_at_sae_mv" not in capsys.readouterr().out


def test_sense_enable_missing_in_a_read_gives_no_figure(tmp_path, capsys):
    cycles = synthetic_march(tmp_path)
    synthetic_sense(tmp_path, step=STEP, cycles=cycles, sae_missing=True)
    assert run_march(tmp_path) == 1
    assert "read_errors" not in capsys.readouterr().out
