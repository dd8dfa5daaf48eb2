# ======================================================================================================
# waveform.py    ngspice wrdata tables and level crossings
# ======================================================================================================

import numpy as np


class WaveformError(Exception):
    pass


def read_rows(path):
    """Header and numbers of a table whose first line names its columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines")

    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows and header differ in width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    return header, data


def read_table(path, columns):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    header, data = read_rows(path)
    missing = [name for name in ["time", *columns] if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    return {name: data[:, header.index(name)] for name in ["time", *columns]}


def crossings(time, signal, direction):
    """Times where signal crosses zero, by linear interpolation; direction is +1 or -1."""
    before, after = signal[:-1], signal[1:]
    if direction > 0:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before >= 0) & (after < 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))
