# ======================================================================================================
# bench.py    model bench: block simulations, fit and rejection check
# ======================================================================================================

import json
import os
import sys
import time

import numpy as np

from model import extract, noise, regulator, spice
from model.monitor import Switch
from model.spice import SimulationError

FIT_BAND_HZ     = (1.0, 3e6)
CHECK_HZ        = (1e4, 1e6)
RESISTOR_MARGIN = 0.05          # rhigh density against 4kTR


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def simulate(deck, env, done, tables):
    directory = env["SIGNOFF_DIR"]
    path = spice.write_deck(deck, directory, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], os.getcwd())
    found = spice.run(path, directory, done)
    read = {name: spice.read_table(os.path.join(directory, name), columns) for name, columns in tables.items()}
    return found, read


# ------------------------------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------------------------------
def resistor_check(env):
    """A poly resistor must make its thermal noise, or the noise figures mean nothing."""
    found, tables = simulate("resistor_noise.sp", env, "resistor_done",
                             {"resistor_noise.txt": ["onoise_spectrum"]})
    ohm = spice.figure(found, "resistor_ohm")
    density = tables["resistor_noise.txt"]["onoise_spectrum"][-1]
    ratio = density / noise.thermal_density(ohm, float(env["SIGNOFF_TEMP"]))
    if abs(ratio - 1) > RESISTOR_MARGIN:
        raise SimulationError(f"rhigh makes {ratio:.3f} of its thermal noise in .noise")
    return ratio


def thresholds(env):
    _, tables = simulate("threshold.sp", env, "threshold_done",
                         {"threshold.txt": ["vsto", "swon", "vramp#branch"]})
    table = tables["threshold.txt"]
    return extract.monitor(table), extract.off_current(table)


def regulator_runs(env):
    found, tables = simulate("regulator.sp", env, "regulator_done", {
        "regulator_storage.txt":    ["vsto", "vout", "vrefr", "fb", "vrefs"],
        "regulator_fb_voltage.txt": ["fb", "fb_in", "vrefs", "vout"],
        "regulator_fb_current.txt": ["vin_fb#branch"],
        "regulator_reference.txt":  ["fb", "vrefs", "vout"],
    })
    paths = extract.regulator_paths(tables["regulator_storage.txt"], tables["regulator_fb_voltage.txt"],
                                    tables["regulator_fb_current.txt"], tables["regulator_reference.txt"])
    return found, paths


def noise_runs(env):
    found, tables = simulate("noise.sp", env, "noise_done",
                             {"noise_100u.txt": ["onoise_spectrum"], "noise_30u.txt": ["onoise_spectrum"]})
    return found, {load: extract.output_noise(tables[f"noise_{load}.txt"]) for load in ["100u", "30u"]}


# ------------------------------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------------------------------
def fit_regulator(paths):
    frequency = paths["frequency"]
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    start = regulator.starting_points(frequency[band], paths["loop_gain"][band], paths["pass_path"][band],
                                      paths["reference_path"][band])
    fitted, quality = {}, {}
    for name in ["loop_gain", "pass_path", "reference_path"]:
        fitted[name], quality[name] = regulator.fit(name, frequency[band], paths[name][band], start[name])
    return regulator.Regulator.from_dict(fitted), quality


def extracted_cells(netlist):
    """The netlist's own notes of which cells come from a layout."""
    with open(netlist) as handle:
        return [line.strip("* \n") for line in handle if line.startswith("*") and "extracted" in line]


def rejection_error_db(model_db, transistor_db):
    """A lone maximum is met by a negative figure, so the error is printed as a magnitude."""
    return abs(model_db - transistor_db)


def unity_gain_hz(model):
    """Crossing of the fitted loop gain, by bisection on log frequency."""
    low, high = np.log(1.0), np.log(1e9)
    gain = lambda log_hz: abs(regulator.loop_gain(2j * np.pi * np.exp(log_hz), model.loop)) - 1
    if gain(low) < 0 or gain(high) > 0:
        raise SimulationError("the fitted loop gain has no unity-gain crossing")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if gain(middle) > 0 else (low, middle)
    return float(np.exp(0.5 * (low + high)))


