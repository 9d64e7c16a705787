"""Code errors of whole-converter runs, against the taps at the sampler clock edge."""

import numpy as np

from .encoder import TAPS, encode
from .waveform import WaveformError, crossings


def tap_bits(table, t, vdd):
    """Sampler bits at time t: a tap counts once its edge has passed.

    Odd taps rise and even taps fall as the start edge passes.
    """
    bits = []
    for k in range(1, TAPS + 1):
        level = np.interp(t, table["time"], table[f"v(xdut.d{k})"])
        bits.append(int((level > vdd / 2) == (k % 2 == 1)))
    return bits


def read_code(table, t, vdd):
    code = 0
    for bit in range(5):
        code |= int(np.interp(t, table["time"], table[f"v(code{bit})"]) > vdd / 2) << bit
    over = int(np.interp(t, table["time"], table["v(over)"]) > vdd / 2)
    return code, over


def check_conversions(table, vdd, conversions, settle=3e-9,
                      delays=np.arange(-100e-12, 400e-12, 1e-12)):
    """Compare each registered code with the taps as the samplers saw them.

    A sampler decides a little after its clock edge, so a conversion
    is taken at the clock crossing plus one sampling delay. The delay is the
    one, common to every conversion of the run, that leaves the fewest codes
    wrong. Returns (errors, delays that reach it, records).
    """
    for name in ["v(xdut.sclk)", "v(xdut.stop)", "v(over)"] + [f"v(code{b})" for b in range(5)]:
        if name not in table:
            raise WaveformError(f"table lacks {name}")
    sample = crossings(table["time"], table["v(xdut.sclk)"], vdd / 2, "rise")
    register = crossings(table["time"], table["v(xdut.stop)"], vdd / 2, "rise")
    if sample.size != conversions + 1 or register.size != conversions + 1:
        raise WaveformError(
            f"expected {conversions + 1} stop edges, found {sample.size} sampler "
            f"and {register.size} register edges")
    reset_errors = int(read_code(table, register[0] - 0.2e-9, vdd) != (0, 0))
    read = [read_code(table, min(register[n + 1] + settle, table["time"][-1]), vdd)
            for n in range(conversions)]
    wrong = np.zeros(delays.size, dtype=int)
    for i, delay in enumerate(delays):
        for n in range(conversions):
            wrong[i] += int(encode(tap_bits(table, sample[n] + delay, vdd)) != read[n])
    best = int(wrong.min())
    chosen = delays[wrong == best]
    middle = chosen[chosen.size // 2]
    records = []
    for n in range(conversions):
        expected = encode(tap_bits(table, sample[n] + middle, vdd))
        records.append({"conversion": n, "edge_ns": round(float(sample[n]) * 1e9, 3), "read": read[n],
                        "expected": expected, "good": expected == read[n]})
    return reset_errors + best, chosen, records
