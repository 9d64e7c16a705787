import numpy as np
import pytest

from kerf.transfer_post import CONVERSIONS, measure
from kerf.waveform import WaveformError

VDD = 1.8
HALF = VDD / 2
STEP = 5e-12
LSB = 50e-12
PERIOD = 20e-9


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def make_table(codes, delays):
    """Start edges every period; period 0 walks with a late stop, then one conversion a period."""
    time = np.arange(0, (CONVERSIONS + 2) * PERIOD + 5e-9, STEP)
    starts = [10e-9 + n * PERIOD for n in range(CONVERSIONS + 1)]
    stops = [starts[0] + 9.5e-9] + [starts[n] + delays[n - 1] for n in range(1, CONVERSIONS + 1)]
    stops.append(starts[-1] + PERIOD + 2e-9)
    table = {"time": time}
    table["v(ref)"] = sum(pulse(time, s, s + 11e-9) for s in starts)
    table["v(fb)"] = sum(pulse(time, s, s + 9e-9) for s in stops)
    table["v(xdut.stop)"] = sum(pulse(time, s + 0.1e-9, s + 9e-9) for s in stops)
    for k in range(1, 33):
        passed = sum(pulse(time, s + 0.2e-9 + k * LSB, s + 11.2e-9) for s in starts)
        table[f"v(xdut.d{k})"] = passed if k % 2 else VDD - passed
    words = np.zeros(time.size, dtype=int)
    for n, code in enumerate(codes):
        words[time >= stops[n + 2] + 0.5e-9] = code
    for bit in range(5):
        table[f"v(code{bit})"] = VDD * ((words >> bit) & 1)
    table["v(over)"] = np.zeros(time.size)
    return table


def test_walk_lsb_delays_and_codes():
    delays = np.linspace(0.1e-9, 1.4e-9, CONVERSIONS)
    codes = [int(d / LSB) + 3 for d in delays]
    lsb, measured, read = measure(make_table(codes, delays), HALF)
    assert lsb == pytest.approx(LSB, rel=0.01)
    assert np.allclose(measured, delays, atol=2 * STEP)
    assert read == codes


def test_a_missing_stop_edge_fails():
    delays = np.linspace(0.1e-9, 1.4e-9, CONVERSIONS)
    table = make_table([1] * CONVERSIONS, delays)
    table["v(fb)"][table["time"] > 300e-9] = 0
    with pytest.raises(WaveformError):
        measure(table, HALF)


def test_a_dead_tap_fails():
    delays = np.linspace(0.1e-9, 1.4e-9, CONVERSIONS)
    table = make_table([1] * CONVERSIONS, delays)
    table["v(xdut.d20)"] = np.full(table["time"].size, VDD)
    with pytest.raises(WaveformError):
        measure(table, HALF)
