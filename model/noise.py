# =============================================================================
# noise.py  Sense amplifier noise: band integral and hand figure
# =============================================================================

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# PSP gives 0.93 to 1.0 for the input device (1.00/0.50 um) in saturation at
# tt, 27 C, so the long-channel 2/3 would understate it.
GAMMA = 1.0


# -----------------------------------------------------------------------------
# Band integral
# -----------------------------------------------------------------------------

def integration_band(time):
    """Noise bandwidth of an integration over time: 1 / (2 time)."""
    if time <= 0:
        raise ValueError(f"integration time {time:g} s is not positive")
    return 1 / (2 * time)


def band_rms(frequency, density, low, high):
    """rms of a one-sided density (per root hertz) from low to high.

    Trapezoids in frequency on the spectrum's own points. The band edges are
    interpolated as a power law between their neighbours, so the result does
    not depend on where the sweep's points fall.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise ValueError("spectrum is not an ascending sweep of positive frequencies")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is not within the spectrum")

    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    log_power = np.interp(np.log([low, high]), np.log(frequency), np.log(np.maximum(power, 1e-300)))
    values = np.concatenate(([np.exp(log_power[0])], power[inside], [np.exp(log_power[1])]))
    return float(np.sqrt(np.trapezoid(values, points)))


# -----------------------------------------------------------------------------
# Hand figure
# -----------------------------------------------------------------------------

def pair_density(gm_a, gm_b, temperature_c, gamma=GAMMA):
    """Input-referred density of a differential pair, both devices, V/sqrt(Hz).

    Each device adds 4 k T gamma / gm to the differential input.
    """
    if min(gm_a, gm_b) <= 0:
        raise ValueError("input pair has no transconductance")
    kt = BOLTZMANN * (temperature_c + KELVIN)
    return float(np.sqrt(4 * kt * gamma * (1 / gm_a + 1 / gm_b)))


def pair_rms(gm_a, gm_b, temperature_c, low, high, gamma=GAMMA):
    """Hand figure: the pair's white density over the band."""
    return pair_density(gm_a, gm_b, temperature_c, gamma) * float(np.sqrt(high - low))


class NoiseFigure(float):
    """Noise sigma in volts, with the hand figure, gm and band behind it."""

    def __new__(cls, sigma, hand, gm, low, high):
        figure = super().__new__(cls, sigma)
        figure.hand = float(hand)
        figure.gm = tuple(float(value) for value in gm)
        figure.low, figure.high = float(low), float(high)
        return figure
