# ----------------------------------------------------------------------------
# waveform.py    ngspice wrdata tables and edge times
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_columns(path):
    """Header and rows of a whitespace table, such as one written by wrdata.

    Column names may repeat; every value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not finite in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    return header, np.array(rows)


def read_table(path, columns):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested column names.
    """
    header, data = read_columns(path)
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in header {header}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in columns}


def rising_edges(time, value, level):
    """Times at which value crosses level upwards, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency over the whole periods between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveformError(f"{edges.size} rising edges, a frequency needs two")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_mean(time, value, start, stop):
    """Time average of a sampled signal between start and stop (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)
