import numpy as np
import pytest

from kerf.convert import check_conversions
from kerf.waveform import WaveformError

VDD = 1.8
STEP = 5e-12
SPACING = 50e-12


def step(time, at, rising=True):
    level = np.where(time >= at, VDD, 0.0)
    return level if rising else VDD - level


def pulse(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def make_table(codes, starts=(9e-9, 29.5e-9), edges=(10e-9, 30e-9, 50e-9)):
    time = np.arange(0, 60e-9, STEP)
    table = {"time": time}
    table["v(xdut.sclk)"] = sum(pulse(time, e, e + 9e-9) for e in edges)
    table["v(xdut.stop)"] = sum(pulse(time, e - 0.2e-9, e + 8.8e-9) for e in edges)
    for k in range(1, 33):
        passed = sum(pulse(time, s + k * SPACING, s + 11e-9) for s in starts)
        table[f"v(xdut.d{k})"] = passed if k % 2 else VDD - passed
    words = np.zeros(time.size, dtype=int)
    for n, code in enumerate(codes):
        words[time >= edges[n + 1] - 0.1e-9] = code
    for bit in range(5):
        table[f"v(code{bit})"] = VDD * ((words >> bit) & 1)
    table["v(over)"] = np.zeros(time.size)
    return table


def test_codes_that_match_one_sampling_delay():
    errors, delays, _ = check_conversions(make_table([21, 11]), VDD, 2)
    assert errors == 0
    assert delays.min() == pytest.approx(50e-12, abs=2e-12)
    assert delays.max() == pytest.approx(99e-12, abs=2e-12)


def test_a_wrong_code_counts_either_way():
    assert check_conversions(make_table([21, 13]), VDD, 2)[0] == 1
    assert check_conversions(make_table([19, 11]), VDD, 2)[0] == 1


def test_codes_needing_two_delays_are_an_error():
    # 21 needs a delay of 50 to 100 ps, 14 one of 200 to 250 ps
    assert check_conversions(make_table([21, 14]), VDD, 2)[0] == 1


def test_a_missing_edge_fails():
    with pytest.raises(WaveformError):
        check_conversions(make_table([21, 11]), VDD, 3)


def test_a_missing_signal_fails():
    table = make_table([21, 11])
    del table["v(over)"]
    with pytest.raises(WaveformError):
        check_conversions(table, VDD, 2)
