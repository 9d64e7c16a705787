import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_table  # noqa: E402


def make_run(root, parts, seconds):
    folder = Path(root, *parts)
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("log\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_sums_runs_of_each_bench(tmp_path):
    make_run(tmp_path, ["kerf_tdc", "spec", "line", "tt"], 120)
    make_run(tmp_path, ["kerf_tdc", "spec", "line", "ss_cold"], 60)
    make_run(tmp_path, ["kerf_tdc", "spec", "dnl", "tt-1"], 30)
    minutes, runs = cpu_table.table(tmp_path / "kerf_tdc")
    assert minutes["line"] == pytest.approx(3.0)
    assert minutes["dnl"] == pytest.approx(0.5)
    assert runs["line"] == 2


def test_fault_runs_are_kept_apart(tmp_path):
    make_run(tmp_path, ["faults", "short", "spec", "line", "tt"], 60)
    make_run(tmp_path, ["spec", "line", "tt"], 120)
    minutes, _ = cpu_table.table(tmp_path)
    assert minutes["line"] == pytest.approx(2.0)
    assert minutes["faults/short:line"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, last", cpu_table.RUNS)
def test_run_without_log_fails(tmp_path, first, last):
    folder = tmp_path / "spec" / "line" / "tt"
    folder.mkdir(parents=True)
    (folder / first).write_text("started\n")
    with pytest.raises(ValueError, match=last):
        cpu_table.table(tmp_path)


def test_logs_of_other_tools_are_passed_over(tmp_path):
    make_run(tmp_path, ["spec", "line", "tt"], 60)
    (tmp_path / "faults" / "short").mkdir(parents=True)
    (tmp_path / "faults" / "short" / "run.log").write_text("signoff log\n")
    minutes, _ = cpu_table.table(tmp_path)
    assert set(minutes) == {"line"}


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.table(tmp_path)


def test_command_benches_are_counted(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    start, log = folder / "command.log.cmd", folder / "command.log"
    start.write_text("python3 -m kerf.model_bench\n")
    log.write_text("dnl_max_lsb = 0.1\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(log, (1090.0, 1090.0))
    minutes, runs = cpu_table.table(tmp_path)
    assert minutes["model"] == pytest.approx(1.5)
    assert runs["model"] == 1
