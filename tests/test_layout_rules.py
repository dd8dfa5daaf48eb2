# ======================================================================================================
# test_layout_rules.py    LU.b and wide-line spacing on small layouts
# ======================================================================================================

import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

ACTIV, PSD, NWELL, CONT, METAL1 = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0)


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def check(tmp_path, boxes, capsys):
    status = layout_rules.main([write(tmp_path / "case.gds", boxes)])
    return status, capsys.readouterr().out


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58), (METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)]


# ------------------------------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("reach, fails", [(19.99, False), (20.01, True)])
def test_latchup_along_an_axis(tmp_path, capsys, reach, fails):
    boxes = tie(0, 0) + [(ACTIV, 1 + reach - 2, 0, 1 + reach, 1)]
    status, out = check(tmp_path, boxes, capsys)
    assert (status == 1) == fails
    assert ("LU.b" in out) == fails


@pytest.mark.parametrize("offset, fails", [(14.1, False), (14.2, True)])
def test_latchup_on_the_diagonal(tmp_path, capsys, offset, fails):
    # far corner at 19.94 or 20.08 um from the tie's corner
    corner = 1 + offset
    boxes = tie(0, 0) + [(ACTIV, corner - 0.5, corner - 0.5, corner, corner)]
    status, out = check(tmp_path, boxes, capsys)
    assert (status == 1) == fails


def test_latchup_ignores_wells_and_p_plus(tmp_path, capsys):
    boxes = tie(0, 0) + [
        (ACTIV, 40, 0, 42, 2), (NWELL, 39, -1, 43, 3),                        # n-well tie
        (ACTIV, 50, 0, 52, 2), (PSD, 49.9, -0.1, 52.1, 2.1),                  # P+ outside a well
    ]
    status, out = check(tmp_path, boxes, capsys)
    assert status == 0, out


def test_latchup_needs_a_contacted_tie(tmp_path, capsys):
    boxes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1), (ACTIV, 5, 0, 6, 1)]
    status, out = check(tmp_path, boxes, capsys)
    assert status == 1 and "LU.b" in out


def test_latchup_reports_each_far_area(tmp_path, capsys):
    boxes = tie(0, 0) + [(ACTIV, 30, 0, 31, 1), (ACTIV, 0, 30, 1, 31), (ACTIV, 5, 0, 6, 1)]
    status, out = check(tmp_path, boxes, capsys)
    assert status == 1 and out.count("LU.b") == 2


# ------------------------------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------------------------------

# rule, layer, width, run, space and the width of the narrow neighbour, typed from the kit's rules
RULES = [
    ("M1.e",   (8, 0),   0.30, 1.0,  0.22, 0.20),
    ("M1.f",   (8, 0),   10.0, 10.0, 0.60, 1.00),
    ("M2.e",   (10, 0),  0.39, 1.0,  0.24, 0.25),
    ("M2.f",   (10, 0),  10.0, 10.0, 0.60, 1.00),
    ("M3.e",   (30, 0),  0.39, 1.0,  0.24, 0.25),
    ("M3.f",   (30, 0),  10.0, 10.0, 0.60, 1.00),
    ("M4.e",   (50, 0),  0.39, 1.0,  0.24, 0.25),
    ("M4.f",   (50, 0),  10.0, 10.0, 0.60, 1.00),
    ("M5.e",   (67, 0),  0.39, 1.0,  0.24, 0.25),
    ("M5.f",   (67, 0),  10.0, 10.0, 0.60, 1.00),
    ("TM2.bR", (134, 0), 5.0,  50.0, 5.0,  2.00),
]

STEP = 0.01
CASES = {
    # case:            width step, run step, space step, fails
    "violation":       (STEP,  STEP,  -STEP, True),
    "space_at_limit":  (STEP,  STEP,  0.0,   False),
    "width_at_limit":  (0.0,   STEP,  -STEP, False),
    "run_at_limit":    (STEP,  0.0,   -STEP, False),
}


def pair(layer, width, run, space, narrow, wide_above):
    # a wide line 1 um longer than its neighbour at each end, so the run is the neighbour's length
    wide = (-1.0, width, run + 1.0)
    thin = (0.0, narrow, run)
    lower, upper = (thin, wide) if wide_above else (wide, thin)
    return [(layer, lower[0], 0.0, lower[2], lower[1]),
            (layer, upper[0], lower[1] + space, upper[2], lower[1] + space + upper[1])]


@pytest.mark.parametrize("rule, layer, width, run, space, narrow", RULES, ids=[rule[0] for rule in RULES])
@pytest.mark.parametrize("case", CASES)
def test_wide_spacing(tmp_path, capsys, rule, layer, width, run, space, narrow, case):
    width_step, run_step, space_step, fails = CASES[case]
    boxes = pair(layer, width + width_step, run + run_step, space + space_step, narrow, False)
    status, out = check(tmp_path, boxes, capsys)
    assert (status == 1) == fails, out
    assert (rule + ":" in out) == fails, out


@pytest.mark.parametrize("wide_above", [False, True])
def test_wide_spacing_in_both_orders(tmp_path, capsys, wide_above):
    boxes = pair((10, 0), 0.40, 1.01, 0.23, 0.25, wide_above)
    status, out = check(tmp_path, boxes, capsys)
    assert status == 1 and out.count("M2.e:") == 1, out


def test_wide_spacing_reads_width_and_run(tmp_path, capsys):
    boxes = pair((8, 0), 0.5, 3.0, 0.2, 0.2, False)
    status, out = check(tmp_path, boxes, capsys)
    assert "space 0.200 um" in out and "over 3.000 um" in out, out


def test_narrow_lines_are_left_to_the_kit(tmp_path, capsys):
    boxes = pair((8, 0), 0.2, 5.0, 0.19, 0.2, False)
    status, out = check(tmp_path, boxes, capsys)
    assert status == 0, out


# ------------------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0 and "not a readable layout" in result.stdout


def test_clean_layout_passes_from_the_command_line(tmp_path):
    path = write(tmp_path / "clean.gds", tie(0, 0) + [(ACTIV, 5, 0, 6, 1)] + pair((8, 0), 0.5, 3.0, 0.22, 0.2, False))
    result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "0 violations" in result.stdout
