# ======================================================================================================
# regulator.py    LDO rejection from loop gain, pass path and reference
# ======================================================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

# 1/beta of the 7/14 divider
FEEDBACK_GAIN = 2.0


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------------------------------
# Parametric forms
# ------------------------------------------------------------------------------------------------------
# Every corner frequency is in Hz and every form takes s = j 2 pi f.

def real_pole(s, hz):
    return 1.0 / (1.0 + s / (2 * np.pi * hz))


def real_zero(s, hz):
    return 1.0 + s / (2 * np.pi * hz)


def pole_pair(s, hz, q):
    omega = 2 * np.pi * hz
    return 1.0 / (1.0 + s / (q * omega) + (s / omega) ** 2)


def loop_gain(s, p):
    """Loop gain broken at FB: DC gain, three poles and the feed-forward zero."""
    return (p["dc_gain"] * real_zero(s, p["zero_hz"])
            * real_pole(s, p["pole1_hz"]) * real_pole(s, p["pole2_hz"]) * real_pole(s, p["pole3_hz"]))


def pass_path(s, p):
    """Storage to VOUT with both amplifier inputs held: the amplifier's own supply coupling falls
    off above its dominant pole, and the pass device's path is left above the zero."""
    return (p["dc_gain"] * real_zero(s, p["zero_hz"])
            * real_pole(s, p["pole1_hz"]) * real_pole(s, p["pole2_hz"]))


def reference_path(s, p):
    """Storage to VREFR: a DC floor of either sign, plus coupling that rises with frequency and
    would reach unity at coupling_hz, then a zero, a real pole and a pole pair."""
    coupling = p["dc_gain"] + s / (2 * np.pi * p["coupling_hz"])
    return (coupling * real_zero(s, p["zero_hz"]) * real_pole(s, p["pole_hz"])
            * pole_pair(s, p["pair_hz"], p["pair_q"]))


FORMS = {
    "loop_gain":      (loop_gain,      ["dc_gain", "zero_hz", "pole1_hz", "pole2_hz", "pole3_hz"]),
    "pass_path":      (pass_path,      ["dc_gain", "zero_hz", "pole1_hz", "pole2_hz"]),
    "reference_path": (reference_path, ["dc_gain", "coupling_hz", "zero_hz", "pole_hz", "pair_hz", "pair_q"]),
}

# Parameters that may take either sign; every other one is positive.
SIGNED = {("reference_path", "dc_gain")}


def closed_loop(loop, passing, reference):
    """VOUT/VSTO of the regulator from its three paths."""
    return passing / (1 + loop) + reference * FEEDBACK_GAIN * loop / (1 + loop)


def rejection_db(response):
    return -20 * np.log10(np.abs(response))


# ------------------------------------------------------------------------------------------------------
# Model of one corner
# ------------------------------------------------------------------------------------------------------
@dataclass
class Regulator:
    loop: dict
    passing: dict
    reference: dict

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return closed_loop(loop_gain(s, self.loop), pass_path(s, self.passing),
                           reference_path(s, self.reference))

    def rejection_db(self, frequency):
        return rejection_db(self.response(frequency))

    def to_dict(self):
        return {"loop_gain": self.loop, "pass_path": self.passing, "reference_path": self.reference}

    @classmethod
    def from_dict(cls, data):
        parts = []
        for name in ["loop_gain", "pass_path", "reference_path"]:
            _, keys = FORMS[name]
            try:
                parts.append({key: float(data[name][key]) for key in keys})
            except (KeyError, TypeError, ValueError) as error:
                raise FitError(f"{name}: parameter missing or not a number ({error})") from error
        return cls(*parts)


