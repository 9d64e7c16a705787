"""Fine-range DNL from tap crossings and sampler thresholds."""

import os
import sys

import numpy as np

from .encoder import TAPS
from .linearity import dnl_from_thresholds, max_abs


def read_thresholds(path):
    """Idle-walk tap crossings and sampler thresholds, one line a tap after a header."""
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines or lines[0] != ["tap", "threshold"]:
        raise ValueError(f"{path}: missing header")
    rows = lines[1:]
    if len(rows) != TAPS or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: need {TAPS} rows of two numbers")
    data = np.array([[float(x) for x in row] for row in rows])
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not finite")
    return data[:, 0], data[:, 1]


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "dnl.txt")
    try:
        taps, thresholds = read_thresholds(path)
        dnl = dnl_from_thresholds(thresholds)
        walk_dnl = dnl_from_thresholds(taps)
    except (OSError, ValueError) as failure:
        print(f"dnl: {failure}", file=sys.stderr)
        return 1
    offsets = thresholds - taps
    lsb = (thresholds[-1] - thresholds[0]) / (TAPS - 1)
    print("dnl", " ".join(f"{x:+.3f}" for x in dnl))
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"walk_dnl_max_lsb = {max_abs(walk_dnl):.4f}")
    print(f"offset_odd_ps = {np.mean(offsets[0::2]) * 1e12:.3f}")
    print(f"offset_even_ps = {np.mean(offsets[1::2]) * 1e12:.3f}")
    print(f"offset_spread_ps = {np.std(offsets) * 1e12:.3f}")
    print(f"dnl_max_lsb = {max_abs(dnl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
