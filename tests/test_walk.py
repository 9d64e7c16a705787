import numpy as np
import pytest

from kerf.line_post import LineError
from kerf.walk_post import check_log, figures, main, run_walks, RUNS
from kerf.waveform import WaveformError

VDD = 1.8
STEP = 1e-12
OFFSET = 0.1e-9
LSB_FINE = 47e-12
LSB_COARSE = 188e-12
LSB_EVAL = 200e-12
CLOCK = 12e-9


def rising(time, at):
    return np.where(time >= at, VDD, 0.0)


def walk_signals(table, time, edges):
    """Each tap follows the start level one LSB a tap after each (edge, lsb, rising) edge."""
    level = np.zeros(time.size)
    taps = {tap: np.zeros(time.size) for tap in range(1, 35)}
    for edge, lsb, start_rising in edges:
        step = rising(time, edge)
        level = level + step if start_rising else level - step
        for tap in taps:
            passed = rising(time, edge + OFFSET + tap * lsb)
            taps[tap] = taps[tap] + passed if start_rising else taps[tap] - passed
    table["v(start)"] = level
    for tap in range(1, 33):
        table[f"v(d{tap})"] = taps[tap] if tap % 2 else VDD - taps[tap]
    table["v(xline.dend)"] = taps[34]


def fine_table(range_level=0.0):
    time = np.arange(0, 4e-9, STEP)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD), "v(range)": np.full(time.size, range_level),
             "v(sclk)": np.zeros(time.size), "v(xline.vbn)": np.full(time.size, 0.85),
             "v(xline.vbp)": np.full(time.size, 0.90)}
    walk_signals(table, time, [(1e-9, LSB_FINE, True)])
    return table


def coarse_table(clock=CLOCK):
    time = np.arange(0, 37e-9, STEP)
    table = {"time": time, "v(vdd)": np.full(time.size, VDD), "v(range)": np.full(time.size, VDD),
             "v(sclk)": rising(time, clock), "v(xline.vbn)": np.full(time.size, 0.68),
             "v(xline.vbp)": np.full(time.size, 1.10)}
    walk_signals(table, time, [(1e-9, LSB_COARSE, True), (13e-9, LSB_EVAL, False), (25e-9, LSB_EVAL, True)])
    return table


def tables():
    return {"walk_fine.txt": fine_table(), "walk_coarse.txt": coarse_table()}


def write(table, path):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_known_walks():
    values = figures(tables())
    assert values["lsb_fine_ps"] == pytest.approx(47, abs=0.1)
    assert values["lsb_coarse_ps"] == pytest.approx(188, abs=0.1)
    assert values["range_ratio"] == pytest.approx(4.0, abs=0.01)
    assert values["coarse_line_ns"] == pytest.approx((OFFSET + 34 * LSB_EVAL) * 1e9, abs=0.005)
    assert values["coarse_line_idle_ns"] == pytest.approx((OFFSET + 34 * LSB_COARSE) * 1e9, abs=0.005)
    assert values["vbn_coarse_v"] == pytest.approx(0.68)


def test_swapped_runs_fail():
    data = tables()
    data["walk_fine.txt"], data["walk_coarse.txt"] = data["walk_coarse.txt"], data["walk_fine.txt"]
    with pytest.raises(LineError):
        figures(data)


def test_fine_run_in_coarse_range_fails():
    data = tables()
    data["walk_fine.txt"] = fine_table(range_level=VDD)
    with pytest.raises(LineError):
        figures(data)


def test_idle_sampler_clock_in_the_evaluating_walks_fails():
    data = tables()
    data["walk_coarse.txt"] = coarse_table(clock=40e-9)
    with pytest.raises(LineError):
        figures(data)


def test_bias_moving_before_the_walk_fails():
    table = fine_table()
    table["v(xline.vbn)"] = 0.85 + 5e-3 * table["time"] / 1e-9
    with pytest.raises(LineError):
        run_walks(table, False, RUNS[0][2])


def test_dead_tap_fails():
    data = tables()
    data["walk_coarse.txt"]["v(d20)"] = np.zeros(data["walk_coarse.txt"]["time"].size)
    with pytest.raises(WaveformError):
        figures(data)


def test_transient_operating_point_fails():
    check_log("Initial Transient Solution\n")
    with pytest.raises(LineError):
        check_log("Warning: gmin stepping failed\nNote: Transient op started\n")


def test_main_reads_the_run_folder(tmp_path, capsys):
    for name, table in tables().items():
        write(table, tmp_path / name)
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    assert main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_ratio"]) == pytest.approx(4.0, abs=0.01)


def test_main_without_a_table_fails(tmp_path):
    write(fine_table(), tmp_path / "walk_fine.txt")
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    assert main([str(tmp_path)]) == 1


def test_main_without_a_log_fails(tmp_path):
    for name, table in tables().items():
        write(table, tmp_path / name)
    assert main([str(tmp_path)]) == 1
