"""Tap spacing, DNL from code thresholds, and transfer errors."""

import numpy as np


def _vector(values, name, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name}: need a 1-D list of at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: not finite")
    return values


def mean_spacing(times):
    """Mean spacing of successive crossings, end to end."""
    times = _vector(times, "crossing times", 2)
    return (times[-1] - times[0]) / (times.size - 1)


def monotonic_steps(times):
    """How many successive crossings come strictly later than the one before."""
    times = _vector(times, "crossing times", 2)
    return int(np.count_nonzero(np.diff(times) > 0))


def dnl_from_thresholds(thresholds):
    """DNL of each code between successive thresholds, in end-point LSB.

    thresholds[k] is where the code steps from k to k+1.
    """
    thresholds = _vector(thresholds, "thresholds", 3)
    widths = np.diff(thresholds)
    lsb = (thresholds[-1] - thresholds[0]) / widths.size
    if lsb <= 0:
        raise ValueError("thresholds do not rise end to end")
    return widths / lsb - 1


def max_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(np.max(np.abs(values)))


def _transfer_points(delays, codes, lsb):
    delays = _vector(delays, "stop delays", 2)
    codes = _vector(codes, "codes", 2)
    if delays.shape != codes.shape:
        raise ValueError("one code for each stop delay")
    if not lsb > 0:
        raise ValueError("LSB must be positive")
    return delays, codes


def transfer_errors(delays, codes, lsb):
    """Fixed offset, largest error and reversals of codes against stop delays.

    The ideal code is delay / lsb plus the offset, which is the mean residual.
    """
    delays, codes = _transfer_points(delays, codes, lsb)
    residual = codes - delays / lsb
    offset = float(np.mean(residual))
    error = float(np.max(np.abs(residual - offset)))
    return offset, error, code_reversals(delays, codes)


def code_reversals(delays, codes):
    """Codes lower than the one before, over every point sorted by stop delay.

    Points at one delay are taken in rising code, so that two histories at the same delay
    count only where a neighbour shows the step going back.
    """
    delays = _vector(delays, "stop delays", 2)
    codes = _vector(codes, "codes", 2)
    if delays.shape != codes.shape:
        raise ValueError("one code for each stop delay")
    order = np.lexsort((codes, delays))
    return int(np.count_nonzero(np.diff(codes[order]) < 0))


def floor_misfit(delays, codes, lsb):
    """How far, in LSB, the codes are from floor(delay / lsb + c) for any one offset c.

    Code k puts c in [k - x, k + 1 - x) with x = delay / lsb. Zero means that one offset fits
    every code, so an error under the mean-residual definition is quantization alone.
    """
    delays, codes = _transfer_points(delays, codes, lsb)
    position = delays / lsb
    return float(max(np.max(codes - position) - np.min(codes + 1 - position), 0.0))
