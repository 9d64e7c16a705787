from pathlib import Path

import numpy as np
import pytest

from kerf import model
from kerf.encoder import TAPS, encode
from kerf.linearity import dnl_from_thresholds, max_abs
from kerf.model_bench import kit_cells

CASES = Path(__file__).parent / "cases"
LSB = 50e-12
DRAWS = 500_000


def line(delays=None, offsets=None, jitter=0.0):
    if delays is None:
        delays = np.full(TAPS, LSB)
        delays[0] = 2 * LSB
    offsets = np.full(TAPS, -45e-12) if offsets is None else offsets
    return model.Parameters(np.asarray(delays, float), np.asarray(offsets, float),
                            np.full(TAPS, jitter))


# CODE DENSITY

def test_ideal_line_has_no_dnl_or_inl():
    density = model.code_density(line(), DRAWS)
    error = model.counting_error(density)
    assert error < 0.01
    assert density.lsb == pytest.approx(LSB, rel=0.005)
    assert max_abs(density.dnl) < 5 * error
    assert max_abs(density.inl) < 5 * error * np.sqrt(model.CODES)


def test_doubled_tap_gives_one_lsb_at_its_code():
    delays = np.full(TAPS, LSB)
    delays[12] = 2 * LSB        # tap 13 ends code 12
    density = model.code_density(line(delays), DRAWS)
    assert density.dnl[11] == pytest.approx(2 * 30 / 31 - 1, abs=0.03)
    assert density.dnl[11] == pytest.approx(1.0, abs=0.1)
    assert max_abs(density.dnl) == pytest.approx(density.dnl[11])
    assert density.lsb == pytest.approx(LSB * 31 / 30, rel=0.005)


def test_density_agrees_with_thresholds():
    rng = np.random.default_rng(5)
    parameters = line(LSB * (1 + 0.05 * rng.standard_normal(TAPS)),
                      -45e-12 + 4e-12 * rng.standard_normal(TAPS))
    density = model.code_density(parameters, DRAWS)
    direct = dnl_from_thresholds(model.thresholds(parameters)[: model.CODES + 1])
    assert density.dnl == pytest.approx(direct, abs=5 * model.counting_error(density))


def test_odd_and_even_offsets_keep_their_sides():
    parameters = model.read_parameters(CASES / "model_odd_even.txt")
    assert parameters.offsets[0] == pytest.approx(-45e-12)
    assert parameters.offsets[1] == pytest.approx(-35e-12)
    density = model.code_density(parameters, DRAWS)
    assert density.lsb == pytest.approx(LSB, rel=0.005)
    assert density.dnl[0] == pytest.approx(0.2, abs=0.02)
    assert density.dnl[1] == pytest.approx(-0.2, abs=0.02)
    assert np.all(density.dnl[0::2] > 0.15) and np.all(density.dnl[1::2] < -0.15)


@pytest.mark.parametrize("corner, lsb, dnl, inl", [("tt", 46.551, 0.1547, 0.1347),
                                                   ("ss_cold", 59.672, 0.8619, 0.8786)])
def test_bench_parameters_give_the_bench_figures(corner, lsb, dnl, inl):
    density = model.code_density(model.read_parameters(CASES / f"model_{corner}.txt"), DRAWS)
    assert density.lsb * 1e12 == pytest.approx(lsb, rel=0.003)
    assert max_abs(density.dnl) == pytest.approx(dnl, abs=0.02)
    assert max_abs(density.inl) == pytest.approx(inl, abs=0.03)


# JITTER

def test_stage_jitter_adds_up_along_the_line():
    sigma = 100e-15
    noise = model.crossing_noise(np.full(TAPS, sigma), 40_000, np.random.default_rng(2))
    assert np.std(noise[:, -1]) == pytest.approx(sigma * np.sqrt(TAPS), rel=0.05)
    assert np.std(noise[:, -1] - noise[:, -2]) == pytest.approx(sigma, rel=0.05)


def test_small_jitter_leaves_the_density_alone():
    plain = model.code_density(line(), DRAWS)
    noisy = model.code_density(line(jitter=1e-12), DRAWS)
    assert noisy.lsb == pytest.approx(plain.lsb, rel=0.005)
    assert max_abs(noisy.dnl) < 5 * model.counting_error(noisy)


# ENCODER

def test_vector_encoder_follows_the_reference():
    rng = np.random.default_rng(3)
    ramps = (np.arange(TAPS)[None, :] < rng.integers(0, TAPS + 1, (300, 1))).astype(int)
    flips = rng.random((300, TAPS)) < 0.08
    bits = np.vstack([ramps, ramps ^ flips, 1 - ramps, rng.integers(0, 2, (300, TAPS))])
    code, over = model.encode_many(bits)
    assert list(zip(code, over)) == [encode(list(row)) for row in bits]


# PARAMETER FILE

def test_parameters_survive_a_round_trip(tmp_path):
    parameters = line(jitter=30e-15)
    model.write_parameters(tmp_path / "model.txt", parameters)
    again = model.read_parameters(tmp_path / "model.txt")
    assert again.delays == pytest.approx(parameters.delays, rel=1e-6)
    assert again.offsets == pytest.approx(parameters.offsets, rel=1e-6)
    assert again.jitter == pytest.approx(parameters.jitter, rel=1e-3)


@pytest.mark.parametrize("name", ["model_truncated.txt", "model_garbled.txt", "model_absent.txt"])
def test_bad_parameter_files_fail(name):
    with pytest.raises((OSError, ValueError)):
        model.read_parameters(CASES / name)


def test_negative_delay_fails():
    with pytest.raises(ValueError):
        model.code_density(line(np.full(TAPS, -LSB)), DRAWS)


# BENCH

def test_kit_cells_are_taken_once():
    library = (".subckt cell_a A Y\nX0 Y A 0 0 n w=1\n.ends\n"
               ".subckt cell_b A Y\nX0 Y A 0 0 n w=2\n.ends\n")
    text = kit_cells(library, ["cell_a", "cell_b"], ".subckt cell_a A Y\n.ends\n")
    assert "cell_b" in text and "cell_a" not in text and "w=2" in text
    with pytest.raises(RuntimeError):
        kit_cells(library, ["cell_c"], "")
