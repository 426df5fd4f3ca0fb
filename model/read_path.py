# =============================================================================
# read_path.py  Bitline differential, sense timing and read errors
# =============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.stats import chi2, norm


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Word line
# -----------------------------------------------------------------------------

def word_line_voltage(time, vdd, tau, start=0.0):
    """V_WL(t) = VDD (1 - exp(-(t - start) / tau)), zero before start."""
    elapsed = np.asarray(time, dtype=float) - start
    if tau <= 0:
        return np.where(elapsed >= 0, float(vdd), 0.0)
    return np.where(elapsed > 0, vdd * -np.expm1(-np.clip(elapsed, 0, None) / tau), 0.0)


def edge_from_crossings(time_low, time_high, low=0.1, high=0.9):
    """start and tau of the exponential through the low and high fractions of its swing."""
    if not time_high > time_low:
        raise ModelError(f"word-line {high:.0%} point {time_high:g} s is not after its {low:.0%} point {time_low:g} s")
    tau = (time_high - time_low) / np.log((1 - low) / (1 - high))
    return time_low + tau * np.log(1 - low), tau


# -----------------------------------------------------------------------------
# Cell current
# -----------------------------------------------------------------------------

class CellCurrent:
    """I_cell(V_WL, V_BL) from a DC sweep, interpolated on its grid."""

    def __init__(self, word_line, bitline, current):
        word_line = np.asarray(word_line, dtype=float)
        bitline = np.asarray(bitline, dtype=float)
        current = np.asarray(current, dtype=float)
        if current.shape != (word_line.size, bitline.size) or word_line.size < 2 or bitline.size < 2:
            raise ModelError("cell current table does not match its word-line and bitline grid")
        if np.any(np.diff(word_line) <= 0) or np.any(np.diff(bitline) <= 0):
            raise ModelError("cell current grid is not ascending")
        self.word_line, self.bitline, self.current = word_line, bitline, current

    @classmethod
    def constant(cls, current, vdd):
        grid = np.array([0.0, vdd])
        return cls(grid, grid, np.full((2, 2), float(current)))

    @classmethod
    def from_sweep(cls, word_line, bitline, current):
        """Table from the flat columns of a nested sweep, word line inner."""
        word_points = np.unique(np.round(word_line, 9))
        bit_points = np.unique(np.round(bitline, 9))
        if word_points.size * bit_points.size != np.size(current):
            raise ModelError("sweep is not a full word-line by bitline grid")
        return cls(word_points, bit_points, np.reshape(current, (bit_points.size, word_points.size)).T)

    def __call__(self, word_line, bitline):
        """Bilinear in the grid, held at its edges."""
        i, u = _cell_of(self.word_line, word_line)
        j, v = _cell_of(self.bitline, bitline)
        table = self.current
        return float((1 - u) * ((1 - v) * table[i, j] + v * table[i, j + 1])
                     + u * ((1 - v) * table[i + 1, j] + v * table[i + 1, j + 1]))


def _cell_of(grid, value):
    value = min(max(float(value), grid[0]), grid[-1])
    index = min(int(np.searchsorted(grid, value, side="right")) - 1, grid.size - 2)
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


# -----------------------------------------------------------------------------
# Bitline and replica bitline
# -----------------------------------------------------------------------------

def bitline_differential(time, word_line, current, capacitance, start_v, share=1.0):
    """dV(t) = (1 / C_BL) * integral of I_cell(V_WL(t), V_BL(t)) dt.

    The bitline itself falls by share * dV from start_v. Heun steps on the
    given time grid.
    """
    time = np.asarray(time, dtype=float)
    word_line = np.asarray(word_line, dtype=float)
    dv = np.zeros_like(time)
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        slope = current(word_line[k - 1], start_v - share * dv[k - 1]) / capacitance
        guess = dv[k - 1] + step * slope
        slope_end = current(word_line[k], start_v - share * guess) / capacitance
        dv[k] = dv[k - 1] + step * (slope + slope_end) / 2
    return dv


