import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("XM")}


def test_parallel_fingers_become_one_device():
    lines, fingers, count = merge_fingers.merge(CASE.read_text().splitlines())
    assert (fingers, count) == (4, 3)
    merged = devices(lines)["XM0"]
    assert merged[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(field.split("=") for field in merged[6:])
    assert float(values["w"]) == pytest.approx(1.0)
    assert float(values["l"]) == pytest.approx(0.15)
    assert values["nf"] == "2"
    assert float(values["as"]) == pytest.approx(0.2125)
    assert float(values["ps"]) == pytest.approx(2.35)


def test_other_gate_and_capacitors_are_kept():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    assert devices(lines)["XM1"][2] == "h"
    assert float(dict(f.split("=") for f in devices(lines)["XM2"][6:])["as"]) == pytest.approx(1200)
    assert "X4 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lines
    assert "Cw1 a b 2e-16" in lines
    assert lines.index(".ends two_devices") > lines.index(".subckt two_devices a b g h vdd vss")


def test_missing_area_fails():
    text = CASE.read_text().replace(" ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15\nX2", " pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15\nX2")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.splitlines())


def test_garbled_size_fails():
    text = CASE.read_text().replace("ad=0.1425", "ad=0.14x25", 1).replace("ad=0.07 pd=0.78 as=0.1425", "ad=0.07 pd=0.78 as=0.14x")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.splitlines())


def test_truncated_netlist_fails():
    lines = CASE.read_text().splitlines()[:1]
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(lines)


def test_resistors_and_capacitors_of_the_array_are_kept():
    text = (ROOT / "tests" / "cases" / "array_fingers.spice").read_text()
    lines, fingers, count = merge_fingers.merge(text.splitlines())
    assert (fingers, count) == (2, 1)
    for kept in (
        "R2 sclk net_24_2_n14_25_m2 sky130_fd_pr__res_generic_m4 w=2 l=9.4",
        "X3 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=49.2",
        "X4 vref vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "Rfloat0 net_14_65_n15_m4 0 1e15",
    ):
        assert kept in lines
