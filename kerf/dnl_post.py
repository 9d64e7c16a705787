"""Fine-range DNL from tap crossings and sampler time offsets."""

import os
import sys

import numpy as np

from .encoder import TAPS
from .linearity import dnl_from_thresholds, max_abs

COLUMNS = ["tap", "previous", "live", "threshold", "low", "high", "step", "clock"]


def read_table(path):
    """Columns of the dnl bench's table, one row a tap, as a dict of arrays."""
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: missing header")
    rows = lines[1:]
    if len(rows) != TAPS or any(len(row) != len(COLUMNS) for row in rows):
        raise ValueError(f"{path}: need {TAPS} rows of {len(COLUMNS)} numbers")
    data = np.array([[float(x) for x in row] for row in rows])
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not finite")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def check_brackets(threshold, low, high, step):
    """Fail when a threshold lies within one search step of either end of its bracket.

    Such a sampler never flipped, or always did, so the search returned the end and not a threshold.
    """
    if np.any(step <= 0) or np.any(high - low < 2 * step):
        raise ValueError("search bracket narrower than two steps")
    stuck = np.flatnonzero((threshold - low < step) | (high - threshold < step))
    if stuck.size:
        taps = ", ".join(str(tap + 1) for tap in stuck)
        raise ValueError(f"threshold at the end of its search bracket on tap {taps}")


def time_offsets(table):
    """Each sampler's threshold less its tap's crossing.

    The live crossing of the predecessor tap, plus the idle spacing to this tap, stands for the
    crossing that the tap would have in the converter.
    """
    return table["threshold"] - table["live"] - (table["tap"] - table["previous"])


def clock_skew(table):
    """Last sampler's clock less the first's, and the spread of all 32, from the spine copies."""
    clock = table["clock"]
    return float(clock[-1] - clock[0]), float(np.max(clock) - np.min(clock))


def within_sigma(offsets):
    """Spread of the offsets about the mean of their own polarity (odd or even taps)."""
    odd, even = offsets[0::2], offsets[1::2]
    residual = np.concatenate([odd - np.mean(odd), even - np.mean(even)])
    return float(np.sqrt(np.sum(residual**2) / (residual.size - 2)))


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "dnl.txt")
    try:
        table = read_table(path)
        check_brackets(table["threshold"], table["low"], table["high"], table["step"])
        offsets = time_offsets(table)
        thresholds = table["tap"] + offsets
        dnl = dnl_from_thresholds(thresholds)
        walk_dnl = dnl_from_thresholds(table["tap"])
        skew, spread = clock_skew(table)
    except (OSError, ValueError) as failure:
        print(f"dnl: {failure}", file=sys.stderr)
        return 1
    lsb = (thresholds[-1] - thresholds[0]) / (TAPS - 1)
    drift = table["live"] - table["previous"]
    print("dnl", " ".join(f"{x:+.3f}" for x in dnl))
    print("offsets_ps", " ".join(f"{x * 1e12:.2f}" for x in offsets))
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"walk_dnl_max_lsb = {max_abs(walk_dnl):.4f}")
    print(f"drift_max_ps = {max_abs(drift) * 1e12:.3f}")
    print(f"offset_odd_ps = {np.mean(offsets[0::2]) * 1e12:.3f}")
    print(f"offset_even_ps = {np.mean(offsets[1::2]) * 1e12:.3f}")
    print(f"offset_sigma_ps = {within_sigma(offsets) * 1e12:.3f}")
    print(f"offset_spread_ps = {np.std(offsets) * 1e12:.3f}")
    print(f"clock_skew_ps = {skew * 1e12:.3f}")
    print(f"clock_spread_ps = {spread * 1e12:.3f}")
    print(f"dnl_max_lsb = {max_abs(dnl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
