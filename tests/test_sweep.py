import numpy as np
import pytest

from kerf import sweep_post
from kerf.linearity import code_reversals
from kerf.sweep_post import PERIODS, POINTS, SCHEDULE, measure, source_edges, summarize
from kerf.waveform import WaveformError

VDD = 1.8
HALF = VDD / 2
STEP = 20e-12
RAMP = 50e-12
LSB = 50e-12
PERIOD = 20e-9
T0 = 5e-9
FIRST = 0.1e-9  # start edge to tap 1
INSERTION = 0.25e-9  # stop edge to the sampler clock


def pulse(time, start, stop):
    """Linear edges, so that the crossings interpolate exactly."""
    return VDD * (np.clip((time - start) / RAMP, 0, 1) - np.clip((time - stop) / RAMP, 0, 1))


def point_delays(step=0.24):
    middle = FIRST + 15.5 * LSB - INSERTION
    return [middle + (j - (POINTS - 1) / 2) * step * LSB for j in range(POINTS)]


def ideal_code(delay):
    passed = int(np.floor((delay + INSERTION - FIRST) / LSB)) + 1
    return min(max(passed, 0), 32)


def make_table(delays, codes=None, history=None):
    """Period 0 walks with a late stop; then long, point, short, point for each point.

    codes[j] gives the pair read at point j (after long, after short), else the ideal code.
    """
    time = np.arange(0, T0 + (PERIODS + 1) * PERIOD, STEP)
    starts = [T0 + n * PERIOD for n in range(PERIODS + 1)]
    offsets = [9.5e-9]
    for j in range(POINTS):
        offsets += [FIRST + 34 * LSB - INSERTION, delays[j], -1e-9, delays[j]]
    stops = [s + d for s, d in zip(starts, offsets)]
    table = {"time": time}
    table["v(start_src)"] = sum(pulse(time, s, s + 11e-9) for s in starts)
    table["v(stop_src)"] = sum(pulse(time, s, s + 9e-9) for s in stops)
    table["v(sclk16)"] = sum(pulse(time, s + INSERTION, s + INSERTION + 9e-9) for s in stops)
    table["v(d1)"] = sum(pulse(time, s + FIRST, s + 11e-9) for s in starts)
    table["v(d32)"] = VDD - sum(pulse(time, s + FIRST + 31 * LSB, s + 11.2e-9) for s in starts)
    read = []
    for j in range(POINTS):
        pair = codes[j] if codes is not None else (ideal_code(delays[j]),) * 2
        read += [32, pair[0], 0, pair[1]]
    if history is not None:
        read = history(read)
    words = np.zeros((32, time.size), dtype=bool)
    for n, count in enumerate(read, start=1):
        chosen = time >= stops[n] + INSERTION + 0.1e-9
        words[:, chosen] = (np.arange(32) < count)[:, None]
    for k in range(1, 33):
        table[f"v(q{k})"] = VDD * words[k - 1]
    return table


def test_known_codes_read_back():
    delays = point_delays()
    lsb, points, history_errors = measure(make_table(delays), HALF)
    assert lsb == pytest.approx(LSB, rel=0.01)
    assert history_errors == 0
    assert [p[1] for p in points] == [ideal_code(d) for d in delays]
    assert [p[2] for p in points] == [ideal_code(d) for d in delays]
    assert np.allclose([p[0] for p in points], delays, atol=1e-15)
    figures = summarize(lsb, points)
    assert figures["reversals"] == 0
    assert figures["history_differences"] == 0
    assert figures["codes_read"] >= 8
    assert figures["step_lsb"] == pytest.approx(0.24, abs=0.01)


def test_one_wrong_reading_after_one_history_is_one_reversal():
    delays = point_delays()
    codes = [(ideal_code(d),) * 2 for d in delays]
    j = next(j for j in range(1, POINTS - 1)
             if codes[j - 1][0] == codes[j][0] == codes[j + 1][0])
    codes[j] = (codes[j][0] - 1, codes[j][1])
    lsb, points, _ = measure(make_table(delays, codes), HALF)
    figures = summarize(lsb, points)
    assert figures["reversals"] == 1
    assert figures["history_differences"] == 1


def test_codes_that_fall_with_delay_are_all_reversals():
    delays = point_delays()
    codes = [(ideal_code(d),) * 2 for d in reversed(delays)]
    lsb, points, _ = measure(make_table(delays, codes), HALF)
    assert summarize(lsb, points)["reversals"] == len(set(codes)) - 1


def test_points_half_an_lsb_apart_fail():
    delays = point_delays(step=0.5)
    lsb, points, _ = measure(make_table(delays), HALF)
    with pytest.raises(ValueError):
        summarize(lsb, points)


def test_a_walk_lsb_twice_too_large_fails_the_step():
    delays = point_delays()
    _, points, _ = measure(make_table(delays), HALF)
    assert summarize(LSB, points)["step_lsb"] < 0.25
    with pytest.raises(ValueError):
        summarize(LSB / 2, points)


def test_reversals_in_both_orders():
    assert code_reversals([1.0, 2.0], [15, 14]) == 1
    assert code_reversals([1.0, 2.0], [14, 15]) == 0
    assert code_reversals([2.0, 1.0], [15, 14]) == 0
    assert code_reversals([2.0, 1.0], [14, 15]) == 1


def test_two_histories_at_one_delay_count_only_against_neighbours():
    assert code_reversals([1.0, 1.0], [15, 14]) == 0
    assert code_reversals([1.0, 1.0], [14, 15]) == 0
    assert code_reversals([0.5, 1.0, 1.0, 1.5], [15, 14, 15, 15]) == 1
    assert code_reversals([0.5, 1.0, 1.0, 1.5], [15, 15, 14, 15]) == 1


