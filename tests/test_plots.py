# ======================================================================================================
# test_plots.py    datasheet plots on small run folders
# ======================================================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

EXTRACTED = "* ldo_core, extracted by Magic\n.subckt ldo_core VSW VSS\n.ends ldo_core\n"
SCHEMATIC = "* monitor\n.subckt monitor VSTO VSS\n.ends monitor\n"


# ------------------------------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------------------------------
def run(base, bench, name, cells=EXTRACTED, deck="", files=None):
    folder = base / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(f"* run\n{deck}")
    for file, text in (files or {}).items():
        (folder / file).write_text(text)
    return folder


def curve(offset=0.0):
    frequency = np.logspace(3, 7, 9)
    return "".join(f" {f:.6e}  {60 - 10 * np.log10(f / 1e3) + offset:.6e} \n" for f in frequency)


def draw(capsys, tmp_path, **folders):
    out = tmp_path / "png"
    out.mkdir(exist_ok=True)
    argv = [word for name, folder in folders.items() for word in (f"--{name}", str(folder))]
    code = plots.main([*argv, "--out", str(out)])
    return code, capsys.readouterr().err, out


# ------------------------------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------------------------------
def rejection_runs(base):
    for offset, corner in enumerate(["tt", "slow_cold", "fast_hot"]):
        run(base, "rejection", f"{corner}_iload_0.0001", deck=".param iload=0.0001\n",
            files={"rejection.dat": curve(offset)})
    return base


def test_rejection_drawn(capsys, tmp_path):
    code, error, out = draw(capsys, tmp_path, rejection=rejection_runs(tmp_path / "runs"))
    assert code == 0, error
    assert (out / "rejection.png").stat().st_size > 10_000


def test_rejection_missing_curve(capsys, tmp_path):
    base = rejection_runs(tmp_path / "runs")
    (base / "spec" / "rejection" / "slow_cold_iload_0.0001" / "rejection.dat").unlink()
    code, error, out = draw(capsys, tmp_path, rejection=base)
    assert code == 1
    assert "slow_cold_iload_0.0001/rejection.dat" in error
    assert not (out / "rejection.png").exists()


def test_rejection_garbled_curve(capsys, tmp_path):
    base = rejection_runs(tmp_path / "runs")
    (base / "spec" / "rejection" / "tt_iload_0.0001" / "rejection.dat").write_text(" 1e3 55\n 1e4 abc\n 1e5 10\n")
    code, error, _ = draw(capsys, tmp_path, rejection=base)
    assert code == 1 and "abc" in error


# ------------------------------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------------------------------
def test_model_drawn(capsys, tmp_path):
    base = tmp_path / "runs"
    table = "frequency_hz transistor_db model_db\n" + "".join(
        f"{f:.4e} {40 - 8 * np.log10(f / 1e3):.3f} {41 - 8 * np.log10(f / 1e3):.3f}\n" for f in np.logspace(3, 7, 5))
    run(base, "model", "tt", files={"rejection_curve.txt": table})
    code, error, out = draw(capsys, tmp_path, model=base)
    assert code == 0, error
    assert (out / "rejection_model.png").exists()


def test_model_curve_missing(capsys, tmp_path):
    base = tmp_path / "runs"
    run(base, "model", "tt")
    code, error, out = draw(capsys, tmp_path, model=base)
    assert code == 1
    assert "tt/rejection_curve.txt" in error
    assert not (out / "rejection_model.png").exists()


def test_model_column_missing(capsys, tmp_path):
    base = tmp_path / "runs"
    folder = run(base, "model", "tt")
    (folder / "rejection_curve.txt").write_text("frequency_hz transistor_db\n1e3 40\n1e4 32\n1e5 24\n")
    code, error, _ = draw(capsys, tmp_path, model=base)
    assert code == 1 and "no column model_db" in error


