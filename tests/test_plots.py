import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402

from kerf import model  # noqa: E402
from kerf.transfer_post import CONVERSIONS  # noqa: E402

LSB = 50e-12
OFFSET = 3
RAMP = 10e-12
PERIOD = 20e-9
FIRST = 10e-9


def png_facts(path):
    """Width, height and text chunks of a PNG."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    size, text, at = None, {}, 8
    while at < len(data):
        length, kind = struct.unpack(">I4s", data[at:at + 8])
        body = data[at + 8:at + 8 + length]
        if kind == b"IHDR":
            size = struct.unpack(">II", body[:8])
        elif kind == b"tEXt":
            key, value = body.split(b"\0", 1)
            text[key.decode()] = value.decode()
        at += 12 + length
    return size, text


def steps(edges, start=0.0):
    """Breakpoints of a signal that moves to each (time, level) with a short ramp."""
    points, level = [(0.0, start)], start
    for time, new in edges:
        points += [(time, level), (time + RAMP, new)]
        level = new
    return points


def write_transfer(path, vdd, delays, codes):
    """A transfer table: an idle walk in period 0, then one conversion a period."""
    starts = [FIRST + n * PERIOD for n in range(CONVERSIONS + 1)]
    stops = [starts[0] + 9.5e-9] + [start + delay for start, delay in zip(starts[1:], delays)]
    stops.append(starts[-1] + PERIOD + 2e-9)
    signals = {
        "v(ref)": steps([edge for start in starts for edge in ((start, vdd), (start + 11e-9, 0.0))]),
        "v(fb)": steps([edge for stop in stops for edge in ((stop, vdd), (stop + 9e-9, 0.0))]),
        "v(xdut.stop)": steps([edge for stop in stops for edge in ((stop + 0.1e-9, vdd), (stop + 9e-9, 0.0))]),
        "v(over)": steps([]),
    }
    for tap in range(1, 33):
        passed = starts[0] + 0.2e-9 + tap * LSB
        signals[f"v(xdut.d{tap})"] = steps([(passed, vdd)]) if tap % 2 else steps([(passed, 0.0)], vdd)
    for bit in range(5):
        signals[f"v(code{bit})"] = steps([(stops[n + 2] + 0.5e-9, vdd * ((code >> bit) & 1))
                                          for n, code in enumerate(codes)])
    end = stops[-1] + 10e-9
    grid = np.unique(np.concatenate([[time for time, _ in points] for points in signals.values()] + [[end]]))
    columns = [np.interp(grid, *zip(*points)) for points in signals.values()]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + list(signals)) + "\n")
        for row in np.column_stack([grid] + columns):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture(scope="module")
def config():
    return plots.load_config()


def transfer_run(root, config):
    delays = np.linspace(0.1e-9, 1.4e-9, CONVERSIONS)
    codes = [int(delay / LSB) + OFFSET for delay in delays]
    for name, corner in config["corners"].items():
        write_transfer(root / "spec" / "transfer_fine" / name / "transfer.txt", corner["vdd"], delays, codes)
    return root


def test_transfer_plot_is_drawn_with_its_source(tmp_path, config):
    run = transfer_run(tmp_path / "run", config)
    output = tmp_path / "plots"
    assert plots.main([str(run), str(output), "--only", "transfer_fine"]) == 0
    size, text = png_facts(output / "transfer_fine.png")
    assert size == (640, 400)
    assert (output / "transfer_fine.png").stat().st_size < 100_000
    assert text["Description"] == f"scripts/plots.py from {run}"


def test_transfer_points_give_the_walk_lsb_and_offset(tmp_path, config):
    run = transfer_run(tmp_path / "run", config)
    points = plots.transfer_points(run / "spec", "transfer_fine", "tt", 1.8)
    assert points["lsb"] == pytest.approx(LSB, rel=1e-3)
    assert points["offset"] == pytest.approx(OFFSET - 0.5, abs=0.2)
    assert list(points["codes"]) == [int(delay / LSB) + OFFSET for delay in np.linspace(0.1e-9, 1.4e-9, 16)]


def test_a_missing_run_folder_fails(tmp_path, capsys):
    output = tmp_path / "plots"
    assert plots.main([str(tmp_path / "absent"), str(output)]) == 1
    assert "no spec folder" in capsys.readouterr().err
    assert not output.exists()


def test_a_missing_corner_fails(tmp_path, config, capsys):
    run = transfer_run(tmp_path / "run", config)
    (run / "spec" / "transfer_fine" / "ss_cold" / "transfer.txt").unlink()
    output = tmp_path / "plots"
    assert plots.main([str(run), str(output), "--only", "transfer_fine"]) == 1
    assert "ss_cold/transfer.txt" in capsys.readouterr().err
    assert not output.exists()


def test_a_missing_walk_sample_fails_before_drawing(tmp_path, config, capsys):
    spec = tmp_path / "run" / "spec"
    for path in plots.inputs(spec, config, "lsb_corners"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    missing = spec / "walk" / "ff_hot_sample_7" / "walk_coarse.txt"
    missing.unlink()
    output = tmp_path / "plots"
    assert plots.main([str(spec.parent), str(output), "--only", "lsb_corners"]) == 1
    assert str(missing) in capsys.readouterr().err
    assert not output.exists()


def test_a_table_without_its_edges_fails(tmp_path, config, capsys):
    run = transfer_run(tmp_path / "run", config)
    table = run / "spec" / "transfer_fine" / "ff_hot" / "transfer.txt"
    lines = table.read_text().split("\n")
    table.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    output = tmp_path / "plots"
    assert plots.main([str(run), str(output), "--only", "transfer_fine"]) == 1
    assert "plots:" in capsys.readouterr().err
    assert not output.exists()


def write_model(path, doubled=None):
    delays = np.full(32, LSB)
    if doubled is not None:
        delays[doubled] *= 2
    path.parent.mkdir(parents=True, exist_ok=True)
    model.write_parameters(path, model.Parameters(delays, np.full(32, -45e-12), np.zeros(32)))


def test_model_plot_takes_the_density_of_each_corner(tmp_path, config):
    spec = tmp_path / "run" / "spec"
    write_model(spec / "model" / "tt" / "model.txt", doubled=10)
    one_corner = {"corners": {"tt": config["corners"]["tt"]}, "rows": config["rows"]}
    output = tmp_path / "plots"
    assert plots.build(spec.parent, output, ["model_dnl"], one_corner) == [output / "model_dnl.png"]
    density = plots.model_density(spec, "tt")
    assert density.lsb == pytest.approx(LSB, rel=0.05)
    assert density.dnl[9] == pytest.approx(1, abs=0.1)
    assert np.max(np.abs(np.delete(density.dnl, 9))) < 0.1


def test_a_missing_model_corner_fails(tmp_path, config, capsys):
    spec = tmp_path / "run" / "spec"
    for corner in ("tt", "ff_hot"):
        write_model(spec / "model" / corner / "model.txt")
    output = tmp_path / "plots"
    assert plots.main([str(spec.parent), str(output), "--only", "model_dnl"]) == 1
    assert "model/ss_cold/model.txt" in capsys.readouterr().err
    assert not output.exists()
