# =============================================================================
# test_generated.py  Committed generated files match their generators
# =============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("sequence", ["macro", "access", "power", "standby", "events", "duty", "solid"])
def test_stimulus_is_current(tmp_path, sequence):
    target = tmp_path / f"stim_{sequence}.inc"
    subprocess.run([sys.executable, "-m", "measure.stimulus", sequence, str(target)],
                   cwd=ROOT, check=True)
    assert target.read_text() == (ROOT / "benches" / f"stim_{sequence}.inc").read_text()


def test_top_level_is_current(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    subprocess.run([sys.executable, "scripts/gen_forbit.py", str(tmp_path)], cwd=ROOT, check=True)
    for name in ("spice/forbit.spice", "benches/cells_save.inc", "benches/cells_ic.inc"):
        assert (tmp_path / name).read_text() == (ROOT / name).read_text()
