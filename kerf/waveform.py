"""Reading ngspice wrdata tables and timing their edges."""

import os
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name to array, with the scale under "time".
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    if not lines or not lines[0].strip():
        raise WaveformError(f"{path}: empty table")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    data = np.array(rows)
    table = {name.lower(): data[:, i] for i, name in enumerate(names)}
    table["time"] = data[:, 0]
    if not np.all(np.diff(table["time"]) >= 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table


def crossings(time, signal, level, edge="either", after=None):
    """Times at which signal crosses level, linearly interpolated.

    edge is "rise", "fall" or "either". Crossings before `after` are dropped.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise WaveformError("time and signal must be equal arrays of two points or more")
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"unknown edge {edge!r}")
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in change:
        rising = above[i + 1]
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        t0, t1 = time[i], time[i + 1]
        v0, v1 = signal[i], signal[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or t >= after:
            result.append(t)
    return np.array(result)


def first_crossing(time, signal, level, edge, after=None, name="signal"):
    """The first crossing after `after`; a waveform that never crosses fails."""
    found = crossings(time, signal, level, edge, after)
    if found.size == 0:
        raise WaveformError(f"{name} never crosses {level} ({edge}) after {after}")
    return found[0]


def run_folder(argv):
    """The run folder: the first argument, else signoff's SIGNOFF_DIR, else here."""
    return Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
