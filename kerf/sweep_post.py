"""Codes and reversals of the dense sweep, read from the samplers' outputs."""

import os
import sys

import numpy as np

from .convert import read_code
from .encoder import TAPS, encode
from .linearity import code_reversals
from .waveform import WaveformError, crossings, first_crossing, print_figures, read_wrdata, run_folder

POINTS = 34
SCHEDULE = ("long", "point", "short", "point")  # the periods of each point, in order
PERIODS = POINTS * len(SCHEDULE)
READ_DELAY = 5e-9  # after the sampler clock edge, well before the next one
REGISTER_DELAY = 3e-9  # after the register's clock edge
SOURCE_EDGE = 50e-12  # rise time of the start and stop sources, 0 to vdd
MOST_STEP = 0.25  # LSB between neighbouring stop delays
LEAST_CODES = 8


def edges(table, name, half, count):
    if name not in table:
        raise WaveformError(f"table lacks {name}")
    found = crossings(table["time"], table[name], half, "rise")
    if found.size != count:
        raise WaveformError(f"found {found.size} rising edges of {name}, expected {count}")
    return found


def source_edges(table, name, half, count):
    """Rising 50% crossings of a source's linear ramp, from a time point on the ramp.

    The simulator does not always put a time point on a ramp's corners, and a crossing taken
    between a point before the ramp and one on it comes out up to 10 ps off. A point on the
    ramp and the ramp's known slope give the crossing exactly.
    """
    rough = edges(table, name, half, count)
    time, signal = table["time"], table[name]
    slope = 2 * half / SOURCE_EDGE
    found = []
    for t in rough:
        near = np.abs(time - t) < SOURCE_EDGE
        inside = near & (signal > 0.01 * half) & (signal < 1.99 * half)
        if not np.any(inside):
            raise WaveformError(f"no time point on the ramp of {name} at {t:.4g} s")
        nearest = np.flatnonzero(inside)[np.argmin(np.abs(signal[inside] - half))]
        found.append(time[nearest] + (half - signal[nearest]) / slope)
    return np.array(found)


def read_bits(table, t, half):
    """Sampler outputs at time t; a sampler reads 1 once its tap has switched."""
    bits = []
    for k in range(1, TAPS + 1):
        name = f"v(q{k})"
        if name not in table:
            raise WaveformError(f"table lacks {name}")
        bits.append(int(np.interp(t, table["time"], table[name]) > half))
    return bits


def walk_lsb(table, names, start, stop, half):
    """Mean tap spacing of the idle walk, from tap 1 to tap 32."""
    for name in names:
        if name not in table:
            raise WaveformError(f"table lacks {name}")
    first = first_crossing(table["time"], table[names[0]], half, "rise", start, "tap 1")
    last = first_crossing(table["time"], table[names[1]], half, "fall", start, "tap 32")
    if last > stop:
        raise WaveformError("tap 32 switches after the stop edge of the idle walk")
    return (last - first) / (TAPS - 1)


def sampler_readings(table, half):
    """Start and stop edges, the walk LSB and the (code, over) of every period, from the samplers."""
    start = source_edges(table, "v(start_src)", half, PERIODS + 1)
    stop = source_edges(table, "v(stop_src)", half, PERIODS + 1)
    sample = edges(table, "v(sclk16)", half, PERIODS + 1)
    lsb = walk_lsb(table, ("v(d1)", "v(d32)"), start[0], stop[0], half)
    readings = []
    for t in sample + READ_DELAY:
        if t > table["time"][-1]:
            raise WaveformError(f"the run ends before the read at {t:.4g} s")
        readings.append(encode(read_bits(table, t, half)))
    return start, stop, lsb, readings


def converter_readings(table, half):
    """The same from the whole converter's registered code, one stop edge later."""
    for name in ["v(over)"] + [f"v(code{bit})" for bit in range(5)]:
        if name not in table:
            raise WaveformError(f"table lacks {name}")
    start = source_edges(table, "v(ref_src)", half, PERIODS + 2)
    stop = source_edges(table, "v(fb_src)", half, PERIODS + 2)
    register = edges(table, "v(xdut.stop)", half, PERIODS + 2)
    lsb = walk_lsb(table, ("v(xdut.d1)", "v(xdut.d32)"), start[0], stop[0], half)
    readings = []
    for t in register[1:] + REGISTER_DELAY:
        if t > table["time"][-1]:
            raise WaveformError(f"the run ends before the read at {t:.4g} s")
        readings.append(read_code(table, t, 2 * half))
    return start, stop, lsb, readings


def measure(table, half, converter=False):
    """Walk LSB, the points as (delay, code after long, code after short), and history errors.

    A short conversion must read code 0 and a long one every tap passed; each that does not
    is a history error.
    """
    start, stop, lsb, readings = (converter_readings if converter else sampler_readings)(table, half)
    points, history_errors = [], 0
    for j in range(POINTS):
        delays, codes = [], []
        for slot, role in enumerate(SCHEDULE):
            n = 1 + len(SCHEDULE) * j + slot
            code, over = readings[n]
            if role == "point":
                delays.append(stop[n] - start[n])
                codes.append(code)
            elif role == "short":
                history_errors += int((code, over) != (0, 0))
            else:
                history_errors += int((code, over) != (TAPS - 1, 1))
        points.append((float(np.mean(delays)), codes[0], codes[1]))
    return lsb, points, history_errors


def summarize(lsb, points):
    delays = np.array([p[0] for p in points])
    gaps = np.diff(np.sort(delays)) / lsb
    if gaps.size == 0 or gaps.max() > MOST_STEP or gaps.min() <= 0:
        raise ValueError(f"stop delays are {gaps.min():.3f} to {gaps.max():.3f} LSB apart, "
                         f"not above 0 and at most {MOST_STEP}")
    codes = sorted({c for p in points for c in p[1:]})
    if len(codes) < LEAST_CODES or len({c % 2 for c in codes}) < 2:
        raise ValueError(f"the points read {len(codes)} codes, fewer than {LEAST_CODES} "
                         "or of one parity")
    all_delays = [p[0] for p in points for _ in (1, 2)]
    all_codes = [c for p in points for c in p[1:]]
    return {
        "walk_lsb_ps": lsb * 1e12,
        "step_lsb": float(gaps.max()),
        "lowest_code": codes[0],
        "highest_code": codes[-1],
        "codes_read": len(codes),
        "history_differences": sum(int(p[1] != p[2]) for p in points),
        "reversals": code_reversals(all_delays, all_codes),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    converter = "--converter" in argv
    argv = [a for a in argv if a != "--converter"]
    try:
        half = float(os.environ["SIGNOFF_VDD"]) / 2
        table = read_wrdata(run_folder(argv) / "sweep.txt")
        lsb, points, history_errors = measure(table, half, converter)
        figures = summarize(lsb, points)
    except (KeyError, WaveformError, ValueError) as failure:
        print(f"sweep: {failure}", file=sys.stderr)
        return 1
    for delay, after_long, after_short in points:
        print(f"point delay_ps={delay * 1e12:.2f} delay_lsb={delay / lsb:.3f} "
              f"after_long={after_long} after_short={after_short}")
    figures["history_errors"] = history_errors
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
