# =============================================================================
# test_model.py  Read-path model tests with known answers
# =============================================================================

import numpy as np
import pytest

from model import bench, spice
from model.read_path import (CellCurrent, ModelError, ReadPath, bitline_differential, crossing_time,
                             edge_from_crossings, error_probability, falling_threshold, replica_delay_s,
                             word_line_voltage)
from model.spice import SimulationError

VDD = 1.2


def linear_current(conductance):
    """I = g V_WL, independent of the bitline."""
    grid = np.array([0.0, VDD])
    return CellCurrent(grid, grid, np.outer(conductance * grid, [1.0, 1.0]))


def constant_path(current, c_bl, c_rbl, t_chain, **changes):
    settings = dict(vdd=VDD, cell=CellCurrent.constant(current, VDD),
                    replica=CellCurrent.constant(4 * current, VDD), c_bl=c_bl, bl_start=VDD, bl_share=0.0,
                    c_rbl=c_rbl, rbl_start=VDD, trip=0.6, wl_start=0.0, wl_tau=0.0, rwl_start=0.0,
                    rwl_tau=0.0, t_chain=t_chain)
    return ReadPath(**(settings | changes))


# -----------------------------------------------------------------------------
# Bitline differential
# -----------------------------------------------------------------------------

def test_constant_current_into_known_capacitance():
    time = np.arange(0, 2e-9, 1e-12)
    wl = word_line_voltage(time, VDD, 0.0)
    dv = bitline_differential(time, wl, CellCurrent.constant(20e-6, VDD), 20e-15, VDD)
    assert dv[1000] == pytest.approx(20e-6 * 1e-9 / 20e-15, rel=1e-9)
    assert dv[500] == pytest.approx(0.5, rel=1e-9)


def test_step_word_line_is_the_limit_of_a_short_tau():
    assert word_line_voltage([-1e-12, 0.0, 1e-9], VDD, 0.0).tolist() == [0.0, VDD, VDD]
    time = np.arange(0, 2e-9, 0.1e-12)
    current = linear_current(50e-6)
    step = bitline_differential(time, word_line_voltage(time, VDD, 0.0), current, 20e-15, VDD)
    short = bitline_differential(time, word_line_voltage(time, VDD, 1e-12), current, 20e-15, VDD)
    assert short[-1] == pytest.approx(step[-1], rel=2e-3)
    assert short[-1] < step[-1]


def test_exponential_word_line_against_its_integral():
    tau, conductance, capacitance = 100e-12, 50e-6, 20e-15
    time = np.arange(0, 1e-9, 0.1e-12)
    dv = bitline_differential(time, word_line_voltage(time, VDD, tau), linear_current(conductance),
                              capacitance, VDD)
    exact = conductance * VDD * (time - tau * -np.expm1(-time / tau)) / capacitance
    assert dv[-1] == pytest.approx(exact[-1], rel=1e-4)


def test_falling_bitline_takes_less_current():
    grid = np.array([0.0, VDD])
    # current proportional to the bitline voltage, so dV settles as V_BL falls
    current = CellCurrent(grid, grid, np.outer([1.0, 1.0], 40e-6 * grid / VDD))
    time = np.arange(0, 5e-9, 1e-12)
    dv = bitline_differential(time, word_line_voltage(time, VDD, 0.0), current, 20e-15, VDD, share=1.0)
    rate = 40e-6 / (VDD * 20e-15)
    assert dv[-1] == pytest.approx(VDD * -np.expm1(-rate * time[-1]), rel=1e-4)


def test_sweep_table_keeps_its_axes():
    word_line = np.linspace(0, VDD, 5)
    bitline = np.linspace(0, VDD, 3)
    wl_flat, bl_flat = (grid.ravel() for grid in np.meshgrid(word_line, bitline))
    current = CellCurrent.from_sweep(wl_flat, bl_flat, 1e-6 * wl_flat + 1e-3 * bl_flat)
    assert current(0.9, 0.3) == pytest.approx(1e-6 * 0.9 + 1e-3 * 0.3)
    assert current(0.3, 0.9) == pytest.approx(1e-6 * 0.3 + 1e-3 * 0.9)


