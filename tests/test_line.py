import numpy as np
import pytest

from kerf.line_post import LineError, supply_level, tap_direction, walk
from kerf.waveform import WaveformError

VDD = 1.8
LSB = 47e-12


def walk_table(rising=True, dead=None):
    time = np.arange(0, 4e-9, 1e-12)
    edge = 0.5e-9
    table = {"time": time}
    for tap in range(1, 33):
        passed = np.where(time >= edge + 0.1e-9 + tap * LSB, VDD, 0.0)
        if tap == dead:
            passed = np.zeros(time.size)
        follows = (tap % 2 == 1) == rising
        table[f"v(d{tap})"] = passed if follows else VDD - passed
    end = np.where(time >= edge + 0.1e-9 + 34 * LSB, VDD, 0.0)
    table["v(xline.dend)"] = end if rising else VDD - end
    return table, edge


def test_directions():
    assert tap_direction(1, True) == "rise"
    assert tap_direction(2, True) == "fall"
    assert tap_direction(1, False) == "fall"
    assert tap_direction(2, False) == "rise"


@pytest.mark.parametrize("rising", [True, False])
def test_walk_spacing_and_line_delay(rising):
    table, edge = walk_table(rising)
    taps, line = walk(table, VDD / 2, edge, 3.9e-9, rising)
    assert (taps[-1] - taps[0]) / 31 == pytest.approx(LSB, rel=0.01)
    assert line == pytest.approx(0.1e-9 + 34 * LSB, abs=2e-12)


def test_walk_with_the_wrong_edge_fails():
    table, edge = walk_table(True)
    with pytest.raises(WaveformError):
        walk(table, VDD / 2, edge, 3.9e-9, False)


def test_dead_tap_fails():
    table, edge = walk_table(True, dead=17)
    with pytest.raises(WaveformError):
        walk(table, VDD / 2, edge, 3.9e-9, True)


def test_empty_window_fails():
    table, _ = walk_table(True)
    with pytest.raises(LineError):
        walk(table, VDD / 2, 5e-9, 6e-9, True)


def test_supply_level():
    time = np.arange(0, 1e-9, 1e-12)
    assert supply_level({"time": time, "v(vdd)": np.full(time.size, 1.71)}) == pytest.approx(0.855)
    with pytest.raises(LineError):
        supply_level({"time": time, "v(vdd)": np.zeros(time.size)})