def crossing_time(time, values, level):
    """First time at which rising values reach level, interpolated."""
    values = np.asarray(values, dtype=float)
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        raise ModelError(f"no crossing of {level:g} within {time[-1]:g} s")
    k = above[0]
    if k == 0:
        return float(time[0])
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def falling_threshold(vin, vout, vdd):
    """Input at which an inverting transfer falls through vdd / 2, interpolated."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size != vout.size or vin.size < 2 or np.any(np.diff(vin) <= 0):
        raise ModelError("detector transfer is not a rising sweep of its input")
    if vout[0] < 0.9 * vdd:
        raise ModelError("detector output does not start high")
    if not np.any(vout <= vdd / 2):
        raise ModelError("detector transfer has no falling crossing")
    return crossing_time(vin, -vout, -vdd / 2)


def replica_delay_s(cell_current_a, rbl_capacitance_f, vdd_v, trip_v, replica_cells=4):
    """Replica bitline fall from vdd_v to trip_v under a constant cell current."""
    return rbl_capacitance_f * (vdd_v - trip_v) / (replica_cells * cell_current_a)


# -----------------------------------------------------------------------------
# Read error
# -----------------------------------------------------------------------------

def read_spread(dv, sigma_os, sigma_n, s_i, sigma_rep):
    """sqrt(sigma_os^2 + sigma_n^2 + (s_I dV)^2 + sigma_rep^2)."""
    return float(np.sqrt(sigma_os ** 2 + sigma_n ** 2 + (s_i * dv) ** 2 + sigma_rep ** 2))


def replica_spread(slope, t_cross, s_rep, active):
    """sigma_rep = slope t_cross s_rep / sqrt(max(active, 1)).

    The replica's active cells average their own mismatch, so sense enable
    moves by s_rep / sqrt(active) of t_cross, and dV by slope times that.
    """
    return float(slope * t_cross * s_rep / np.sqrt(max(active, 1.0)))


class ErrorProbability(float):
    """P_err as a float, with its z, its spread and the figures behind them."""

    def __new__(cls, dv, mu_os, sigma_os, sigma_n, s_i, sigma_rep):
        spread = read_spread(dv, sigma_os, sigma_n, s_i, sigma_rep)
        z = (dv - abs(mu_os)) / spread
        probability = super().__new__(cls, norm.sf(z))
        probability.z, probability.spread = float(z), spread
        probability.figures = (dv, mu_os, sigma_os, sigma_n, s_i, sigma_rep)
        return probability

    def at_confidence(self, samples, level=0.95):
        """The same read with each sampled figure at its one-sided confidence limit.

        sigma_os, s_I and sigma_rep take the chi-square upper limit of a sigma
        from samples, and mu_os its mean's limit. sigma_n is computed, not
        sampled, and stays.
        """
        dv, mu_os, sigma_os, sigma_n, s_i, sigma_rep = self.figures
        scale = float(np.sqrt((samples - 1) / chi2.ppf(1 - level, samples - 1)))
        mean = abs(mu_os) + norm.isf(1 - level) * sigma_os / np.sqrt(samples)
        return ErrorProbability(dv, mean, scale * sigma_os, sigma_n, scale * s_i, scale * sigma_rep)


def error_probability(dv, mu_os, sigma_os, sigma_n, s_i, sigma_rep):
    """P_err = Phi(-z), z = (dV - |mu_os|) / sqrt(sigma_os^2 + sigma_n^2 + (s_I dV)^2 + sigma_rep^2).

    The offset and the current spreads come from 30 samples each, which show
    their distribution to about 2 sigma, and each sigma is itself uncertain by
    about 13%. Far beyond that Phi(-z) is an extrapolation of a Gaussian tail,
    not a bound. Quote z with its sigmas, and as a bound only the probability
    at the sigmas' confidence limits (at_confidence), for Gaussian tails.
    """
    return ErrorProbability(dv, mu_os, sigma_os, sigma_n, s_i, sigma_rep)


# -----------------------------------------------------------------------------
# Read path
# -----------------------------------------------------------------------------

@dataclass
class ReadPath:
    """One read at one corner. Times count from wl_en at 50%."""

    vdd: float
    cell: CellCurrent
    replica: CellCurrent
    c_bl: float
    bl_start: float
    bl_share: float
    c_rbl: float
    rbl_start: float
    trip: float
    wl_start: float
    wl_tau: float
    rwl_start: float
    rwl_tau: float
    t_chain: float
    step: float = 1e-12
    span: float = 6e-9

    def time(self):
        return np.arange(0.0, self.span, self.step)

    def replica_crossing(self):
        """Replica bitline, discharged by its active cells through C_RBL, reaches the detector threshold."""
        time = self.time()
        rwl = word_line_voltage(time, self.vdd, self.rwl_tau, self.rwl_start)
        fall = bitline_differential(time, rwl, self.replica, self.c_rbl, self.rbl_start)
        return crossing_time(time, fall, self.rbl_start - self.trip)

    def sense_enable(self):
        """t_sae: the replica crossing plus the detector to sae chain."""
        return self.replica_crossing() + self.t_chain

    def differential(self):
        time = self.time()
        wl = word_line_voltage(time, self.vdd, self.wl_tau, self.wl_start)
        return time, bitline_differential(time, wl, self.cell, self.c_bl, self.bl_start, self.bl_share)

    def at_sense_enable(self):
        """dV at t_sae and its slope there."""
        t_sae = self.sense_enable()
        time, dv = self.differential()
        if t_sae >= time[-1]:
            raise ModelError(f"sense enable at {t_sae:g} s is beyond the modelled span")
        slope = np.gradient(dv, time)
        return t_sae, float(np.interp(t_sae, time, dv)), float(np.interp(t_sae, time, slope))
