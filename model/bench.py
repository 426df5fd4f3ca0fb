# =============================================================================
# bench.py  Model bench: block runs, the model, the column check
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from model import noise, spice
from model.read_path import (CellCurrent, ModelError, ReadPath, edge_from_crossings, error_probability,
                             falling_threshold, replica_spread)
from model.spice import SimulationError

SAMPLES = 30
CELL_SEED = 7
OFFSET_SEED = 11
OFFSET_RANGE = 0.064
OFFSET_STEPS = 7

# dV is compared at these delays after the word line reaches 50%
FIXED_DELAYS = (100e-12, 200e-12, 400e-12)

# Flicker noise is integrated down to 1 kHz, about 20 us of reads at 50 MHz.
# Slower drift is left to the offset.
NOISE_LOW_HZ = 1e3


class Run:
    """One corner's runs in the signoff folder."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.text = self.netlist.read_text()

    def deck(self, name, parameters=None, header=None, count=0, run_name=None):
        return spice.run(name, self.folder, header or self.header, self.netlist, parameters, run_name, count)

    def mismatch(self, seed):
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(spice.mismatch_header(self.header.read_text(), seed))
        return path


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the run")
    return [values[name] for name in names]


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def cell_currents(run):
    values = run.deck("model_dc.sp")
    q_low, qb_high = need(values, "q_low", "qb_high")
    if q_low > 0.2 * run.vdd or qb_high < 0.8 * run.vdd:
        raise SimulationError("model_dc: the bitcell lost its 0 during the sweep")
    sweep = spice.table(run.folder / "currents.txt")
    cell = CellCurrent.from_sweep(sweep["vwl_point"], sweep["vbl_point"], sweep["icell"])
    sweep = spice.table(run.folder / "replica_currents.txt")
    replica = CellCurrent.from_sweep(sweep["vwl_point"], sweep["vbl_point"], sweep["ireplica"])

    detector = spice.table(run.folder / "detector.txt")
    trip = falling_threshold(detector["vin"], detector["vout"], run.vdd)
    return cell, replica, trip


def capacitances(run, trip):
    values = run.deck("model_cap.sp", {"vtrip": trip})
    return dict(zip(("c_bl", "bl_start", "bl_share", "c_rbl", "rbl_start"),
                    need(values, "c_bl", "bl_start", "bl_share", "c_rbl", "rbl_start")))


def chain(run, trip, c_bl, wires):
    values = run.deck("model_chain.sp", {"vtrip": trip, "cbl": c_bl, **wires})
    names = ("t_clk", "t_wl_en", "t_wl_50", "t_wl_90", "t_rwl_50", "t_rwl_90", "t_trip", "t_sae", "t_out", "t_q")
    times = dict(zip(names, need(values, *names)))
    reference = times["t_wl_en"]

    # The access devices conduct only above their threshold, near half the
    # supply, so each edge is fitted through its 50% and 90% points. A fit
    # through 10% and 90% runs 30 ps ahead of the driver's edge at 50%.
    wl_start, wl_tau = edge_from_crossings(times["t_wl_50"] - reference, times["t_wl_90"] - reference, 0.5, 0.9)
    rwl_start, rwl_tau = edge_from_crossings(times["t_rwl_50"] - reference, times["t_rwl_90"] - reference,
                                             0.5, 0.9)
    return {
        "wl_start": wl_start, "wl_tau": wl_tau, "rwl_start": rwl_start, "rwl_tau": rwl_tau,
        "t_chain": times["t_sae"] - times["t_trip"],
        "t_cross_block": times["t_trip"] - reference,
        "t_front": reference - times["t_clk"],
        "t_sense": times["t_out"] - times["t_sae"],
        "t_output": times["t_q"] - times["t_sae"],
    }


def access_time(timing, t_sae):
    """Clock to wl_en from the chain run, the model's t_sae, then sae to Q."""
    return timing["t_front"] + t_sae + timing["t_output"]


def current_spread(run):
    values = run.deck("model_cells.sp", header=run.mismatch(CELL_SEED), count=SAMPLES)
    cell = np.array([need(values, f"icell{k}")[0] for k in range(SAMPLES)])
    replica = np.array([need(values, f"ireplica{k}")[0] for k in range(SAMPLES)])
    q = np.array([need(values, f"q{k}")[0] for k in range(SAMPLES)])
    qb = np.array([need(values, f"qb{k}")[0] for k in range(SAMPLES)])
    if np.any(q > 0.2 * run.vdd) or np.any(qb < 0.8 * run.vdd):
        raise SimulationError("model_cells: a sample's storage nodes are not at 0 and 1")
    if np.any(cell <= 0) or np.any(replica <= 0):
        raise SimulationError("model_cells: a sample reads no current")
    return cell.std(ddof=1) / cell.mean(), replica.std(ddof=1) / replica.mean()


