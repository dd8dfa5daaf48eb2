# ======================================================================================================
# spice.py    ngspice runs of the model decks and their tables
# ======================================================================================================

import os
import re
import subprocess

import numpy as np

from measure.waveform import WaveformError, read_rows

DECKS = os.path.join(os.path.dirname(__file__), "decks")

# The same start-up as signoff's own runs, with the kit's compiled models.
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------------
def write_spiceinit(directory, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: no such model file")
        lines.append(f"osdi {path}")
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_deck(name, directory, header, netlist, root):
    """Copy a deck from model/decks with its include paths filled in."""
    with open(os.path.join(DECKS, name)) as handle:
        text = handle.read()
    for key, value in [("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", root)]:
        text = text.replace(key, value)
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(deck, directory, done):
    """Run one deck in batch mode. The run fails on a non-zero exit, on any line that starts with
    Error, or when the deck's last line, the figure named done, is missing."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    if status != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with {status}"
        raise SimulationError(f"{os.path.basename(deck)}: {reason} (see {log})")
    found = figures(text)
    if found.get(done) != 1.0:
        raise SimulationError(f"{os.path.basename(deck)}: the run stopped before its end (see {log})")
    return found


def figures(text):
    """Figures echoed as "name = number"; a later line under the same name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def figure(found, name):
    value = found.get(name)
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} missing or not finite")
    return value


# ------------------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------------------
def read_table(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under its name, real then imaginary, and comes back complex.
    The scale comes back under its own header name (time or frequency).
    """
    try:
        header, data = read_rows(path)
    except WaveformError as error:
        raise SimulationError(str(error)) from error
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: the scale runs backwards")

    table = {header[0]: data[:, 0]}
    for name in names:
        columns = [index for index, column in enumerate(header) if column == name.lower()]
        if len(columns) == 1:
            table[name] = data[:, columns[0]]
        elif len(columns) == 2:
            table[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise SimulationError(f"{path}: no column {name}")
    return table