# -----------------------------------------------------------------------------
# Replica and chain
# -----------------------------------------------------------------------------

def test_replica_delay_known_value():
    assert replica_delay_s(30e-6, 20e-15, 1.2, 0.6) == pytest.approx(100e-12)
    assert replica_delay_s(30e-6, 20e-15, 1.2, 0.6, replica_cells=1) == pytest.approx(400e-12)


def test_replica_crossing_matches_the_closed_form():
    path = constant_path(30e-6, 20e-15, 20e-15, 0.0)
    assert path.replica_crossing() == pytest.approx(replica_delay_s(30e-6, 20e-15, VDD, 0.6), abs=1e-12)


@pytest.mark.parametrize("chain", [100e-12, 400e-12])
def test_chain_delay_shifts_dv_by_i_d_over_c(chain):
    current, c_bl = 15e-6, 30e-15
    without = constant_path(current, c_bl, 20e-15, 0.0).at_sense_enable()
    with_chain = constant_path(current, c_bl, 20e-15, chain).at_sense_enable()
    assert with_chain[0] - without[0] == pytest.approx(chain, abs=1e-15)
    assert with_chain[1] - without[1] == pytest.approx(current * chain / c_bl, rel=1e-6)


def test_word_line_edge_from_its_crossings():
    start, tau = 50e-12, 80e-12
    t10 = start + tau * np.log(10 / 9)
    t90 = start + tau * np.log(10)
    assert edge_from_crossings(t10, t90) == pytest.approx((start, tau))
    with pytest.raises(ModelError):
        edge_from_crossings(t90, t10)

    t50 = start + tau * np.log(2)
    assert edge_from_crossings(t50, t90, 0.5, 0.9) == pytest.approx((start, tau))


def inverter_transfer(threshold, gain=10.0):
    """Straight-line inverter through (threshold, VDD / 2), clipped to the rails."""
    vin = np.linspace(0, VDD, 201)
    return vin, np.clip(VDD / 2 - gain * (vin - threshold), 0.0, VDD)


@pytest.mark.parametrize("threshold", [0.45, 0.7353])
def test_detector_threshold_of_a_known_transfer(threshold):
    assert falling_threshold(*inverter_transfer(threshold), VDD) == pytest.approx(threshold, abs=1e-9)


def test_detector_threshold_of_a_broken_transfer_fails():
    vin, vout = inverter_transfer(0.7)
    with pytest.raises(ModelError):
        falling_threshold(vin, VDD - vout, VDD)
    with pytest.raises(ModelError):
        falling_threshold(vin, np.full_like(vin, VDD), VDD)
    with pytest.raises(ModelError):
        falling_threshold(vin[::-1], vout[::-1], VDD)
    with pytest.raises(ModelError):
        falling_threshold(vin, vout[:-1], VDD)


