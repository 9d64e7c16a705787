"""The model bench: block runs and an idle walk of the whole converter at one corner, then the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .dnl_post import check_brackets, clock_skew, read_table, time_offsets
from .encoder import TAPS
from .jitter_post import line_jitter
from .linearity import max_abs, mean_spacing
from .waveform import WaveformError, first_crossing, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BODIES = {
    "taps": ROOT / "benches" / "model" / "taps.sp",
    "walk": ROOT / "benches" / "model" / "walk.sp",
    "noise": ROOT / "benches" / "model" / "noise.sp",
}
KIT_CELLS = ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
KIT_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
FAILURE = re.compile(r"error|abort|timestep too small|singular matrix|no such vector", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# DECKS

def kit_cells(library, names, netlist):
    """Text of the kit's standard cells that the benches drive, less those the netlist has."""
    have = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE))
    wanted = [name for name in names if name not in have]
    found, keep = {}, None
    for line in library.split("\n"):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1] in wanted:
            keep = words[1]
            found[keep] = []
        if keep:
            found[keep].append(line)
            if words[:1] and words[0].lower() == ".ends":
                keep = None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"kit library lacks {', '.join(missing)}")
    return "\n".join("\n".join(found[name]) for name in wanted) + "\n"


def write_deck(folder, name, header, netlist, kit):
    """A runnable deck: the corner's header, the cells, and the bench body."""
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* kerf-tdc model bench, {name}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {kit}\n"
        f".include {BODIES[name]}\n"
        ".end\n")
    return deck


def simulate(folder, deck):
    """Run ngspice in batch mode; any error line in its log, or a bad exit, fails."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit {result.returncode}"
        raise SimulationError(f"{deck.name}: {reason} (see {log})")


# MEASUREMENTS

def line_parameters(table):
    """Stage delays and sampler offsets from the dnl circuit's idle walk and threshold search."""
    check_brackets(table["threshold"], table["low"], table["high"], table["step"])
    delays = np.diff(np.concatenate([[0.0], table["tap"]]))
    return delays, time_offsets(table)


def walk_spacing(table, half):
    """Mean spacing of taps 1 to 31, which bound codes 1 to 30, in the converter's idle walk."""
    if np.max(table["v(fb)"]) > half:
        raise WaveformError("fb rose during the idle walk")
    time = table["time"]
    start = first_crossing(time, table["v(ref)"], half, "rise", name="ref")
    crossings = [first_crossing(time, table[f"v(xdut.d{k})"], half, "rise" if k % 2 else "fall",
                                start, f"tap {k}") for k in range(1, model.CODES + 2)]
    return mean_spacing(crossings)


def stage_jitter(folder, spacing):
    """rms jitter each stage adds, (rise, fall), and the slow part common to the line at tap 32."""
    with open(folder / "noise.txt") as summary:
        lines = summary.read().split("\n")
    if lines[0].split() != ["fall_current", "rise_current"]:
        raise ValueError("noise.txt: missing header")
    fall_current, rise_current = (float(x) for x in lines[1].split())
    if not (fall_current > 0 and rise_current > 0):
        raise ValueError("noise.txt: held currents must be positive")
    parts = {}
    for name, current in (("rise", rise_current), ("fall", fall_current)):
        table = read_wrdata(folder / f"noise_{name}.txt")
        density = table["onoise_spectrum"] ** 2
        parts[name] = line_jitter(table["time"], density, current, spacing)
    own = {name: part[0] / np.sqrt(TAPS) for name, part in parts.items()}
    common = max(part[1] for part in parts.values())
    return own["rise"], own["fall"], common


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        half = float(os.environ["SIGNOFF_VDD"]) / 2
        library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
        kit = folder / "kit_cells.spice"
        kit.write_text(kit_cells(library.read_text(), KIT_CELLS, netlist.read_text()))
        for name in BODIES:
            simulate(folder, write_deck(folder, name, header, netlist, kit))

        # tap delays and offsets
        table = read_table(folder / "dnl.txt")
        delays, offsets = line_parameters(table)
        skew, _ = clock_skew(table)
        spacing = (np.sum(delays) - delays[0]) / (TAPS - 1)

        # stage jitter, odd taps rising
        rise, fall, common = stage_jitter(folder, spacing)
        jitter = np.where(np.arange(1, TAPS + 1) % 2 == 1, rise, fall)

        parameters = model.Parameters(delays, offsets, jitter)
        model.write_parameters(folder / "model.txt", parameters)
        density = model.code_density(model.read_parameters(folder / "model.txt"))

        # whole converter
        reference = walk_spacing(read_wrdata(folder / "walk.txt"), half)
    except KeyError as missing:
        print(f"model: missing {missing}", file=sys.stderr)
        return 1
    except (OSError, ValueError, IndexError, SimulationError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    error = 100 * (density.lsb - reference) / reference
    tap32 = float(np.sqrt(np.sum(jitter**2)))
    print("dnl", " ".join(f"{x:+.3f}" for x in density.dnl))
    print("inl", " ".join(f"{x:+.3f}" for x in density.inl))
    print("offsets_ps", " ".join(f"{x * 1e12:.2f}" for x in offsets))
    print(f"offset_odd_ps = {np.mean(offsets[0::2]) * 1e12:.3f}")
    print(f"offset_even_ps = {np.mean(offsets[1::2]) * 1e12:.3f}")
    print(f"clock_skew_ps = {skew * 1e12:.3f}")
    print(f"delay_odd_ps = {np.mean(delays[2::2]) * 1e12:.3f}")
    print(f"delay_even_ps = {np.mean(delays[1::2]) * 1e12:.3f}")
    print(f"lsb_model_ps = {density.lsb * 1e12:.3f}")
    print(f"lsb_walk_ps = {reference * 1e12:.3f}")
    print(f"lsb_signed_error_pct = {error:.3f}")
    print(f"lsb_error_pct = {abs(error):.3f}")
    print(f"counting_error_lsb = {model.counting_error(density):.4f}")
    print("jitter: an estimate from .noise; slow noise moves every tap together and is left out")
    print(f"jitter_stage_rise_fs = {rise * 1e15:.2f}")
    print(f"jitter_stage_fall_fs = {fall * 1e15:.2f}")
    print(f"jitter_tap32_fs = {tap32 * 1e15:.2f}")
    print(f"jitter_common_fs = {common * 1e15:.2f}")
    print(f"dnl_max_lsb = {max_abs(density.dnl):.4f}")
    print(f"inl_max_lsb = {max_abs(density.inl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
