import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import resistor_bodies  # noqa: E402

CASE = ROOT / "tests" / "cases" / "resistor_bodies.spice"


def resistors(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("R")}


def test_each_body_joins_its_own_segment():
    lines, joined = resistor_bodies.join_bodies(CASE.read_text().splitlines())
    assert joined == 2
    found = resistors(lines)
    assert found["R1a"][1:3] == ["in", "body_one"]
    assert found["R1b"][1:3] == ["body_one", "c1"]
    assert found["R2a"][1:3] == ["c1", "body_two"]
    assert found["R2b"][1:3] == ["body_two", "c2"]
    assert "R1" not in found and "R2" not in found


def test_halves_keep_the_width_and_split_the_length():
    lines, _ = resistor_bodies.join_bodies(CASE.read_text().splitlines())
    values = dict(field.split("=") for field in resistors(lines)["R2b"][4:])
    assert float(values["w"]) == pytest.approx(2.0)
    assert float(values["l"]) == pytest.approx(4.7)


def test_floating_leaks_go_and_capacitors_stay():
    text = CASE.read_text().splitlines()
    lines, _ = resistor_bodies.join_bodies(text)
    assert not [line for line in lines if line.startswith("Rfloat")]
    assert [line for line in lines if line.startswith("C")] == [line for line in text if line.startswith("C")]


def test_swapped_couplings_follow_the_body():
    # body_one now couples most to c1 and c2, so it belongs to R2, and body_two to R1
    text = CASE.read_text().replace("Cw2 body_one in", "Cw2 body_one c2").replace("Cw7 body_two in 1e-18", "Cw7 body_two in 2e-16")
    lines, joined = resistor_bodies.join_bodies(text.splitlines())
    found = resistors(lines)
    assert found["R2a"][2] == "body_one"
    assert found["R1a"][2] == "body_two"


def test_a_body_between_two_resistors_alike_fails():
    text = CASE.read_text().replace("Cw2 body_one in 8e-17", "Cw2 body_one c2 8e-17")
    text = text.replace("Cw3 body_one c1 4e-17", "Cw3 body_one c1 8e-17").replace("Cw7 body_two in 1e-18", "Cw7 body_two in 8e-17")
    text = text.replace("Cw2 body_one c2 8e-17", "Cw2 body_one c2 8e-17\nCw9 body_one in 8e-17")
    with pytest.raises(resistor_bodies.BodyError):
        resistor_bodies.join_bodies(text.splitlines())


def test_a_resistor_without_length_fails():
    text = CASE.read_text().replace("w=2 l=9.4\nR2", "w=2\nR2")
    with pytest.raises(resistor_bodies.BodyError):
        resistor_bodies.join_bodies(text.splitlines())


def test_a_netlist_without_bodies_is_unchanged():
    text = [line for line in CASE.read_text().splitlines() if not line.startswith("Rfloat")]
    lines, joined = resistor_bodies.join_bodies(text)
    assert joined == 0
    assert lines == text


def test_missing_file_fails(tmp_path):
    assert resistor_bodies.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
