# ======================================================================================================
# test_model.py    behavioural model of cunagate
# ======================================================================================================

import json
import os
import shutil

import numpy as np
import pytest

from model import cell, extract, noise, regulator, spice, storage
from model.bench import rejection_error_db
from model.monitor import Monitor, Switch
from model.records import macro_from
from model.spice import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------------------------------
# Solar cell
# ------------------------------------------------------------------------------------------------------
def test_open_circuit_voltage():
    assert cell.open_circuit_voltage(10) == pytest.approx(2.45, abs=2e-3)
    assert cell.open_circuit_voltage(5) == pytest.approx(2.27, abs=2e-3)
    assert cell.current(cell.open_circuit_voltage(5), 5) == pytest.approx(0, abs=1e-12)


def test_charge_time_of_bench_storage():
    assert cell.charge_time(2.2e-9, 0.0, 2.10, 5) == pytest.approx(14.4e-6, rel=0.01)


def test_charge_time_beyond_open_circuit_raises():
    with pytest.raises(ValueError):
        cell.charge_time(2.2e-9, 0.0, 2.30, 5)


# ------------------------------------------------------------------------------------------------------
# Regulator equation and fits
# ------------------------------------------------------------------------------------------------------
def single_pole(dc_gain=1000.0, pole_hz=100.0):
    return regulator.Regulator(
        {"dc_gain": dc_gain, "zero_hz": 1e15, "pole1_hz": pole_hz, "pole2_hz": 1e15, "pole3_hz": 1e15},
        {"dc_gain": 1.0, "zero_hz": 1.0, "pole1_hz": 1.0, "pole2_hz": 1e15},
        {"dc_gain": 0.0, "coupling_hz": 1e30, "zero_hz": 1e15, "pole_hz": 1e15, "pair_hz": 1e15, "pair_q": 0.5})


def test_single_pole_loop_rejection():
    # |1 + 1000 / (1 + j 100)| at 10 kHz
    assert single_pole().rejection_db(1e4) == pytest.approx(20.052, abs=0.01)
    assert single_pole(dc_gain=2000.0).rejection_db(1e4) == pytest.approx(26.03, abs=0.05)
    assert single_pole().rejection_db(1.0) == pytest.approx(60.0, abs=0.02)


def test_paths_add_with_their_signs():
    # With T = 1 the pass path gives 0.5 / 2 and the reference -0.25 * 2 * 1 / 2.
    assert regulator.closed_loop(1.0, 0.5, -0.25) == pytest.approx(0.0, abs=1e-12)
    assert regulator.closed_loop(1.0, 0.5, 0.25) == pytest.approx(0.5, abs=1e-12)
    assert regulator.closed_loop(1e6, 0.0, 0.01) == pytest.approx(0.02, rel=1e-5)


def test_reference_floor_of_either_sign():
    s = 2j * np.pi * np.array([1.0, 1e5])
    flat = {"coupling_hz": 1e6, "zero_hz": 1e15, "pole_hz": 1e15, "pair_hz": 1e15, "pair_q": 0.5}
    negative = regulator.reference_path(s, {"dc_gain": -1e-4, **flat})
    positive = regulator.reference_path(s, {"dc_gain": 1e-4, **flat})
    assert np.real(negative[0]) == pytest.approx(-1e-4, rel=1e-3)
    assert np.real(positive[0]) == pytest.approx(1e-4, rel=1e-3)
    assert abs(negative[1]) == pytest.approx(0.1, rel=1e-2)


