# ======================================================================================================
# noise.py    output noise from a .noise density
# ======================================================================================================

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


def rms(frequency, density, low_hz, high_hz):
    """RMS of a voltage density in V/rtHz over low_hz to high_hz.

    The power density is integrated against the logarithm of frequency, so a density sampled
    a few points a decade and falling as a power of f is integrated without bias.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("noise: too few points, or frequency and density differ in length")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise: a density that is not finite and positive, or frequency not rising")
    if low_hz < frequency[0] * (1 - 1e-9) or high_hz > frequency[-1] * (1 + 1e-9) or low_hz >= high_hz:
        raise ValueError(f"noise: band {low_hz:g} to {high_hz:g} Hz lies outside the analysis")

    log_frequency = np.log(frequency)
    edges = np.array([low_hz, high_hz])
    edge_density = np.exp(np.interp(np.log(edges), log_frequency, np.log(density)))
    inside = (frequency > low_hz) & (frequency < high_hz)
    points = np.concatenate([edges[:1], frequency[inside], edges[1:]])
    power = np.concatenate([edge_density[:1], density[inside], edge_density[1:]]) ** 2
    return float(np.sqrt(np.trapezoid(power * points, np.log(points))))


def thermal_density(resistance, celsius):
    return float(np.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * resistance))
