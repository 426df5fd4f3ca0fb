# =============================================================================
# test_noise.py  Sense noise integral and hand figure on known numbers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import spice
from model.noise import NoiseFigure, band_rms, integration_band, pair_density, pair_rms
from model.read_path import error_probability

SWEEP = np.logspace(3, 11, 161)

# noise.txt of benches/model_noise.sp at tt, 1.2 V, 27 C, from the model bench
# of make plots on 2026-12-26 (commit 13fc2f6), where the .op gave gm 182.2 uS
# on both input devices and the chain a sensing band of 1.586 GHz
RECORDED = Path(__file__).parent / "cases" / "sense_noise_tt.txt"
RECORDED_GM = 182.201e-6
RECORDED_TOP = 1.58634e9


# -----------------------------------------------------------------------------
# Band integral
# -----------------------------------------------------------------------------

def test_integration_over_half_a_nanosecond_is_one_gigahertz():
    assert integration_band(0.5e-9) == pytest.approx(1e9)
    with pytest.raises(ValueError):
        integration_band(0.0)


def test_white_density_over_a_band():
    density = np.full(SWEEP.size, 10e-9)
    assert band_rms(SWEEP, density, 1e3, 1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3), rel=1e-9)


def test_band_edges_between_sweep_points():
    density = np.full(SWEEP.size, 20e-9)
    low, high = 1.5e3, 1.6425e9
    assert band_rms(SWEEP, density, low, high) == pytest.approx(20e-9 * np.sqrt(high - low), rel=1e-9)


def test_flicker_density_gives_the_logarithm():
    corner = 1e6
    density = 10e-9 * np.sqrt(corner / SWEEP)
    exact = 10e-9 * np.sqrt(corner * np.log(1e6 / 1e3))
    assert band_rms(SWEEP, density, 1e3, 1e6) == pytest.approx(exact, rel=2e-3)


def test_band_outside_the_spectrum_is_refused():
    density = np.full(SWEEP.size, 10e-9)
    with pytest.raises(ValueError):
        band_rms(SWEEP, density, 1e2, 1e9)
    with pytest.raises(ValueError):
        band_rms(SWEEP, density, 1e3, 1e12)


# -----------------------------------------------------------------------------
# Hand figure
# -----------------------------------------------------------------------------

def test_pair_density_at_300_kelvin():
    # 4 * 1.380649e-23 * 300 * (1 / 200e-6 + 1 / 200e-6) = 1.6568e-16 V^2/Hz
    assert pair_density(200e-6, 200e-6, 26.85) == pytest.approx(12.872e-9, rel=1e-4)
    assert pair_density(200e-6, 200e-6, 26.85, gamma=2 / 3) == pytest.approx(10.510e-9, rel=1e-4)


def test_unequal_pair_adds_both_devices():
    both = pair_density(100e-6, 300e-6, 27.0) ** 2
    single = pair_density(100e-6, 100e-6, 27.0) ** 2 / 2 + pair_density(300e-6, 300e-6, 27.0) ** 2 / 2
    assert both == pytest.approx(single, rel=1e-12)


def test_hand_figure_over_a_gigahertz():
    assert pair_rms(200e-6, 200e-6, 26.85, 1e3, 1e9) == pytest.approx(407.03e-6, rel=1e-4)
    with pytest.raises(ValueError):
        pair_density(0.0, 200e-6, 27.0)


def test_spectrum_at_the_hand_density_returns_the_hand_figure():
    density = np.full(SWEEP.size, pair_density(180e-6, 180e-6, -40.0))
    low, high = 1e3, integration_band(0.45e-9)
    figure = NoiseFigure(band_rms(SWEEP, density, low, high), pair_rms(180e-6, 180e-6, -40.0, low, high),
                         (180e-6, 180e-6), low, high)
    assert figure / figure.hand == pytest.approx(1.0, rel=1e-9)
    assert 2 * figure == pytest.approx(2 * figure.hand, rel=1e-9)


def test_recorded_spectrum_within_a_factor_of_two_of_the_hand_figure():
    spectrum = spice.table(RECORDED)
    sigma = band_rms(spectrum["frequency_point"], spectrum["input_density"], 1e3, RECORDED_TOP)
    hand = pair_rms(RECORDED_GM, RECORDED_GM, 27.0, 1e3, RECORDED_TOP)
    assert sigma == pytest.approx(0.884428e-3, rel=1e-4)
    assert 0.5 <= sigma / hand <= 2.0


# -----------------------------------------------------------------------------
# Read error probability with its margin
# -----------------------------------------------------------------------------

def test_error_probability_carries_z_and_spread():
    # 0.3 V less 5 mV over sqrt(12^2 + 1^2 + (0.06 * 300)^2 + 10^2) mV
    probability = error_probability(0.300, -0.005, 0.012, 0.001, 0.06, 0.010)
    assert probability.spread == pytest.approx(0.0238537, rel=1e-5)
    assert probability.z == pytest.approx(12.3670, rel=1e-5)
    assert float(probability) == pytest.approx(1.970e-35, rel=1e-3)


def test_confidence_limits_lower_z():
    probability = error_probability(0.100, 0.0, 0.015, 0.0, 0.0, 0.0)
    bound = probability.at_confidence(30)
    # chi-square, 29 degrees of freedom, 5%: 17.708, so sigma rises by 1.2797
    # and the mean by 1.6449 * 15 mV / sqrt(30) = 4.505 mV
    assert bound.spread == pytest.approx(0.015 * 1.2797, rel=1e-4)
    assert bound.z == pytest.approx((0.100 - 0.004505) / (0.015 * 1.2797), rel=1e-3)
    assert bound > probability