@pytest.mark.parametrize("name, truth, start", [
    ("loop_gain",
     {"dc_gain": 3e5, "zero_hz": 2e5, "pole1_hz": 1.0, "pole2_hz": 6e5, "pole3_hz": 4e6},
     {"dc_gain": 1e5, "zero_hz": 1e5, "pole1_hz": 3.0, "pole2_hz": 3e5, "pole3_hz": 8e6}),
    ("pass_path",
     {"dc_gain": 80.0, "zero_hz": 1.5e3, "pole1_hz": 8.0, "pole2_hz": 1.5e7},
     {"dc_gain": 40.0, "zero_hz": 1e3, "pole1_hz": 10.0, "pole2_hz": 1e7}),
    ("reference_path",
     {"dc_gain": -2e-5, "coupling_hz": 4e6, "zero_hz": 4e5, "pole_hz": 1.5e6, "pair_hz": 4e6, "pair_q": 0.33},
     {"dc_gain": -1e-5, "coupling_hz": 2e6, "zero_hz": 3e5, "pole_hz": 1.5e6, "pair_hz": 4e6, "pair_q": 0.3}),
])
def test_fit_recovers_its_form(name, truth, start):
    form, _ = regulator.FORMS[name]
    frequency = np.logspace(0, np.log10(3e6), 140)
    fitted, quality = regulator.fit(name, frequency, form(2j * np.pi * frequency, truth), start)
    for key, value in truth.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3), key
    assert quality["gain_error_db"] < 1e-3


def test_fit_refuses_a_response_that_is_not_finite():
    frequency = np.logspace(0, 6, 40)
    response = np.ones(40, dtype=complex)
    response[7] = np.nan
    start = {"dc_gain": 1.0, "zero_hz": 1.0, "pole1_hz": 1.0, "pole2_hz": 1e7}
    with pytest.raises(regulator.FitError):
        regulator.fit("pass_path", frequency, response, start)


def test_tian_reduces_to_the_voltage_ratio_on_a_one_way_loop():
    loop = np.array([1000.0, 10 - 30j, 0.1 - 0.2j])
    fb_in = 1 / (1 + loop)
    fb = -loop * fb_in
    # a nearly ideal driver at FB takes all the probe current
    current = np.full(3, -1e-12 + 0j)
    assert regulator.tian(fb, fb_in, current) == pytest.approx(loop, rel=1e-6)


def test_held_pass_path_by_superposition():
    # amplifier A on (vrefs_in - fb_in), divider k to FB, reference r of storage, pass path h
    amplifier, divider = np.array([3e3 - 1e3j, 40 - 90j]), 0.5
    reference, passing = np.array([1e-3 + 2e-3j, 0.05j]), np.array([0.4 - 0.1j, 0.3 - 0.2j])
    closed = 1 + amplifier * divider
    storage = {"vsto": np.ones(2), "vrefs": reference}
    storage["vout"] = (passing + amplifier * reference) / closed
    storage["fb"] = divider * storage["vout"]
    fb_probe = {"vout": -amplifier / closed, "vrefs": np.zeros(2)}
    fb_probe["fb"] = divider * fb_probe["vout"]
    reference_probe = {"vout": amplifier / closed, "vrefs": np.zeros(2)}
    reference_probe["fb"] = divider * reference_probe["vout"]
    held = regulator.held_pass_path(storage, fb_probe, reference_probe)
    assert held == pytest.approx(passing, rel=1e-9)


@pytest.mark.parametrize("model_db, transistor_db", [(34.9, 34.5), (34.5, 34.9)])
def test_rejection_error_is_a_magnitude(model_db, transistor_db):
    assert rejection_error_db(model_db, transistor_db) == pytest.approx(0.4)


# ------------------------------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------------------------------
def test_white_noise_rms():
    frequency = np.logspace(2, 7, 101)
    density = np.full_like(frequency, 10e-9)
    assert noise.rms(frequency, density, 1e3, 1e6) == pytest.approx(10e-9 * np.sqrt(999e3), rel=1e-3)


def test_flicker_noise_rms():
    # density squared = k / f integrates to k ln(f2 / f1)
    frequency = np.logspace(1, 7, 121)
    density = np.sqrt(1e-12 / frequency)
    assert noise.rms(frequency, density, 10, 1e7) == pytest.approx(np.sqrt(1e-12 * np.log(1e6)), rel=1e-3)


def test_thermal_density_of_a_resistor():
    assert noise.thermal_density(148668, 25) == pytest.approx(49.48e-9, rel=1e-3)


@pytest.mark.parametrize("bad", [np.nan, -1e-9, 0.0])
def test_noise_refuses_a_bad_density(bad):
    frequency = np.logspace(1, 7, 13)
    density = np.full_like(frequency, 1e-8)
    density[4] = bad
    with pytest.raises(ValueError):
        noise.rms(frequency, density, 10, 1e7)