# ------------------------------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------------------------------
def fit(name, frequency, response, start):
    """Least squares on the complex logarithm, so gain in dB and phase weigh alike at every
    frequency. Positive parameters are fitted as logarithms, signed ones against their start."""
    form, keys = FORMS[name]
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 2 * len(keys) or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError(f"{name}: too few points or a response that is not finite")
    s = 2j * np.pi * frequency
    signed = [(name, key) in SIGNED for key in keys]
    scale = [abs(start[key]) or 1.0 for key in keys]
    if any(start[key] <= 0 for key, free in zip(keys, signed) if not free):
        raise FitError(f"{name}: a positive parameter starts at or below zero")

    def parameters(x):
        return {key: (value * size if free else np.exp(value))
                for key, value, free, size in zip(keys, x, signed, scale)}

    def residual(x):
        error = np.log(form(s, parameters(x)) / response)
        return np.concatenate([error.real, error.imag])

    first = [start[key] / size if free else np.log(start[key]) for key, free, size in zip(keys, signed, scale)]
    result = least_squares(residual, first, method="lm", max_nfev=20000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"{name}: fit did not converge ({result.message})")
    fitted = {key: float(value) for key, value in parameters(result.x).items()}
    error = np.log(form(s, fitted) / response)
    quality = {"gain_error_db": float(np.max(np.abs(error.real)) * 20 / np.log(10)),
               "phase_error_deg": float(np.degrees(np.max(np.abs(error.imag))))}
    return fitted, quality


def starting_points(frequency, loop, passing, reference):
    """First guesses from the curves themselves, so that every corner starts near its answer."""
    frequency = np.asarray(frequency, dtype=float)
    low = int(np.argmin(frequency))
    mid = int(np.argmin(np.abs(frequency - 1e4)))
    loop_dc = np.abs(loop[low]) * np.hypot(1, 1)
    pole1 = np.abs(loop[mid]) * frequency[mid] / loop_dc
    pass_dc = np.abs(passing[low])
    pass_mid = np.abs(passing[mid])
    reference_dc = float(np.real(reference[low]))
    coupling = frequency[mid] / np.abs(reference[mid])
    return {
        "loop_gain": {"dc_gain": loop_dc, "zero_hz": 2e5, "pole1_hz": pole1, "pole2_hz": 5e5,
                      "pole3_hz": 5e6},
        "pass_path": {"dc_gain": pass_dc, "zero_hz": 10 * pass_dc / pass_mid, "pole1_hz": 10.0,
                      "pole2_hz": 1e7},
        "reference_path": {"dc_gain": reference_dc, "coupling_hz": coupling, "zero_hz": 3e5,
                           "pole_hz": 1.5e6, "pair_hz": 4e6, "pair_q": 0.3},
    }


# ------------------------------------------------------------------------------------------------------
# Paths from the probe runs
# ------------------------------------------------------------------------------------------------------
def tian(fb_voltage_run, fb_in_voltage_run, probe_current_run):
    """Loop gain from the voltage and current runs of a Tian probe, as the loop bench has it."""
    voltage = -np.asarray(fb_voltage_run) / np.asarray(fb_in_voltage_run)
    current = -(np.asarray(probe_current_run) + 1) / np.asarray(probe_current_run)
    return (voltage * current - 1) / (2 + voltage + current)


def held_pass_path(storage, fb_probe, reference_probe):
    """VOUT/VSTO with both amplifier inputs held at zero, by superposition of three runs.

    Each argument maps "fb", "vrefs" and "vout" (and "vsto" for the storage run) to the node
    voltages of one run: storage excited, the FB probe excited, and the reference probe excited.
    The probe voltages x and y that hold fb + x = 0 and vrefs + y = 0 are solved at each frequency.
    """
    count = len(storage["vout"])
    result = np.empty(count, dtype=complex)
    for index in range(count):
        matrix = np.array([[1 + fb_probe["fb"][index], reference_probe["fb"][index]],
                           [fb_probe["vrefs"][index], 1 + reference_probe["vrefs"][index]]])
        drive = -np.array([storage["fb"][index], storage["vrefs"][index]])
        x, y = np.linalg.solve(matrix, drive)
        result[index] = (storage["vout"][index] + fb_probe["vout"][index] * x
                         + reference_probe["vout"][index] * y)
    return result / np.asarray(storage["vsto"])
