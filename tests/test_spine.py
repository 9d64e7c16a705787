import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SAMPLERS = 32
PITCH_UM = 10.2
SAMPLER_CLOCK_FF = 6.5
DELAY_CAP_FF = 100.0


def subckt(path, name):
    """Element lines of one subcircuit, continuation lines joined and comments dropped."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise AssertionError(f"{name} not found in {path}")


def devices(lines):
    """Instance name to (nodes, model, sizes) for every kit transistor."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields[0].lower().startswith("x") and "fet" in line:
            sizes = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], fields[5], {key: float(value) for key, value in sizes.items()})
    return found


def elmore_samplers(position):
    """Samplers carried by the spine's segments up to this sampler: 32 + 31 + ..."""
    return sum(SAMPLERS + 1 - segment for segment in range(1, position + 1))


def spine_cap_ff():
    caps = {float(line.split()[3].rstrip("f")) for line in subckt(ROOT / "cells/clock_spine.spice", "clock_spine")
            if line.startswith("cw_")}
    assert len(caps) == 1
    return caps.pop()


def test_spine_is_one_segment_a_sampler():
    lines = subckt(ROOT / "cells/clock_spine.spice", "clock_spine")
    segments = [line.split() for line in lines if line.startswith("rspine")]
    assert len(segments) == SAMPLERS
    previous = "in"
    for position, segment in enumerate(segments, start=1):
        assert segment[1:4] == [previous, f"c{position}", "sky130_fd_pr__res_generic_m4"]
        assert segment[4:] == ["w=2", f"l={PITCH_UM}"]
        previous = f"c{position}"
    assert len([line for line in lines if line.startswith("cw_")]) == SAMPLERS


@pytest.mark.parametrize("stage", [3, 4])
def test_clock_copy_is_one_driver_finger(stage):
    driver = devices(subckt(ROOT / "cells/clock_driver.spice", "clock_driver"))
    copy = devices(subckt(ROOT / "benches/sampler_clock.inc", "sampler_clock"))
    for kind in "np":
        _, model, sizes = driver[f"xstage{stage}{kind}"]
        _, copy_model, copy_sizes = copy[f"xstage{stage}{kind}"]
        assert copy_model == model
        assert sizes["nf"] == SAMPLERS
        assert "nf" not in copy_sizes
        for key in ("w", "ad", "as", "pd", "ps"):
            assert copy_sizes[key] == pytest.approx(sizes[key] / SAMPLERS, rel=1e-3), key


def test_clock_copy_stage2_keeps_the_driver_ratio():
    driver = devices(subckt(ROOT / "cells/clock_driver.spice", "clock_driver"))
    copy = devices(subckt(ROOT / "benches/sampler_clock.inc", "sampler_clock"))
    ratio = driver["xstage2p"][2]["w"] / driver["xstage2n"][2]["w"]
    assert copy["xstage2p"][2]["w"] / copy["xstage2n"][2]["w"] == pytest.approx(ratio)


@pytest.mark.parametrize("deck", ["benches/taps.inc", "benches/sampler_clocks.sp"])
def test_clock_copy_delays_follow_the_spine(deck):
    lengths = {}
    for match in re.finditer(r"^xclock(\d+) \S+ (\S+) vdd vss sampler_clock length=([\d.]+)",
                             (ROOT / deck).read_text(), re.MULTILINE):
        lengths[int(match[1])] = (match[2], float(match[3]))
    assert sorted(lengths) == list(range(1, SAMPLERS + 1))
    scale = (SAMPLER_CLOCK_FF + spine_cap_ff()) / DELAY_CAP_FF
    for position, (node, length) in lengths.items():
        assert node == f"clk{position}"
        assert length == pytest.approx(PITCH_UM * elmore_samplers(position) * scale, abs=0.06)


def test_elmore_count_of_a_known_ladder():
    assert [elmore_samplers(k) for k in (1, 2, 32)] == [32, 63, 528]


@pytest.mark.parametrize("deck", ["cells/tdc.spice", "benches/line.sp", "benches/walk.sp",
                                  "benches/decisions.sp", "benches/conditioner.sp", "benches/sampler_clocks.sp"])
def test_each_sampler_on_its_own_spine_node(deck):
    text = (ROOT / deck).read_text()
    nodes = " ".join(f"sclk{k}" for k in range(1, SAMPLERS + 1))
    assert re.search(rf"^xspine sclk {nodes} vss clock_spine$", text, re.MULTILINE)
    clocks = re.findall(r"^xs(\d+) (\S+) .* strongarm_ff$", text, re.MULTILINE)
    assert sorted(int(k) for k, _ in clocks) == list(range(1, SAMPLERS + 1))
    assert all(clock == f"sclk{k}" for k, clock in clocks)
    assert "cw_sclk" not in text


def test_clock_copies_draw_no_mismatch_of_their_own():
    copy = devices(subckt(ROOT / "benches/sampler_clock.inc", "sampler_clock"))
    assert len(copy) == 6
    assert all(sizes.get("mult", 1) >= 1e6 for _, _, sizes in copy.values())