def test_noise_band_outside_the_analysis_raises():
    frequency = np.logspace(1, 6, 11)
    with pytest.raises(ValueError):
        noise.rms(frequency, np.full_like(frequency, 1e-8), 10, 1e7)


# ------------------------------------------------------------------------------------------------------
# Monitor
# ------------------------------------------------------------------------------------------------------
def test_monitor_thresholds_in_either_order():
    assert Monitor(2.10, 1.90, 0.3e-6, 0.4e-6).hysteresis_v == pytest.approx(0.20)
    with pytest.raises(ValueError):
        Monitor(1.90, 2.10, 0.3e-6, 0.4e-6)


def threshold_table(rise_v=2.115, fall_v=1.903, rise_delay=0.3e-6, fall_delay=0.45e-6, chatter=False):
    """Threshold deck stimulus with an ideal comparator of known thresholds and delays."""
    corners = [(0, 0), (30e-6, 1.85), (100e-6, 1.85), (110e-6, 2.0), (130e-6, 2.0), (280e-6, 2.3),
               (580e-6, 1.75), (600e-6, 1.75), (604e-6, 2.35), (620e-6, 2.35), (624e-6, 1.75), (640e-6, 1.75)]
    time = np.arange(0, 640e-6, 10e-9)
    vsto = np.interp(time, *zip(*corners))
    closed = np.zeros_like(time, dtype=bool)
    state, pending = False, None
    for index, (now, level) in enumerate(zip(time, vsto)):
        monitor_state = level >= rise_v if not state else level > fall_v
        if monitor_state != state and pending is None:
            pending = now + (rise_delay if monitor_state else fall_delay)
        if pending is not None and now >= pending:
            state, pending = not state, None
        closed[index] = state
    swon = np.where(closed, vsto, 0.0)
    if chatter:
        first = np.argmax(closed)
        swon[first + 50:first + 60] = 0.0
    return {"time": time, "vsto": vsto, "swon": swon, "vramp#branch": np.full_like(time, -9.7e-6)}


def test_thresholds_and_delays_from_the_threshold_deck():
    result = extract.monitor(threshold_table())
    assert result.rise_v == pytest.approx(2.115, abs=1e-3)
    assert result.fall_v == pytest.approx(1.903, abs=1e-3)
    assert result.rise_delay_s == pytest.approx(0.3e-6, abs=0.02e-6)
    assert result.fall_delay_s == pytest.approx(0.45e-6, abs=0.02e-6)


def test_small_lead_on_a_fast_edge_is_a_negative_delay():
    table = threshold_table()
    fast = (table["time"] >= 600e-6) & (table["time"] <= 604e-6) & (table["vsto"] >= 2.113)
    table["swon"] = np.where(fast, table["vsto"], table["swon"])
    result = extract.monitor(table)
    assert -0.03e-6 < result.rise_delay_s < 0


def test_lead_beyond_the_compensation_is_refused():
    Monitor(2.10, 1.90, -0.05e-6, 0.4e-6)
    with pytest.raises(ValueError):
        Monitor(2.10, 1.90, -0.5e-6, 0.4e-6)


def test_chattering_switch_raises():
    with pytest.raises(SimulationError):
        extract.monitor(threshold_table(chatter=True))


def test_off_current_on_both_steps():
    (low_v, low_a), (high_v, high_a) = extract.off_current(threshold_table())
    assert (low_v, high_v) == (pytest.approx(1.85), pytest.approx(2.0))
    assert low_a == pytest.approx(9.7e-6) and high_a == pytest.approx(9.7e-6)


# ------------------------------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------------------------------
def macro(on_load_a=30e-6, off_a=9.7e-6):
    return storage.Macro(Monitor(2.10, 1.90, 0.0, 0.0), Switch(125.0), 1e-6, off_a, 2.0, off_a,
                         8e-6, 1.3e-6, 5.7e-6, steady_load_a=on_load_a, pulse_average_a=5e-6)


