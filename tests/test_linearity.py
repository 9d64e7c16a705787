import numpy as np
import pytest

from kerf.linearity import (dnl_from_thresholds, floor_misfit, max_abs, mean_spacing,
                            monotonic_steps, transfer_errors)

LSB = 50e-12


def ideal_thresholds():
    return np.arange(32) * LSB


def test_ideal_line_has_no_dnl():
    assert max_abs(dnl_from_thresholds(ideal_thresholds())) == pytest.approx(0, abs=1e-12)


def test_doubled_tap_gives_one_lsb():
    widths = np.full(31, LSB)
    widths[12] = 2 * LSB
    thresholds = np.concatenate([[0.0], np.cumsum(widths)])
    dnl = dnl_from_thresholds(thresholds)
    assert dnl[12] == pytest.approx(2 * 31 / 32 - 1)
    assert dnl[12] == pytest.approx(1.0, abs=0.07)
    assert max_abs(dnl) == pytest.approx(dnl[12])
    assert dnl[0] == pytest.approx(31 / 32 - 1)


def test_max_abs_takes_the_negative_side():
    assert max_abs([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert max_abs([-0.2, 0.7, -0.5]) == pytest.approx(0.7)


def test_spacing_and_steps():
    assert mean_spacing(ideal_thresholds()) == pytest.approx(LSB)
    assert mean_spacing(2 * ideal_thresholds()) == pytest.approx(2 * LSB)
    times = ideal_thresholds().copy()
    assert monotonic_steps(times) == 31
    times[[5, 6]] = times[[6, 5]]
    assert monotonic_steps(times) == 30


@pytest.mark.parametrize("values", [[], [1.0], [[0.0, 1.0]], [0.0, float("nan")]])
def test_bad_crossings_fail(values):
    with pytest.raises(ValueError):
        mean_spacing(values)


def test_transfer_of_an_ideal_quantiser():
    delays = np.linspace(0.5, 30.5, 16) * LSB
    codes = np.floor(delays / LSB) + 3
    offset, error, reversals = transfer_errors(delays, codes, LSB)
    assert offset == pytest.approx(2.5, abs=0.05)
    assert error <= 0.5
    assert reversals == 0


def test_transfer_with_wrong_lsb_shows():
    delays = np.linspace(0.5, 30.5, 16) * LSB
    codes = np.floor(delays / LSB) + 3
    _, error, _ = transfer_errors(delays, codes, 2 * LSB)
    assert error > 5


def test_reversals_in_either_order():
    delays = np.array([1.5, 2.5, 3.5, 4.5]) * LSB
    codes = np.array([1, 3, 2, 4])
    assert transfer_errors(delays, codes, LSB)[2] == 1
    assert transfer_errors(delays[::-1], codes[::-1], LSB)[2] == 1


def test_largest_error_either_sign():
    delays = np.arange(8) * LSB
    codes = np.arange(8, dtype=float)
    codes[2] += 2
    up = transfer_errors(delays, codes, LSB)[1]
    codes[2] -= 4
    down = transfer_errors(delays, codes, LSB)[1]
    assert up == pytest.approx(2 - 2 / 8)
    assert down == pytest.approx(2 - 2 / 8)


def test_transfer_input_mismatch_fails():
    with pytest.raises(ValueError):
        transfer_errors([1e-12, 2e-12], [1], LSB)
    with pytest.raises(ValueError):
        transfer_errors([1e-12, 2e-12], [1, 2], 0)


def test_white_stage_jitter():
    from kerf.jitter_post import stage_jitter
    assert stage_jitter(4e-24, 1e-4, 5e-11) == pytest.approx(np.sqrt(4e-24 * 5e-11 / 2) / 1e-4)
    assert stage_jitter(16e-24, 1e-4, 5e-11) == pytest.approx(2 * stage_jitter(4e-24, 1e-4, 5e-11))


def test_line_jitter_grows_with_slow_noise():
    from kerf.jitter_post import line_jitter
    frequency = np.logspace(3, 11, 81)
    flat = np.full(frequency.size, 1e-24)
    own, common = line_jitter(frequency, flat, 1e-4, 5e-11)
    slow = flat.copy()
    slow[frequency < 1e6] *= 1e4
    assert line_jitter(frequency, slow, 1e-4, 5e-11)[0] == pytest.approx(own)
    assert line_jitter(frequency, slow, 1e-4, 5e-11)[1] > 10 * common
    with pytest.raises(ValueError):
        line_jitter(frequency[:20], flat[:20], 1e-4, 5e-11)


def test_floor_misfit_of_ideal_codes_is_zero():
    delays = LSB * np.array([0.3, 2.9, 7.5, 11.1, 20.6, 28.2])
    codes = np.floor(delays / LSB + 3.4)
    assert floor_misfit(delays, codes, LSB) == 0.0


def test_floor_misfit_measures_thresholds_moved_apart():
    delays = LSB * np.array([0.5, 4.8, 10.3, 20.5])
    codes = np.array([0, 5, 9, 20])  # threshold 5 early by 0.2, threshold 10 late by 0.3
    assert floor_misfit(delays, codes, LSB) == pytest.approx(0.5)
    assert floor_misfit(delays[::-1], codes[::-1], LSB) == pytest.approx(0.5)


def test_floor_misfit_catches_a_doubled_lsb():
    delays = LSB * np.arange(0.5, 30, 2.0)
    codes = np.floor(delays / LSB)
    assert floor_misfit(delays, codes, 2 * LSB) > 5


def test_floor_misfit_rejects_bad_input():
    with pytest.raises(ValueError):
        floor_misfit([1e-12, 2e-12], [1], LSB)
    with pytest.raises(ValueError):
        floor_misfit([1e-12, float("nan")], [1, 2], LSB)
