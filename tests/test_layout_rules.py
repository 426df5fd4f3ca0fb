# =============================================================================
# test_layout_rules.py  LU.b and wide-metal spacing on drawn layouts
# =============================================================================

import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

from measure.layout_rules import LayoutError, value

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "column"
TOLERANCE = 0.005

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
TOPMETAL2 = (134, 0)

# Tie abutting a short N+ strip far below the metal, so every layout has active area
BASE = [(ACTIV, (0, -200, 1, -199)), (PSD, (0, -200, 1, -199)),
        (ACTIV, (1, -200, 3, -199))]


def draw(path, boxes, child_boxes=(), child_offset=(0, 0)):
    """Write a GDS whose top cell holds boxes, in um, and a placed child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_boxes:
        child = layout.create_cell("child")
        for layer, box in child_boxes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*child_offset)))
    layout.write(str(path))
    return path


def run(path, top=TOP):
    return subprocess.run([sys.executable, "-m", "measure.layout_rules", str(path), top],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines() if "=" in line)}


def measure(tmp_path, boxes, **child):
    return figures(run(draw(tmp_path / "case.gds", boxes, **child)))


def tie(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height)), (PSD, (x, y, x + width, y + height))]


def nplus(x, y, length, height=1.0):
    return [(ACTIV, (x, y, x + length, y + height))]


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("far_end, violations", [(19.9, 0), (20.1, 1)])
def test_far_end_of_nplus_against_tie(tmp_path, far_end, violations):
    # Tie in a placed child cell at x 0 to 1; N+ starts 1 um beside it, so
    # only its far end decides
    found = measure(tmp_path, nplus(2, 0, far_end - 1),
                    child_boxes=tie(0, 0), child_offset=(0, 0))
    assert found["lu_b_violations"] == violations
    assert found["lu_b_worst_um"] == pytest.approx(far_end, abs=TOLERANCE)


def test_nplus_tie_on_both_ends_halves_the_reach(tmp_path):
    found = measure(tmp_path, tie(0, 0) + nplus(1, 0, 36) + tie(37, 0))
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == pytest.approx(18.0, abs=TOLERANCE)


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    boxes = nplus(10, 0, 40) + [(NWELL, (8, -2, 52, 3))] + tie(-100, 0)
    found = measure(tmp_path, boxes)
    assert found["lu_b_violations"] == 0
    assert "lu_b_worst_um" not in found


def test_nplus_out_of_nwell_is_flagged(tmp_path):
    found = measure(tmp_path, nplus(10, 0, 40) + tie(-100, 0))
    assert found["lu_b_violations"] == 1
    assert found["lu_b_worst_um"] == pytest.approx(149.0, abs=TOLERANCE)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = nplus(2, 0, 5) + tie(0, 0) + [(NWELL, (-1, -1, 1.5, 2))]
    found = measure(tmp_path, boxes)
    assert found["lu_b_violations"] == 1
    assert "lu_b_worst_um" not in found


@pytest.mark.parametrize("rows", [(21.0, 24.0), (24.0, 21.0)])
def test_worst_reach_of_two_rows(tmp_path, rows):
    boxes = []
    for row, far_end in enumerate(rows):
        boxes += tie(0, 100 * row) + nplus(2, 100 * row, far_end - 1)
    found = measure(tmp_path, boxes)
    assert found["lu_b_violations"] == 2
    assert found["lu_b_worst_um"] == pytest.approx(24.0, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def pair(layer, space, run, wide=1.0, narrow=0.2, x=0.0):
    """A wide line and a narrow one beside it over a common run, in um."""
    return [(layer, (x, 0, x + wide, run)),
            (layer, (x + wide + space, 0, x + wide + space + narrow, run))]


@pytest.mark.parametrize("space, run, violations",
                         [(0.21, 5.0, 1), (0.23, 5.0, 0), (0.21, 1.1, 1), (0.21, 0.9, 0)])
def test_metal1_space_beside_wide_line(tmp_path, space, run, violations):
    found = measure(tmp_path, BASE + pair(METAL1, space, run))
    assert found["wide_metal_violations"] == violations
    assert found["wide_metal_worst_shortfall_um"] == pytest.approx(
        0.01 * violations, abs=TOLERANCE)


def test_narrow_line_on_either_side(tmp_path):
    narrow_first = [(METAL2, (0, 0, 0.2, 2)), (METAL2, (0.43, 0, 1.43, 2))]
    found = measure(tmp_path, BASE + narrow_first)
    assert found["wide_metal_violations"] == 1
    assert found["wide_metal_worst_shortfall_um"] == pytest.approx(0.01, abs=TOLERANCE)


@pytest.mark.parametrize("wide, violations", [(0.30, 0), (0.32, 1)])
def test_metal1_width_threshold(tmp_path, wide, violations):
    found = measure(tmp_path, BASE + pair(METAL1, 0.20, 5.0, wide=wide))
    assert found["wide_metal_violations"] == violations


@pytest.mark.parametrize("layer", [(10, 0), (30, 0), (50, 0), (67, 0)])
@pytest.mark.parametrize("space, run, violations",
                         [(0.23, 2.0, 1), (0.25, 2.0, 0), (0.23, 1.1, 1), (0.23, 0.9, 0)])
def test_metaln_space_and_run(tmp_path, layer, space, run, violations):
    found = measure(tmp_path, BASE + pair(layer, space, run))
    assert found["wide_metal_violations"] == violations


@pytest.mark.parametrize("wide, violations", [(0.38, 0), (0.42, 1)])
def test_metal2_width_threshold(tmp_path, wide, violations):
    found = measure(tmp_path, BASE + pair(METAL2, 0.22, 2.0, wide=wide))
    assert found["wide_metal_violations"] == violations


@pytest.mark.parametrize("layer", [METAL1, METAL2])
@pytest.mark.parametrize("space, width, run, violations",
                         [(0.59, 11.0, 11.0, 1), (0.61, 11.0, 11.0, 0),
                          (0.50, 11.0, 9.0, 0), (0.50, 9.0, 11.0, 0)])
def test_space_beside_very_wide_lines(tmp_path, layer, space, width, run, violations):
    boxes = BASE + pair(layer, space, run, wide=width, narrow=width)
    found = measure(tmp_path, boxes)
    assert found["wide_metal_violations"] == violations
    assert found["wide_metal_worst_shortfall_um"] == pytest.approx(
        (0.60 - space) * violations, abs=TOLERANCE)


@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_two_wide_lines_side_by_side(tmp_path, space, violations):
    found = measure(tmp_path, BASE + pair(METAL2, space, 2.0, wide=1.0, narrow=1.0))
    assert found["wide_metal_violations"] == violations


def test_very_wide_lines_too_close_break_both_rules(tmp_path):
    found = measure(tmp_path, BASE + pair(METAL2, 0.20, 11.0, wide=11.0, narrow=11.0))
    assert found["wide_metal_violations"] == 2
    assert found["wide_metal_worst_shortfall_um"] == pytest.approx(0.40, abs=TOLERANCE)


@pytest.mark.parametrize("space, width, run, violations",
                         [(4.9, 6.0, 60.0, 1), (5.1, 6.0, 60.0, 0),
                          (4.9, 6.0, 45.0, 0), (4.9, 4.8, 60.0, 0)])
def test_topmetal2_space(tmp_path, space, width, run, violations):
    boxes = BASE + pair(TOPMETAL2, space, run, wide=width, narrow=width)
    found = measure(tmp_path, boxes)
    assert found["wide_metal_violations"] == violations
    assert found["wide_metal_worst_shortfall_um"] == pytest.approx(
        0.1 * violations, abs=TOLERANCE)


@pytest.mark.parametrize("spaces", [(0.23, 0.20), (0.20, 0.23)])
def test_worst_shortfall_of_two_errors(tmp_path, spaces):
    boxes = BASE + pair(METAL2, spaces[0], 2.0) + pair(METAL2, spaces[1], 2.0, x=10.0)
    found = measure(tmp_path, boxes)
    assert found["wide_metal_violations"] == 2
    assert found["wide_metal_worst_shortfall_um"] == pytest.approx(0.04, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Unusable inputs
# -----------------------------------------------------------------------------

def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "layout_rules:" in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(run(path))


def test_truncated_file_fails(tmp_path):
    path = draw(tmp_path / "whole.gds", BASE + pair(METAL2, 0.25, 2.0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    assert_fails(run(cut))


def test_missing_top_cell_fails(tmp_path):
    assert_fails(run(draw(tmp_path / "case.gds", BASE), top="nocell"))


def test_layout_without_active_fails(tmp_path):
    assert_fails(run(draw(tmp_path / "case.gds", pair(METAL2, 0.20, 2.0))))


# -----------------------------------------------------------------------------
# Bitline wiring from an extracted netlist
# -----------------------------------------------------------------------------

NETLIST = """* column, extracted
.subckt other bl blb vss
C0 bl vss 100f
.ends
.subckt column wl0 bl blb vss
X0 bl wl0 q vss sg13_lv_nmos w=0.2u l=0.13u
Cw0 bl blb {coupling}
Cw1 bl vss {bl}
Cw2 blb vss {blb}
Cw3 wl0 vss 3f
.ends
"""


def clean_gds(tmp_path):
    return draw(tmp_path / "case.gds", BASE)


def with_netlist(tmp_path, **values):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST.format(**values))
    return run_netlist(clean_gds(tmp_path), path)


def run_netlist(gds, netlist):
    return subprocess.run([sys.executable, "-m", "measure.layout_rules", str(gds), TOP,
                           "--netlist", str(netlist)], cwd=ROOT, capture_output=True, text=True)


def test_bitline_wiring_sums_every_capacitor_on_the_net(tmp_path):
    # coupling between the bitlines counts on both; the other subcircuit not at all
    found = figures(with_netlist(tmp_path, coupling="2f", bl="9e-15", blb="11f"))
    assert found["bl_wire_ff"] == pytest.approx(11.0, abs=1e-3)
    assert found["blb_wire_ff"] == pytest.approx(13.0, abs=1e-3)
    assert found["bitline_wire_mismatch_pct"] == pytest.approx(16.667, abs=1e-2)


@pytest.mark.parametrize("bl, blb", [("10f", "12f"), ("12f", "10f")])
def test_bitline_mismatch_in_either_order(tmp_path, bl, blb):
    found = figures(with_netlist(tmp_path, coupling="0.5f", bl=bl, blb=blb))
    assert found["bitline_wire_mismatch_pct"] == pytest.approx(200 * 2 / 23, abs=1e-2)


def test_missing_or_garbled_netlist_fails(tmp_path):
    assert_fails(run_netlist(clean_gds(tmp_path), tmp_path / "absent.spice"))
    assert_fails(with_netlist(tmp_path, coupling="2f", bl="nine", blb="11f"))


def test_netlist_without_the_cell_or_its_bitline_fails(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(NETLIST.replace(".subckt column", ".subckt columnx").format(
        coupling="2f", bl="9f", blb="11f"))
    assert_fails(run_netlist(clean_gds(tmp_path), path))
    path.write_text(NETLIST.replace("Cw0 bl blb {coupling}\n", "").replace(
        "Cw2 blb vss {blb}\n", "").format(bl="9f"))
    assert_fails(run_netlist(clean_gds(tmp_path), path))


NUMBERED = """* array, extracted
.subckt column wl0 rwl vss
Cw0 bl0 blb0 1f
Cw1 bl0 vss 10f
Cw2 blb0 vss 12f
Cw3 rwl vss 28f
Cw4 bl15 vss 13f
.ends
"""


def run_nets(tmp_path, *nets):
    path = tmp_path / "column.spice"
    path.write_text(NUMBERED)
    return subprocess.run([sys.executable, "-m", "measure.layout_rules", str(clean_gds(tmp_path)),
                           TOP, "--netlist", str(path), "--nets", *nets],
                          cwd=ROOT, capture_output=True, text=True)


def test_named_nets_and_numbered_bitline_pair(tmp_path):
    # a numbered pair gets its own mismatch; a net without its pair gets none
    found = figures(run_nets(tmp_path, "bl0", "blb0", "rwl", "bl15"))
    assert found["bl0_wire_ff"] == pytest.approx(11.0, abs=1e-3)
    assert found["blb0_wire_ff"] == pytest.approx(13.0, abs=1e-3)
    assert found["rwl_wire_ff"] == pytest.approx(28.0, abs=1e-3)
    assert found["bitline0_wire_mismatch_pct"] == pytest.approx(16.667, abs=1e-2)
    assert "bitline15_wire_mismatch_pct" not in found


def test_named_net_missing_from_the_netlist_fails(tmp_path):
    assert_fails(run_nets(tmp_path, "bl0", "sae"))


@pytest.mark.parametrize("text, farads", [("1.75e-15", 1.75e-15), ("83f", 83e-15), ("83fF", 83e-15),
                                          ("0.5p", 0.5e-12), ("2e-3meg", 2e3), ("400a", 400e-18)])
def test_spice_values_take_their_scale(text, farads):
    assert value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["nine", "3x", "1.2.3f", ""])
def test_garbled_spice_values_fail(text):
    with pytest.raises(LayoutError):
        value(text)
