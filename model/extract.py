# ======================================================================================================
# extract.py    model parameters from the tables of the model decks
# ======================================================================================================

import numpy as np

from measure.waveform import crossings
from model import noise, regulator
from model.monitor import Monitor
from model.spice import SimulationError

# ------------------------------------------------------------------------------------------------------
# Windows of the threshold deck, in s
# ------------------------------------------------------------------------------------------------------
OFF_LOW_WINDOW   = (80e-6, 100e-6)
OFF_HIGH_WINDOW  = (120e-6, 130e-6)
SLOW_RISE_WINDOW = (130e-6, 280e-6)
SLOW_FALL_WINDOW = (280e-6, 580e-6)
FAST_RISE_WINDOW = (600e-6, 620e-6)
FAST_FALL_WINDOW = (620e-6, 640e-6)

NOISE_BAND_HZ = (10.0, 10e6)


def _one(times, window, what):
    inside = times[(times >= window[0]) & (times < window[1])]
    if inside.size != 1:
        raise SimulationError(f"threshold: {inside.size} {what} of SWON between "
                              f"{window[0] * 1e6:g} and {window[1] * 1e6:g} us, expected one")
    return float(inside[0])


def _mean(time, signal, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"threshold: too few points from {window[0] * 1e6:g} us")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ------------------------------------------------------------------------------------------------------
# Monitor and off current
# ------------------------------------------------------------------------------------------------------
def monitor(table):
    """Thresholds on the slow triangle, and the delay from the crossing of each threshold to SWON
    on the fast edges. SWON's logic level follows storage, so it is read against half of VSTO."""
    time, vsto = table["time"], table["vsto"]
    logic = table["swon"] - 0.5 * vsto
    rises, falls = crossings(time, logic, +1), crossings(time, logic, -1)

    rise_v = float(np.interp(_one(rises, SLOW_RISE_WINDOW, "rising edges"), time, vsto))
    fall_v = float(np.interp(_one(falls, SLOW_FALL_WINDOW, "falling edges"), time, vsto))

    fast_rise = _one(rises, FAST_RISE_WINDOW, "rising edges")
    fast_fall = _one(falls, FAST_FALL_WINDOW, "falling edges")
    up = _nearest(crossings(time, vsto - rise_v, +1), FAST_RISE_WINDOW, fast_rise)
    down = _nearest(crossings(time, vsto - fall_v, -1), FAST_FALL_WINDOW, fast_fall)
    return Monitor(rise_v, fall_v, fast_rise - up, fast_fall - down)


def _nearest(times, window, switched):
    """The crossing of a threshold on a fast edge that belongs to SWON's switching there. The
    monitor's compensated divider may lead storage by a few nanoseconds, so the crossing can also
    follow the switching, and the delay is then negative."""
    inside = times[(times >= window[0]) & (times <= window[1])]
    if not inside.size:
        raise SimulationError("threshold: storage never crossed the threshold on a fast edge")
    return float(inside[np.argmin(np.abs(inside - switched))])


def off_current(table):
    """Storage current and voltage on the two flat steps, with the switch open."""
    time, vsto = table["time"], table["vsto"]
    logic = table["swon"] - 0.5 * vsto
    readings = []
    for window in [OFF_LOW_WINDOW, OFF_HIGH_WINDOW]:
        inside = (time >= window[0]) & (time <= window[1])
        if np.any(logic[inside] > 0):
            raise SimulationError(f"threshold: SWON high at {window[0] * 1e6:g} us, where it must be low")
        readings.append((_mean(time, vsto, window), -_mean(time, table["vramp#branch"], window)))
    return readings


# ------------------------------------------------------------------------------------------------------
# Regulator paths
# ------------------------------------------------------------------------------------------------------
def regulator_paths(storage, fb_voltage, fb_current, reference):
    """Transistor response and the three paths of the model, on one frequency grid."""
    frequency = storage["frequency"]
    for table in [fb_voltage, fb_current, reference]:
        if table["frequency"].shape != frequency.shape or not np.allclose(table["frequency"], frequency):
            raise SimulationError("regulator: the AC runs differ in frequency")
    vsto = storage["vsto"]
    return {
        "frequency": frequency,
        "transistor": storage["vout"] / vsto,
        "loop_gain": regulator.tian(fb_voltage["fb"], fb_voltage["fb_in"], fb_current["vin_fb#branch"]),
        "pass_path": regulator.held_pass_path(storage, fb_voltage, reference),
        "reference_path": storage["vrefr"] / vsto,
    }


def at_frequency(frequency, values, hz):
    """Value at hz by interpolation against the logarithm of frequency."""
    if not frequency[0] <= hz <= frequency[-1]:
        raise SimulationError(f"{hz:g} Hz lies outside the analysis")
    return float(np.interp(np.log(hz), np.log(frequency), values))


# ------------------------------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------------------------------
def output_noise(table):
    frequency, density = table["frequency"], table["onoise_spectrum"]
    try:
        total = noise.rms(frequency, density, *NOISE_BAND_HZ)
    except ValueError as error:
        raise SimulationError(str(error)) from error
    return {"rms_v": total, "density_10k_v": at_frequency(frequency, density, 1e4)}
