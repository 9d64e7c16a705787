"""Transfer errors of the transfer benches."""

import os
import sys

from .convert import read_code
from .encoder import TAPS
from .linearity import floor_misfit, mean_spacing, transfer_errors
from .waveform import WaveformError, crossings, first_crossing, read_wrdata

CONVERSIONS = 16


def walk_lsb(table, start, stop, half):
    """Mean tap spacing of the idle walk between start and stop."""
    times = []
    for k in range(1, TAPS + 1):
        edge = "rise" if k % 2 else "fall"
        t = first_crossing(table["time"], table[f"v(xdut.d{k})"], half, edge, start, f"tap {k}")
        if t > stop:
            raise WaveformError(f"tap {k} switches after the stop edge of the idle walk")
        times.append(t)
    return mean_spacing(times)


def measure(table, half):
    ref = crossings(table["time"], table["v(ref)"], half, "rise")
    fb = crossings(table["time"], table["v(fb)"], half, "rise")
    stop = crossings(table["time"], table["v(xdut.stop)"], half, "rise")
    if ref.size != CONVERSIONS + 1 or fb.size != CONVERSIONS + 2 or stop.size != CONVERSIONS + 2:
        raise WaveformError(f"found {ref.size} start and {fb.size} stop edges")
    lsb = walk_lsb(table, ref[0], fb[0], half)
    delays, codes = [], []
    for n in range(1, CONVERSIONS + 1):
        delays.append(fb[n] - ref[n])
        codes.append(read_code(table, stop[n + 1] + 3e-9, 2 * half)[0])
    return lsb, delays, codes


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "transfer.txt"))
        lsb, delays, codes = measure(table, vdd / 2)
        offset, error, reversals = transfer_errors(delays, codes, lsb)
        misfit = floor_misfit(delays, codes, lsb)
    except (WaveformError, ValueError) as failure:
        print(f"transfer: {failure}", file=sys.stderr)
        return 1
    for delay, code in sorted(zip(delays, codes)):
        print(f"point delay_ps={delay * 1e12:.2f} code={code} ideal={delay / lsb + offset:.2f}")
    print(f"walk_lsb_ps = {lsb * 1e12:.3f}")
    print(f"code_offset_lsb = {offset:.3f}")
    print(f"floor_misfit_lsb = {misfit:.3f}")
    print(f"max_error_lsb = {error:.3f}")
    print(f"reversals = {reversals}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
