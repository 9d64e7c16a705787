import numpy as np
import pytest

from kerf.gmid import gm_over_id, transit_frequency

THERMAL_VOLTAGE = 0.025852


def test_subthreshold_slope():
    n = 1.3
    vgs = np.linspace(0.0, 0.3, 301)
    ids = 1e-9 * np.exp(vgs / (n * THERMAL_VOLTAGE))
    expected = 1 / (n * THERMAL_VOLTAGE)
    assert np.allclose(gm_over_id(vgs, ids), expected, rtol=0.01)


def test_square_law():
    vth = 0.45
    vgs = np.linspace(0.6, 1.8, 1201)
    ids = 2e-4 * (vgs - vth) ** 2
    expected = 2 / (vgs - vth)
    assert np.allclose(gm_over_id(vgs, ids)[1:-1], expected[1:-1], rtol=0.01)


def test_sign_of_pfet_current_ignored():
    vgs = np.linspace(0.0, 0.3, 31)
    ids = -1e-9 * np.exp(vgs / 0.03)
    assert np.allclose(gm_over_id(vgs, ids), 1 / 0.03, rtol=0.01)


@pytest.mark.parametrize("vgs, ids", [
    ([0.1, 0.2], [1e-9, 2e-9]),
    ([0.1, 0.2, 0.3], [1e-9, 2e-9]),
    ([0.3, 0.2, 0.1], [1e-9, 2e-9, 3e-9]),
    ([0.1, 0.2, 0.3], [1e-9, 0.0, 3e-9]),
    ([0.1, 0.2, 0.3], [1e-9, float("nan"), 3e-9]),
])
def test_bad_sweeps_fail(vgs, ids):
    with pytest.raises(ValueError):
        gm_over_id(vgs, ids)


def test_transit_frequency():
    assert transit_frequency(2 * np.pi * 1e-3, 1e-15) == pytest.approx(1e12)
