import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CELL = """.subckt wire_cell a b vss
cw_a a vss 1.43f
cload b vss 5f
rseg a b 1k
.ends wire_cell
"""
EXTRACTED = """* line, extracted
.subckt line a b vss
XM0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.3 as=0.3 pd=3 ps=3
Cw0 a b 6.198e-16
C1 a vss 2e-15
.ends line
"""


def row(name, worst, status="met on the schematic"):
    return {"Row": name, "Limit": "at most 4", "Worst": worst, "Unit": "ps", "Status": status}


@pytest.mark.parametrize("text, value", [("1.43f", 1.43e-15), ("6.198e-16", 6.198e-16), ("20F", 2e-14),
                                         ("2p", 2e-12), ("1meg", 1e6)])
def test_spice_value(text, value):
    assert crossings.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.4x", "{c}", "f", ""])
def test_garbled_value_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.spice_value(text)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_estimated_wires_alone_are_scaled(scale):
    text, count = crossings.scale_capacitors(CELL, scale, estimated_only=True)
    lines = text.split("\n")
    assert count == 1
    assert float(lines[1].split()[3]) == pytest.approx(1.43e-15 * scale)
    assert lines[2] == "cload b vss 5f"
    assert lines[3] == "rseg a b 1k"


def test_every_extracted_capacitor_is_scaled():
    text, count = crossings.scale_capacitors(EXTRACTED, 1.1, estimated_only=False)
    lines = text.split("\n")
    assert count == 2
    assert float(lines[3].split()[3]) == pytest.approx(6.8178e-16)
    assert float(lines[4].split()[3]) == pytest.approx(2.2e-15)
    assert lines[2] == EXTRACTED.split("\n")[2]


def test_comment_is_kept():
    text, _ = crossings.scale_capacitors("cw_b b vss 2f $ stub", 0.9, estimated_only=True)
    assert text == "cw_b b vss 1.8e-15 $ stub"


def test_capacitor_without_a_plain_value_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.scale_capacitors("cw_a a vss 1f m=2", 1.1, estimated_only=True)


def make_root(root, extracted=True):
    (root / "cells").mkdir()
    (root / "benches" / "model").mkdir(parents=True)
    (root / "cells" / "wire_cell.spice").write_text(CELL)
    (root / "benches" / "model" / "deck.sp").write_text("* deck\ncw_q q vss 2f\n.end\n")
    if extracted:
        (root / crossings.EXTRACTED).parent.mkdir(parents=True)
        (root / crossings.EXTRACTED).write_text(EXTRACTED)


def test_wire_copy(tmp_path):
    make_root(tmp_path)
    assert crossings.write_wire_copy("0.90", tmp_path) == (2, 2)
    target = tmp_path / crossings.WIRES / "0.90"
    assert "cw_q q vss 1.8e-15" in (target / "benches" / "model" / "deck.sp").read_text()
    assert "cw_a a vss 1.287e-15" in (target / "cells" / "wire_cell.spice").read_text()
    assert "Cw0 a b 5.5782e-16" in (target / "tdc_line_nf.spice").read_text()


def test_wire_copy_without_extracted_line_fails(tmp_path):
    make_root(tmp_path, extracted=False)
    with pytest.raises(crossings.CrossingError, match="make extract"):
        crossings.write_wire_copy("1.10", tmp_path)


def test_wire_copy_without_wires_fails(tmp_path):
    make_root(tmp_path)
    (tmp_path / crossings.EXTRACTED).write_text(".subckt line a vss\n.ends line\n")
    with pytest.raises(crossings.CrossingError, match="0 extracted"):
        crossings.write_wire_copy("1.10", tmp_path)


def test_wire_table_keeps_each_scale():
    runs = [("0.90", [row("skew", "0.7")]), ("1.10", [row("skew", "0.8", "missed on the schematic")])]
    names, values = crossings.wire_table(runs)
    assert names == ["skew"]
    assert values["skew"] == {"limit": "at most 4 ps", "0.90": "0.7 (met)", "1.10": "0.8 (missed)"}


def test_wire_runs_with_different_rows_fail():
    runs = [("0.90", [row("skew", "0.7"), row("edge", "44.8")]), ("1.10", [row("skew", "0.8")])]
    with pytest.raises(crossings.CrossingError, match="edge"):
        crossings.wire_table(runs)


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="did not finish"):
        crossings.read_table(tmp_path / "table.md")