def test_first_closing_matches_the_charge_time():
    result = storage.record(macro(), 5, 1e-6, duration_s=1.0)
    expected = cell.charge_time(1e-6, 0.0, 2.10, 5, load_a=9.7e-6)
    assert result.connections[0].close_s == pytest.approx(expected, rel=2e-3)


def test_outcomes():
    assert storage.record(macro(), 0.5, 1e-6, duration_s=1.0).outcome == "never wakes"
    assert storage.record(macro(), 5, 1e-6, duration_s=1.0).outcome == "stays on"
    heavy = storage.record(macro(on_load_a=150e-6), 3.0, 1e-6, duration_s=1.0)
    assert heavy.outcome == "cycles"
    assert len(heavy.complete) == 10
    assert 0 < heavy.duty < 1
    assert heavy.energy_per_cycle_j > 0


def test_energy_of_one_connection(monkeypatch):
    # With no cell current, every coulomb that leaves storage goes to the macro, so the energy of
    # the connection is C (V1^2 - V2^2) / 2 plus the output's charge taken at 2.10 V.
    monkeypatch.setattr(storage.cell, "current", lambda voltage, lux: 0.0)
    result = storage.record(macro(), 0.0, 1e-6, start_v=2.10, closed=True, cycles=1, duration_s=1.0)
    connection = result.connections[0]
    assert connection.open_s is not None
    charge = storage.OUTPUT_F * storage.OUTPUT_V
    after_closing = 2.10 - charge / 1e-6
    expected = 1e-6 * (after_closing ** 2 - 1.90 ** 2) / 2 + charge * 2.10
    assert connection.energy_j == pytest.approx(expected, rel=1e-4)


def test_cycling_band_in_either_order():
    wake, hold, band = storage.cycling_band(macro(), 1e-6, duration_s=0.2)
    assert hold < wake and band is None
    wake, hold, band = storage.cycling_band(macro(on_load_a=150e-6), 1e-6, duration_s=0.2)
    assert band == (wake, hold) and hold > wake
    # hand estimate: 70 uA/klux against the diode at 1.90 V and the load
    assert hold == pytest.approx((cell.SATURATION_A * np.expm1(1.90 / 0.26)
                                  + 9.7e-6 + 8e-6 + 1.3e-6 + 155e-6) / 70e-6, rel=0.01)


def test_bisect_needs_ends_that_differ():
    assert storage.bisect(lambda lux: lux > 3, 0.5, 10) == pytest.approx(3, abs=1e-5)
    assert storage.bisect(lambda lux: lux < 3, 0.5, 10) is None


def test_records_refuse_parameters_with_a_part_missing():
    with open(os.path.join(CASES, "model_parameters_partial.json")) as handle:
        parameters = json.load(handle)
    with pytest.raises(ValueError):
        macro_from(parameters)


# ------------------------------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------------------------------
def test_missing_table_raises(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_table(str(tmp_path / "regulator_storage.txt"), ["vsto"])


def test_garbled_table_raises():
    with pytest.raises(SimulationError):
        spice.read_table(os.path.join(CASES, "model_regulator_garbled.txt"), ["vsto", "vout"])


def test_complex_columns_are_read_as_complex(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency v(b) v(b) v(a)\n 1e3 0.5 -0.25 1\n 1e4 0.25 -0.5 1\n 1e5 0.1 -0.1 1\n")
    table = spice.read_table(str(path), ["v(b)", "v(a)"])
    assert table["v(b)"][1] == 0.25 - 0.5j
    assert table["v(a)"][0] == 1.0


def test_figures_take_the_last_value():
    found = spice.figures("vrefm_v = 0.6036\nnoise\nvrefm_v = 0.6040\nbad = x\n")
    assert found == {"vrefm_v": 0.6040}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("control, message", [
    ('echo "Error: VREFM at 0.2 V"\nquit 1', "VREFM"),
    ('echo "vrefm_v = 0.6"', "before its end"),
])
def test_failed_run_raises(tmp_path, control, message):
    deck = tmp_path / "failing.sp"
    deck.write_text(f"failing deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n{control}\n.endc\n.end\n")
    with pytest.raises(SimulationError, match=message):
        spice.run(str(deck), str(tmp_path), "failing_done")