# ------------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------------
def main():
    started = time.monotonic()
    try:
        env = environment()
        directory = env["SIGNOFF_DIR"]
        spice.write_spiceinit(directory, env["PDK_ROOT"])

        resistor_ratio = resistor_check(env)
        monitor, off = thresholds(env)
        operating, paths = regulator_runs(env)
        quiet, output_noise = noise_runs(env)
        model, quality = fit_regulator(paths)
    except (SimulationError, regulator.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    frequency = paths["frequency"]
    transistor_db = regulator.rejection_db(paths["transistor"])
    model_db = model.rejection_db(frequency)
    at = {hz: (extract.at_frequency(frequency, transistor_db, hz), float(model.rejection_db(hz)))
          for hz in CHECK_HZ}
    reference_10k_db = extract.at_frequency(frequency, regulator.rejection_db(paths["reference_path"]), 1e4)

    switch = Switch((operating["vsto_v"] - operating["vsw_v"]) / (operating["core_ua"] * 1e-6))
    regulator_30u_ua = quiet["core_30u_ua"] - quiet["load_30u_ua"]
    regulator_100u_ua = operating["core_ua"] - operating["load_ua"]

    parameters = {
        "corner": env["SIGNOFF_CORNER"],
        "process": env["SIGNOFF_PROCESS"],
        "vdd_v": float(env["SIGNOFF_VDD"]),
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "netlist": extracted_cells(env["SIGNOFF_NETLIST"]),
        "monitor": {"rise_v": monitor.rise_v, "fall_v": monitor.fall_v,
                    "rise_delay_s": monitor.rise_delay_s, "fall_delay_s": monitor.fall_delay_s},
        "switch": {"ron_ohm": switch.ron_ohm},
        "currents": {"off_low_v": off[0][0], "off_low_a": off[0][1],
                     "off_high_v": off[1][0], "off_high_a": off[1][1],
                     "regulator_30u_a": regulator_30u_ua * 1e-6, "regulator_100u_a": regulator_100u_ua * 1e-6},
        "regulator": model.to_dict(),
        "fit_band_hz": list(FIT_BAND_HZ),
        "fit_quality": quality,
        "noise": {"band_hz": list(extract.NOISE_BAND_HZ), "load_100u": output_noise["100u"],
                  "load_30u": output_noise["30u"], "resistor_ratio": resistor_ratio},
        "rejection": {"transistor_10k_db": at[1e4][0], "model_10k_db": at[1e4][1],
                      "transistor_1m_db": at[1e6][0], "model_1m_db": at[1e6][1]},
    }
    with open(os.path.join(directory, "model_parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=2)
    with open(os.path.join(directory, "rejection_curve.txt"), "w") as handle:
        handle.write(f"{'frequency_hz':>16} {'transistor_db':>14} {'model_db':>10}\n")
        band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
        for row in zip(frequency[band], transistor_db[band], model_db[band]):
            handle.write(f"{row[0]:16.6e} {row[1]:14.4f} {row[2]:10.4f}\n")

    figures = [
        ("psrr_10k_error_db",       rejection_error_db(*at[1e4][::-1])),
        ("psrr_1m_error_db",        rejection_error_db(*at[1e6][::-1])),
        ("model_psrr_10k_db",       at[1e4][1]),
        ("transistor_psrr_10k_db",  at[1e4][0]),
        ("model_psrr_1m_db",        at[1e6][1]),
        ("transistor_psrr_1m_db",   at[1e6][0]),
        ("vrefr_10k_db",            reference_10k_db),
        ("loop_dc_gain_db",         20 * np.log10(model.loop["dc_gain"])),
        ("loop_ugf_khz",            unity_gain_hz(model) / 1e3),
        ("loop_pole1_hz",           model.loop["pole1_hz"]),
        ("loop_zero_khz",           model.loop["zero_hz"] / 1e3),
        ("pass_path_dc_db",         20 * np.log10(model.passing["dc_gain"])),
        ("loop_fit_error_db",       quality["loop_gain"]["gain_error_db"]),
        ("pass_fit_error_db",       quality["pass_path"]["gain_error_db"]),
        ("reference_fit_error_db",  quality["reference_path"]["gain_error_db"]),
        ("rise_v",                  monitor.rise_v),
        ("hysteresis_mv",           monitor.hysteresis_v * 1e3),
        ("rise_delay_us",           monitor.rise_delay_s * 1e6),
        ("fall_delay_us",           monitor.fall_delay_s * 1e6),
        ("off_ua",                  off[1][1] * 1e6),
        ("regulator_30u_ua",        regulator_30u_ua),
        ("switch_ron_ohm",          switch.ron_ohm),
        ("noise_100u_uv",           output_noise["100u"]["rms_v"] * 1e6),
        ("noise_30u_uv",            output_noise["30u"]["rms_v"] * 1e6),
        ("noise_10k_100u_nv",       output_noise["100u"]["density_10k_v"] * 1e9),
        ("resistor_noise_ratio",    resistor_ratio),
        ("bench_s",                 time.monotonic() - started),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