def test_a_short_history_that_reads_taps_is_an_error():
    delays = point_delays()

    def garble(read):
        read[2] = 3
        return read

    _, _, history_errors = measure(make_table(delays, history=garble), HALF)
    assert history_errors == 1


def test_codes_of_one_parity_fail():
    delays = point_delays()
    codes = [(16, 16)] * (POINTS // 2) + [(18, 18)] * (POINTS - POINTS // 2)
    lsb, points, _ = measure(make_table(delays, codes), HALF)
    with pytest.raises(ValueError):
        summarize(lsb, points)


def test_a_missing_sampler_output_fails():
    table = make_table(point_delays())
    del table["v(q7)"]
    with pytest.raises(WaveformError):
        measure(table, HALF)


def test_a_missing_stop_edge_fails():
    table = make_table(point_delays())
    table["v(stop_src)"][table["time"] > 2e-6] = 0
    with pytest.raises(WaveformError):
        measure(table, HALF)


def test_a_truncated_run_fails():
    table = make_table(point_delays())
    keep = table["time"] < table["time"][-1] - 15e-9
    with pytest.raises(WaveformError):
        measure({name: values[keep] for name, values in table.items()}, HALF)


def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "sweep.txt").write_text("time v(start_src)\n0 0\n1e-9 abc\n")
    assert sweep_post.main([str(tmp_path)]) == 1
    assert "sweep:" in capsys.readouterr().err


def test_main_fails_without_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sweep_post.main([str(tmp_path)]) == 1


def test_schedule_has_both_histories():
    assert SCHEDULE.count("point") == 2
    assert SCHEDULE.index("long") < SCHEDULE.index("point") < SCHEDULE.index("short")


def make_converter_table(delays, codes=None):
    """The whole converter's run: each code appears on the pins after the next stop edge."""
    time = np.arange(0, 10e-9 + (PERIODS + 2) * PERIOD, STEP)
    starts = [10e-9 + n * PERIOD for n in range(PERIODS + 2)]
    offsets = [9.5e-9]
    for j in range(POINTS):
        offsets += [FIRST + 34 * LSB - INSERTION, delays[j], -1e-9, delays[j]]
    offsets.append(2e-9)
    stops = [s + d for s, d in zip(starts, offsets)]
    table = {"time": time}
    table["v(ref_src)"] = sum(pulse(time, s, s + 11e-9) for s in starts)
    table["v(fb_src)"] = sum(pulse(time, s, s + 9e-9) for s in stops)
    table["v(xdut.stop)"] = sum(pulse(time, s + 0.1e-9, s + 9e-9) for s in stops)
    table["v(xdut.d1)"] = sum(pulse(time, s + FIRST, s + 11e-9) for s in starts)
    table["v(xdut.d32)"] = VDD - sum(pulse(time, s + FIRST + 31 * LSB, s + 11.2e-9) for s in starts)
    read = []
    for j in range(POINTS):
        pair = codes[j] if codes is not None else (ideal_code(delays[j]),) * 2
        read += [(31, 1), (pair[0], 0), (0, 0), (pair[1], 0)]
    words = np.zeros(time.size, dtype=int)
    over = np.zeros(time.size)
    for n, (code, flag) in enumerate(read, start=1):
        chosen = time >= stops[n + 1] + 0.5e-9
        words[chosen] = code
        over[chosen] = VDD * flag
    for bit in range(5):
        table[f"v(code{bit})"] = VDD * ((words >> bit) & 1)
    table["v(over)"] = over
    return table


def test_converter_codes_read_back():
    delays = point_delays()
    lsb, points, history_errors = measure(make_converter_table(delays), HALF, converter=True)
    assert lsb == pytest.approx(LSB, rel=0.01)
    assert history_errors == 0
    assert [p[1] for p in points] == [ideal_code(d) for d in delays]
    assert summarize(lsb, points)["reversals"] == 0


def test_converter_codes_one_period_late_are_caught():
    delays = point_delays()
    table = make_converter_table(delays)
    table["v(xdut.stop)"] = np.concatenate([np.zeros(int(PERIOD / STEP)), table["v(xdut.stop)"]])[: table["time"].size]
    with pytest.raises(WaveformError):
        measure(table, HALF, converter=True)


def test_converter_reading_without_code_pins_fails():
    table = make_converter_table(point_delays())
    del table["v(code3)"]
    with pytest.raises(WaveformError):
        measure(table, HALF, converter=True)


def test_source_edges_are_exact_from_one_point_on_the_ramp():
    time = np.array([0.0, 1.0e-9, 1.06e-9, 2.0e-9])
    signal = np.array([0.0, 0.0, VDD, VDD])  # 1.0 to 1.05 ns ramp, no point at its top
    time = np.insert(time, 2, 1.01e-9)
    signal = np.insert(signal, 2, VDD * 0.2)
    table = {"time": time, "v(src)": signal}
    assert source_edges(table, "v(src)", HALF, 1)[0] == pytest.approx(1.025e-9, abs=1e-16)


def test_a_source_ramp_without_a_time_point_fails():
    table = {"time": np.array([0.0, 1.0e-9, 1.07e-9, 2.0e-9]),
             "v(src)": np.array([0.0, 0.0, VDD, VDD])}
    with pytest.raises(WaveformError):
        source_edges(table, "v(src)", HALF, 1)
