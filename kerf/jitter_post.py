"""Delay-line jitter at the last tap, estimated from the stage's current noise."""

import os
import sys

import numpy as np

from .encoder import TAPS
from .waveform import WaveformError, read_wrdata

WHITE_BAND = (0.5e9, 5e9)     # above the flicker corner, below the stage's own pole
LOWEST = 1e3


def stage_jitter(density, current, window):
    """rms time error of one stage: white current noise integrated over its switching window.

    density is the one-sided current noise in A^2/Hz.
    """
    return np.sqrt(density * window / 2) / current


def band_power(frequency, density, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"spectrum has no band {low:g} to {high:g} Hz")
    return float(np.trapezoid(density[inside], frequency[inside]))


def line_jitter(frequency, density, current, stage):
    """rms time error at the last tap, as (own, common) parts.

    Each stage's white noise adds in power. Noise slower than the walk moves
    every stage together, so it adds in amplitude over the whole line.
    """
    inside = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("spectrum lacks the white band")
    white = float(np.mean(density[inside]))
    walk = TAPS * stage
    slow = band_power(frequency, density, LOWEST, 1 / (2 * np.pi * walk))
    own = np.sqrt(TAPS) * stage_jitter(white, current, stage)
    common = walk * np.sqrt(slow) / current
    return float(own), float(common)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.path.join(folder, "jitter.txt")) as summary:
            lines = summary.read().split("\n")
        if lines[0].split() != ["stage", "fall_current", "rise_current"]:
            raise ValueError("jitter.txt: missing header")
        stage, fall_current, rise_current = (float(x) for x in lines[1].split())
        if not (stage > 0 and fall_current > 0 and rise_current > 0):
            raise ValueError("jitter.txt: stage delay and currents must be positive")
        results = []
        for name, current in (("fall", fall_current), ("rise", rise_current)):
            table = read_wrdata(os.path.join(folder, f"jitter_{name}.txt"))
            density = table["onoise_spectrum"] ** 2
            results.append(line_jitter(table["time"], density, current, stage))
    except (OSError, ValueError, IndexError, KeyError, WaveformError) as failure:
        print(f"jitter: {failure}", file=sys.stderr)
        return 1
    own = max(part[0] for part in results)
    common = max(part[1] for part in results)
    jitter = float(np.hypot(own, common))
    print(f"stage_delay_ps = {stage * 1e12:.3f}")
    print(f"tap32_own_fs = {own * 1e15:.2f}")
    print(f"tap32_common_fs = {common * 1e15:.2f}")
    print(f"tap32_jitter_fs = {jitter * 1e15:.2f}")
    print(f"jitter_lsb_rms = {jitter / stage:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