# ------------------------------------------------------------------------------------------------------
# Regulation, threshold and proof
# ------------------------------------------------------------------------------------------------------
def regulation_runs(base, skip=None):
    for vdd in (1.85, 2.5):
        for load in (1e-05, 0.0001):
            name = f"tt_iload_{load}_vdd_{vdd}"
            log = "" if name == skip else f"vrefm_v = 0.6\nvout_v = {1.2 + vdd * 1e-3 - load:.6f}\n"
            run(base, "regulation", name, deck=f".param vdd={vdd}\n.param iload=30u\n.param iload={load}\n",
                files={"run.log": log})
    return base


def test_regulation_drawn(capsys, tmp_path):
    code, error, out = draw(capsys, tmp_path, regulation=regulation_runs(tmp_path / "runs"))
    assert code == 0, error
    assert (out / "regulation.png").exists()


def test_regulation_figure_missing(capsys, tmp_path):
    base = regulation_runs(tmp_path / "runs", skip="tt_iload_0.0001_vdd_2.5")
    code, error, _ = draw(capsys, tmp_path, regulation=base)
    assert code == 1
    assert "tt_iload_0.0001_vdd_2.5/run.log: vout_v printed 0 times" in error


def test_last_param_holds(tmp_path):
    folder = run(tmp_path, "regulation", "tt_x", deck=".param iload=30u\n.param iload=0.00015\n")
    assert plots.run_parameter(folder, "iload") == pytest.approx(150e-6)


def threshold_runs(base, values, extra=()):
    lines = ["row,where,value,unit,netlist"]
    for corner, samples in values.items():
        for number in range(1, 4):
            run(base, "threshold", f"{corner}_sample_{number}", cells=SCHEMATIC)
        lines += [f"rise_threshold,{corner} sample {n},{v},V,schematic" for n, v in enumerate(samples, 1)]
    (base / "spec" / "values.csv").write_text("\n".join([*lines, *extra]) + "\n")
    return base


def test_threshold_drawn(capsys, tmp_path):
    base = threshold_runs(tmp_path / "runs", {"tt": [2.08, 2.11, 2.13], "fast_hot": [2.03, 2.09, 2.10]})
    code, error, out = draw(capsys, tmp_path, threshold=base)
    assert code == 0, error
    assert (out / "threshold.png").exists()


def test_threshold_sample_lost(capsys, tmp_path):
    base = threshold_runs(tmp_path / "runs", {"tt": [2.08, 2.11], "fast_hot": [2.03, 2.09]})
    code, error, _ = draw(capsys, tmp_path, threshold=base)
    assert code == 1 and "2 runs with a value of 3 at tt" in error


def test_threshold_printed_twice(capsys, tmp_path):
    base = threshold_runs(tmp_path / "runs", {"tt": [2.121516, 2.11, 2.13]},
                          extra=["rise_threshold,tt sample 1,2.12152,V,schematic"])
    code, error, _ = draw(capsys, tmp_path, threshold=base)
    assert code == 0, error


def test_threshold_two_values(capsys, tmp_path):
    base = threshold_runs(tmp_path / "runs", {"tt": [2.12, 2.11, 2.13]},
                          extra=["rise_threshold,tt sample 2,2.05,V,schematic"])
    code, error, _ = draw(capsys, tmp_path, threshold=base)
    assert code == 1 and "tt sample 2 has two values" in error


def test_threshold_garbled_value(capsys, tmp_path):
    base = threshold_runs(tmp_path / "runs", {"tt": [2.08, "none", 2.13]})
    code, error, _ = draw(capsys, tmp_path, threshold=base)
    assert code == 1 and "'none' is not a number" in error


def test_proof_cut_short(capsys, tmp_path):
    time = np.arange(0, 100e-6, 1e-6)
    table = "time vsto swon vout pgood ready clk\n" + "".join(
        f"{t:.9e} 2.1 2.1 1.2 1.2 1.2 0\n" for t in time)
    base = tmp_path / "runs"
    run(base, "proof", "tt", deck="tran 10n 182u 0 20n\n", files={"proof.dat": table})
    code, error, out = draw(capsys, tmp_path, proof=base)
    assert code == 1 and "before the deck's 182 us" in error
    assert not (out / "proof.png").exists()
