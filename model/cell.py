# ======================================================================================================
# cell.py    single-diode solar cell of the benches
# ======================================================================================================

import numpy as np
from scipy.integrate import quad

# ------------------------------------------------------------------------------------------------------
# Fit at 10 klux, held at 25 C at every corner
# ------------------------------------------------------------------------------------------------------
PHOTOCURRENT_A_PER_KLUX = 70e-6
SATURATION_A            = 5.659041e-08
SLOPE_V                 = 0.26          # n Ns Vt


def photocurrent(lux):
    return PHOTOCURRENT_A_PER_KLUX * lux


def current(voltage, lux):
    """Current out of the cell into storage, in A, at illuminance lux in klux."""
    return photocurrent(lux) - SATURATION_A * np.expm1(np.asarray(voltage) / SLOPE_V)


def open_circuit_voltage(lux):
    return SLOPE_V * np.log1p(photocurrent(lux) / SATURATION_A)


def charge_time(capacitance, start_v, stop_v, lux, load_a=0.0):
    """Time for the cell to charge capacitance from start_v to stop_v against a steady load."""
    def rate(voltage):
        return current(voltage, lux) - load_a

    if rate(stop_v) <= 0:
        raise ValueError(f"the cell at {lux} klux cannot reach {stop_v} V against {load_a * 1e6} uA")
    time, _ = quad(lambda voltage: capacitance / rate(voltage), start_v, stop_v, limit=200)
    return time