def sense_offsets(run, c_bl, wires):
    """Binary search over every sample at once, one transient a step."""
    header = run.mismatch(OFFSET_SEED)
    low = np.full(SAMPLES, -OFFSET_RANGE)
    high = np.full(SAMPLES, OFFSET_RANGE)
    for step in range(OFFSET_STEPS):
        dv = (low + high) / 2
        parameters = {"cbl": c_bl, "cwire_sae": wires["cwire_sae"]}
        parameters |= {f"dv{k}": dv[k] for k in range(SAMPLES)}
        values = run.deck("model_offset.sp", parameters, header, SAMPLES, f"model_offset_{step}")
        split = np.array([need(values, f"split{k}")[0] for k in range(SAMPLES)])
        high = np.where(split > 0, dv, high)
        low = np.where(split > 0, low, dv)
    offset = (low + high) / 2
    resolution = 2 * OFFSET_RANGE / 2 ** OFFSET_STEPS
    if np.any(np.abs(offset) > OFFSET_RANGE - resolution):
        raise SimulationError(f"model_offset: an offset lies beyond {1000 * OFFSET_RANGE:g} mV")
    return offset.mean(), offset.std(ddof=1)


def sense_noise(run, t_sense):
    """Input-referred noise just after sae rises, with its hand figure.

    ngspice has no periodic noise analysis, so this is an estimate from .noise
    at one operating point of the clocked latch, its input phase.
    """
    values = run.deck("model_noise.sp")
    gm_m1, gm_m2, i_out, i_outb, temperature = need(values, "gm_m1", "gm_m2", "i_out", "i_outb",
                                                     "temperature_c")
    if min(i_out, i_outb) < 1e-6 or abs(i_out - i_outb) > 0.01 * max(i_out, i_outb):
        raise SimulationError("model_noise: the input pair does not draw balanced current")
    spectrum = spice.table(run.folder / "noise.txt")
    frequency, density = spectrum["frequency_point"], spectrum["input_density"]

    # Signal and noise are integrated over the same window, sae to a resolved
    # output, so the band ends at 1 / (2 t_sense). The pair's noise counts
    # mostly in the first 100 ps, which one operating point cannot resolve,
    # and a time-varying check gave 1.1 to 1.4 times this figure.
    top = noise.integration_band(t_sense)
    if frequency[0] > NOISE_LOW_HZ or frequency[-1] < top:
        raise SimulationError("model_noise: the spectrum does not span the sensing band")
    sigma = noise.band_rms(frequency, density, NOISE_LOW_HZ, top)
    hand = noise.pair_rms(gm_m1, gm_m2, temperature, NOISE_LOW_HZ, top)
    return noise.NoiseFigure(sigma, hand, (gm_m1, gm_m2), NOISE_LOW_HZ, top)


def column_read(run, wires):
    values = run.deck("model_column.sp", wires)
    names = ("t_clk", "t_wl_en", "t_wl_50", "t_sae", "t_q", "bl_sae", "blb_sae", "q_open", "qb_open")
    t_clk, t_wl_en, t_wl_50, t_sae, t_q, bl_sae, blb_sae, q_open, qb_open = need(values, *names)
    if q_open > 0.2 * run.vdd or qb_open < 0.8 * run.vdd:
        raise SimulationError("model_column: word 0 was not holding 0 when its word line rose")
    trace = spice.table(run.folder / "dv_column.txt")
    return {"dv": blb_sae - bl_sae, "t_sae": t_sae - t_wl_en, "access": t_q - t_clk,
            "t_wl_en": t_wl_en, "t_wl_50": t_wl_50 - t_wl_en,
            "time": trace["time"] - t_wl_en, "trace": trace["dv_free"]}


def fixed_time_errors(path, column):
    """Model against the column without its sense amplifier, at delays after each word line reaches 50%."""
    time, dv = path.differential()
    model_50 = path.wl_start + path.wl_tau * np.log(2.0)
    errors = {}
    for delay in FIXED_DELAYS:
        model = float(np.interp(model_50 + delay, time, dv))
        actual = float(np.interp(column["t_wl_50"] + delay, column["time"], column["trace"]))
        if actual <= 0:
            raise ModelError(f"column bitlines show no differential {1e12 * delay:g} ps after the word line")
        errors[delay] = (model, actual, 100 * abs(model - actual) / actual)
    return errors


def write_curves(run, path, t_sae, column):
    """The model's dV against time and the sense points, beside the column's wrdata."""
    time, dv = path.differential()
    shown = time <= 2 * max(t_sae, column["t_sae"])
    np.savetxt(run.folder / "dv_model.csv", np.column_stack((time[shown], dv[shown])),
               delimiter=",", header="time_s,dv_v", comments="")
    (run.folder / "sense_points.txt").write_text(
        f"{column['t_wl_en']:.6e} {t_sae:.6e} {column['t_sae']:.6e}\n")


# -----------------------------------------------------------------------------
# Model and comparison
# -----------------------------------------------------------------------------