def test_missing_crossing_fails():
    with pytest.raises(ModelError):
        crossing_time([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.5)
    assert crossing_time([0.0, 1.0, 2.0], [0.0, 0.4, 0.8], 0.6) == pytest.approx(1.5)


# -----------------------------------------------------------------------------
# Read error probability
# -----------------------------------------------------------------------------

def test_gaussian_tail():
    assert error_probability(0.03, 0.0, 0.01, 0.0, 0.0, 0.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert error_probability(0.03, 0.0, 0.006, 0.008, 0.0, 0.0) == pytest.approx(1.3499e-3, rel=1e-4)


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_offset_mean_counts_against_either_sign(offset):
    assert error_probability(0.03, offset, 0.01, 0.0, 0.0, 0.0) == pytest.approx(2.275e-2, rel=1e-3)


def test_design_review_worked_answer():
    assert error_probability(0.100, 0.0, 0.015, 0.0, 0.0, 0.0) == pytest.approx(1.3e-11, rel=0.05)
    assert error_probability(0.100, 0.0, 0.015, 0.0, 0.11, 0.0) == pytest.approx(3.8e-8, rel=0.02)


# -----------------------------------------------------------------------------
# Deck handling
# -----------------------------------------------------------------------------

HEADER = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
          ".option seed=1 reltol=1e-4\n.temp -40\n")


def test_mismatch_header_swaps_the_lv_section_and_seed():
    text = spice.mismatch_header(HEADER, 11)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text
    assert "seed=11 " in text


def test_mismatch_header_without_its_section_fails():
    with pytest.raises(SimulationError):
        spice.mismatch_header(HEADER.replace("cornerMOSlv", "cornerRES"), 11)
    with pytest.raises(SimulationError):
        spice.mismatch_header(HEADER.replace("seed=1 ", ""), 11)


def test_column_wire_sums_the_node_capacitors():
    netlist = (".subckt column bl sae vss\nC0 bl sae 1f\nC1 sae vss 2.5e-15\nC2 bl vss 4f\n"
               "X0 a sae vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert spice.column_wire(netlist, "sae") == pytest.approx(3.5e-15)
    with pytest.raises(SimulationError):
        spice.column_wire(netlist, "wl0")
    with pytest.raises(SimulationError):
        spice.column_wire(netlist.replace("column", "other"), "sae")


def test_repeat_block_expands_with_its_index():
    text = "a\n*@repeat\nx@ n@ 0\n*@end\nb\n"
    assert spice.expand(text, 3) == "a\nx0 n0 0\nx1 n1 0\nx2 n2 0\nb\n"


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep icell\n 0.0 1e-6\n 0.1 nan\n")
    with pytest.raises(SimulationError):
        spice.table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep icell ireplica\n 0.0 1e-6\n 0.1 2e-6\n")
    with pytest.raises((SimulationError, ValueError)):
        spice.table(short)


def test_bad_current_table_fails():
    with pytest.raises(ModelError):
        CellCurrent([0.0, 1.0], [0.0, 1.0], np.zeros((3, 2)))
    with pytest.raises(ModelError):
        CellCurrent.from_sweep([0.0, 0.5, 1.0], [0.0, 0.0, 0.0], [1.0, 2.0])


class DcRun:
    """Stands in for a corner's run folder holding model_dc's tables."""

    def __init__(self, folder):
        self.folder, self.vdd = folder, VDD

    def deck(self, name):
        return {"q_low": 0.01, "qb_high": VDD - 0.01}


def write_sweep(path, current_name, scale):
    grid = np.meshgrid(np.linspace(0, VDD, 3), np.linspace(0, VDD, 2))
    word_line, bitline = (axis.ravel() for axis in grid)
    rows = np.column_stack((word_line, bitline, scale * word_line))
    np.savetxt(path, rows, header=f"vwl_point vbl_point {current_name}", comments=" ")


def test_dc_tables_give_cell_replica_and_threshold(tmp_path):
    write_sweep(tmp_path / "currents.txt", "icell", 50e-6)
    write_sweep(tmp_path / "replica_currents.txt", "ireplica", 600e-6)
    vin, vout = inverter_transfer(0.7)
    np.savetxt(tmp_path / "detector.txt", np.column_stack((vin, vout)), header="vin vout", comments=" ")
    cell, replica, trip = bench.cell_currents(DcRun(tmp_path))
    assert cell(VDD, VDD) == pytest.approx(60e-6)
    assert replica(VDD, VDD) == pytest.approx(720e-6)
    assert trip == pytest.approx(0.7, abs=1e-9)

    (tmp_path / "replica_currents.txt").unlink()
    with pytest.raises(SimulationError):
        bench.cell_currents(DcRun(tmp_path))
