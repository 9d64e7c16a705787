from pathlib import Path

import numpy as np
import pytest

from kerf import dnl_post
from kerf.dnl_post import check_brackets, clock_skew, read_table, time_offsets, within_sigma
from kerf.linearity import dnl_from_thresholds, max_abs

CASES = Path(__file__).parent / "cases"
LSB = 50e-12
APERTURE = -45e-12
STEP = 1e-12


def table(offsets=None, drift=None):
    """Columns of an ideal line, as the dnl bench writes them."""
    taps = 80e-12 + np.arange(32) * LSB
    previous = taps - LSB
    offsets = np.full(32, APERTURE) if offsets is None else np.asarray(offsets)
    drift = np.zeros(32) if drift is None else np.asarray(drift)
    live = previous + drift
    return {
        "tap": taps,
        "previous": previous,
        "live": live,
        "threshold": live + LSB + offsets,
        "low": taps - 100e-12,
        "high": taps + 12e-12,
        "step": np.full(32, STEP),
        "clock": np.zeros(32),
    }


def write(path, columns, rows=None):
    lines = [" ".join(dnl_post.COLUMNS)]
    data = np.column_stack([columns[name] for name in dnl_post.COLUMNS])
    lines += [" ".join(f"{x:.6g}" for x in row) for row in (data if rows is None else rows)]
    path.write_text("\n".join(lines) + "\n")


def dnl_of(columns):
    return dnl_from_thresholds(columns["tap"] + time_offsets(columns))


def test_equal_offsets_give_no_dnl():
    columns = table()
    assert time_offsets(columns) == pytest.approx(np.full(32, APERTURE), abs=1e-15)
    assert max_abs(dnl_of(columns)) == pytest.approx(0, abs=1e-9)


def test_one_late_sampler_moves_two_codes():
    offsets = np.full(32, APERTURE)
    offsets[9] += LSB / 2
    dnl = dnl_of(table(offsets))
    assert dnl[8] == pytest.approx(0.5, abs=0.01)
    assert dnl[9] == pytest.approx(-0.5, abs=0.01)


def test_odd_even_step_alternates():
    offsets = np.where(np.arange(32) % 2 == 0, APERTURE - 5e-12, APERTURE + 5e-12)
    columns = table(offsets)
    dnl = dnl_of(columns)
    assert dnl[0] == pytest.approx(0.2, abs=0.01)
    assert dnl[1] == pytest.approx(-0.2, abs=0.01)
    assert within_sigma(time_offsets(columns)) == pytest.approx(0, abs=1e-15)


def test_upstream_drift_is_taken_out():
    drift = np.arange(32) * 1.4e-12
    columns = table(drift=drift)
    assert time_offsets(columns) == pytest.approx(np.full(32, APERTURE), abs=1e-15)
    assert np.all(columns["threshold"] - columns["tap"] - APERTURE == pytest.approx(drift, abs=1e-15))


def test_within_sigma_of_a_known_spread():
    offsets = np.full(32, APERTURE)
    offsets[0::2] += np.tile([2e-12, -2e-12], 8)
    offsets[1::2] += np.tile([3e-12, -3e-12], 8) + 4e-12
    sigma = within_sigma(offsets)
    assert sigma == pytest.approx(np.sqrt((16 * 4 + 16 * 9) / 30) * 1e-12, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_clock_skew_and_spread(order):
    columns = table()
    columns["clock"] = order * (np.arange(32) * 0.03e-12 - 0.4e-12)
    columns["clock"][12] = 0.9e-12
    skew, spread = clock_skew(columns)
    assert skew == pytest.approx(order * 0.93e-12, abs=1e-18)
    assert spread == pytest.approx(0.9e-12 + 0.4e-12 if order == 1 else 0.9e-12 + 0.53e-12, abs=1e-18)


def test_inside_the_bracket_passes():
    columns = table()
    check_brackets(columns["threshold"], columns["low"], columns["high"], columns["step"])


@pytest.mark.parametrize("end", ["low", "high"])
def test_threshold_at_a_bracket_end_fails(end):
    columns = table()
    sign = 1 if end == "low" else -1
    columns["threshold"][23] = columns[end][23] + sign * STEP / 2
    with pytest.raises(ValueError, match="tap 24"):
        check_brackets(columns["threshold"], columns["low"], columns["high"], columns["step"])


def test_narrow_bracket_fails():
    columns = table()
    columns["high"] = columns["low"] + STEP
    with pytest.raises(ValueError):
        check_brackets(columns["threshold"], columns["low"], columns["high"], columns["step"])


def test_read_table_round_trip(tmp_path):
    columns = table()
    write(tmp_path / "dnl.txt", columns)
    read = read_table(tmp_path / "dnl.txt")
    assert read["threshold"] == pytest.approx(columns["threshold"], rel=1e-5)


@pytest.mark.parametrize("damage", ["header", "short", "columns", "nan", "word"])
def test_garbled_table_fails(tmp_path, damage):
    columns = table()
    data = np.column_stack([columns[name] for name in dnl_post.COLUMNS])
    path = tmp_path / "dnl.txt"
    if damage == "header":
        path.write_text("tap threshold\n" + "\n".join(" ".join(f"{x:.6g}" for x in row) for row in data))
    elif damage == "short":
        write(path, columns, data[:31])
    elif damage == "columns":
        write(path, columns, data[:, :6])
    elif damage == "nan":
        data[4, 3] = np.nan
        write(path, columns, data)
    else:
        write(path, columns)
        path.write_text(path.read_text().replace("e-10", "e-10x", 1))
    with pytest.raises(ValueError):
        read_table(path)


def run_main(monkeypatch, tmp_path, capsys, text):
    (tmp_path / "dnl.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = dnl_post.main()
    return code, capsys.readouterr()


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_bench_table_known_answer(monkeypatch, tmp_path, capsys):
    code, captured = run_main(monkeypatch, tmp_path, capsys, (CASES / "dnl_tt_nominal.txt").read_text())
    assert code == 0
    values = figures(captured.out)
    assert values["dnl_max_lsb"] == pytest.approx(0.0827, abs=5e-4)
    assert values["offset_odd_ps"] == pytest.approx(-47.28, abs=0.01)
    assert values["offset_even_ps"] == pytest.approx(-43.67, abs=0.01)
    assert values["lsb_ps"] == pytest.approx(45.55, abs=0.01)


def test_stuck_sampler_gives_no_figure(monkeypatch, tmp_path, capsys):
    lines = (CASES / "dnl_tt_nominal.txt").read_text().splitlines()
    fields = lines[24].split()
    high, step = float(fields[5]), float(fields[6])
    fields[3] = f"{high - step / 2:.6g}"
    lines[24] = " ".join(fields)
    code, captured = run_main(monkeypatch, tmp_path, capsys, "\n".join(lines) + "\n")
    assert code == 1
    assert "dnl_max_lsb" not in captured.out
    assert "tap 24" in captured.err


def test_missing_table_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dnl_post.main() == 1
    assert "dnl_max_lsb" not in capsys.readouterr().out