def parameters():
    """The capacitances alone: the block runs that the capacitance rows need."""
    run = Run()
    cell, _, trip = cell_currents(run)
    caps = capacitances(run, trip)
    figures = {
        "vcell_v": run.vdd,
        "icell_ua": 1e6 * cell(run.vdd, run.vdd),
        "trip_v": trip,
        "c_bl_ff": 1e15 * caps["c_bl"],
        "c_rbl_ff": 1e15 * caps["c_rbl"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    if sys.argv[1:] == ["--parameters"]:
        parameters()
        return
    if sys.argv[1:]:
        raise ValueError(f"unknown arguments {' '.join(sys.argv[1:])}")
    run = Run()
    wires = {"cwire_wl": spice.column_wire(run.text, "wl0"), "cwire_sae": spice.column_wire(run.text, "sae")}

    cell, replica, trip = cell_currents(run)
    caps = capacitances(run, trip)
    timing = chain(run, trip, caps["c_bl"], wires)
    s_i, s_rep = current_spread(run)
    mu_os, sigma_os = sense_offsets(run, caps["c_bl"], wires)
    sigma_n = sense_noise(run, timing["t_sense"])
    column = column_read(run, wires)

    path = ReadPath(vdd=run.vdd, cell=cell, replica=replica, trip=trip,
                    c_bl=caps["c_bl"], bl_start=caps["bl_start"], bl_share=caps["bl_share"],
                    c_rbl=caps["c_rbl"], rbl_start=caps["rbl_start"],
                    wl_start=timing["wl_start"], wl_tau=timing["wl_tau"],
                    rwl_start=timing["rwl_start"], rwl_tau=timing["rwl_tau"], t_chain=timing["t_chain"])
    t_cross = path.replica_crossing()
    t_sae, dv, slope = path.at_sense_enable()

    # replica spread and read error
    active = replica(run.vdd, run.vdd) / cell(run.vdd, run.vdd)
    sigma_rep = replica_spread(slope, t_cross, s_rep, active)
    p_error = error_probability(dv, mu_os, sigma_os, sigma_n, s_i, sigma_rep)
    p_bound = p_error.at_confidence(SAMPLES)
    access = access_time(timing, t_sae)
    fixed = fixed_time_errors(path, column)
    write_curves(run, path, t_sae, column)

    figures = {
        "vcell_v": run.vdd,
        "dv_error_pct": 100 * abs(dv - column["dv"]) / column["dv"],
        "p_error": p_error,
        "p_error_z": p_error.z,
        "p_error_95": p_bound,
        "p_error_z_95": p_bound.z,
        "dv_model_mv": 1000 * dv,
        "dv_column_mv": 1000 * column["dv"],
        "t_cross_ns": 1e9 * t_cross,
        "t_cross_block_ns": 1e9 * timing["t_cross_block"],
        "t_chain_ns": 1e9 * timing["t_chain"],
        "t_sae_ns": 1e9 * t_sae,
        "t_sae_column_ns": 1e9 * column["t_sae"],
        "tau_wl_ps": 1e12 * timing["wl_tau"],
        "icell_ua": 1e6 * cell(run.vdd, run.vdd),
        "replica_cells": active,
        "c_bl_ff": 1e15 * caps["c_bl"],
        "c_rbl_ff": 1e15 * caps["c_rbl"],
        "trip_v": trip,
        "mu_os_mv": 1000 * mu_os,
        "sigma_os_mv": 1000 * sigma_os,
        "sigma_n_mv": 1000 * sigma_n,
        "sigma_n_hand_mv": 1000 * sigma_n.hand,
        "sigma_n_ratio": sigma_n / sigma_n.hand,
        "gm_m1_us": 1e6 * sigma_n.gm[0],
        "gm_m2_us": 1e6 * sigma_n.gm[1],
        "noise_band_ghz": 1e-9 * sigma_n.high,
        "s_i_pct": 100 * s_i,
        "s_rep_pct": 100 * s_rep,
        "sigma_rep_mv": 1000 * sigma_rep,
        "sigma_i_mv": 1000 * s_i * dv,
        "read_spread_mv": 1000 * p_error.spread,
        "access_ns": 1e9 * access,
        "access_column_ns": 1e9 * column["access"],
        "access_error_pct": 100 * abs(access - column["access"]) / column["access"],
        "t_sae_error_pct": 100 * abs(t_sae - column["t_sae"]) / column["t_sae"],
        "t_front_ns": 1e9 * timing["t_front"],
        "t_output_ns": 1e9 * timing["t_output"],
    }
    for delay, (model, actual, error) in fixed.items():
        ps = round(1e12 * delay)
        figures |= {f"dv_{ps}ps_model_mv": 1000 * model, f"dv_{ps}ps_column_mv": 1000 * actual,
                    f"dv_{ps}ps_error_pct": error}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, KeyError, OSError, ValueError) as problem:
        sys.stderr.write(f"model bench failed: {problem}\n")
        sys.exit(1)
