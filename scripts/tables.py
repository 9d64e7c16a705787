"""gm/ID and delay tables of the line devices from ngspice sweeps."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kerf.gmid import gm_over_id  # noqa: E402
from kerf.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

CORNERS = {  # process, vdd, temperature
    "tt": ("tt", 1.80, 27),
    "ss_cold": ("ss", 1.71, -40),
    "ff_hot": ("ff", 1.89, 85),
}
LENGTHS = (0.15, 0.25, 0.5, 1.0)
WIDTH = 1.0  # um, so currents are per um
DIFFUSION = 0.29  # um per side
VGS_STEP = 0.01

CURRENTS = (20e-6, 32e-6, 45e-6, 65e-6, 90e-6, 130e-6, 180e-6, 260e-6, 400e-6, 550e-6)
LOADS = (0.0, 1.25, 2.5, 3.75, 5.0)  # fF beside the next cell input
LINE_LOAD = 2.5  # fF: sampler input 1.5 fF and wire 1 fF
FINE, COARSE = 400e-6, 32e-6  # starving currents of the line
EDGE_START = 1.0e-9
EDGE_SPACING = 3.0e-9
CHAIN = "abcdef"  # a: first cell, c to d: timed stage

OUTPUT = ROOT / "build" / "tables"
PLOTS = ROOT / "doc" / "plots"
CELL = ROOT / "cells" / "delay_cell.spice"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class TableError(RuntimeError):
    pass


# DECKS

def geometry(line):
    return " ".join(re.findall(r"\b(?:w|l|nf|ad|as|pd|ps)=\S+", line, re.I))


def cell_devices():
    """Geometry of the cell's devices by gate net: vbn, vbp (starve) and in (inverter, one per kind)."""
    text = CELL.read_text()
    body = re.search(r"^\.subckt\s+delay_cell\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise TableError(f"{CELL}: no delay_cell subcircuit")
    found = {}
    for line in body[1].split("\n"):
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x"):
            kind = "n" if "nfet" in words[5] else "p"
            key = words[2].lower() if words[2].lower() in ("vbn", "vbp") else f"{words[2].lower()}_{kind}"
            found[key] = geometry(line)
    if not {"vbn", "vbp", "in_n", "in_p"} <= set(found):
        raise TableError(f"{CELL}: starve devices on vbn and vbp or the inverter not found")
    return found


def width(geometry_text):
    return float(re.search(r"\bw=(\S+)", geometry_text)[1])


def device(name, drain, gate, source, body, kind, length, width=WIDTH):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def deck(corner):
    process, vdd, temperature = CORNERS[corner]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    starve = cell_devices()
    lines = [f"* device and delay tables at {corner}", f".lib {library} {process}",
             f".temp {temperature}", f".param vdd={vdd}", f".include {CELL}", ""]

    lines += ["* DC SWEEPS", "vgn gn 0 0", "vgp vdd gp 0", "vsup vdd 0 {vdd}"]
    for i, length in enumerate(LENGTHS):
        lines += [f"vdn{i} dn{i} 0 {{vdd/2}}", f"vdp{i} dp{i} 0 {{vdd/2}}",
                  device(f"xn{i}", f"dn{i}", "gn", "0", "0", "nfet", length),
                  device(f"xp{i}", f"dp{i}", "gp", "vdd", "vdd", "pfet", length)]

    # Bias diodes copy the cell's starve devices, so the swept current is the starving current.
    lines += ["", "* STARVED CHAIN", "ibias vdd vbn 100u", f"xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 {starve['vbn']}",
              f"xrn vbp vbn 0 0 sky130_fd_pr__nfet_01v8 {starve['vbn']}",
              f"xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 {starve['vbp']}",
              "cbn vbn 0 2p", "cbp vbp vdd 2p"]
    last = EDGE_START + 2 * EDGE_SPACING
    lines.append(f"vin in 0 pwl(0 0 {EDGE_START} 0 {EDGE_START + 50e-12} {{vdd}} "
                 f"{EDGE_START + EDGE_SPACING} {{vdd}} {EDGE_START + EDGE_SPACING + 50e-12} 0)")
    previous = "in"
    for node in CHAIN:
        lines += [f"x{node} {previous} {node} vbp vbn vdd 0 delay_cell", f"cl{node} {node} 0 1f"]
        previous = node

    runs = []
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "save " + " ".join([f"i(vdn{i}) i(vdp{i})" for i in range(len(LENGTHS))] + [
                   f"@m.x{kind}{i}.msky130_fd_pr__{kind}fet_01v8[{what}]"
                   for kind in "np" for i in range(len(LENGTHS)) for what in ("gm", "gds", "cgg")])]
    for kind, source in (("n", "vgn"), ("p", "vgp")):
        sweep = f"0 {vdd} {VGS_STEP}"
        columns = " ".join([f"i(vd{kind}{i})" for i in range(len(LENGTHS))] + [
            f"@m.x{kind}{i}.msky130_fd_pr__{kind}fet_01v8[{what}]"
            for i in range(len(LENGTHS)) for what in ("gm", "gds", "cgg")])
        control += [f"dc {source} {sweep}", f"wrdata dc_{kind}.txt {columns}", "destroy all"]

    control += ["save v(c) v(d)"]
    for i, current in enumerate(CURRENTS):
        for j, load in enumerate(LOADS):
            name = f"delay_{i}_{j}.txt"
            control += [f"alter ibias = {current}"] + [f"alter cl{node} = {max(load, 1e-3) * 1e-15:.4e}" for node in CHAIN]
            control += [f"tran 5p {last}", f"wrdata {name} v(c) v(d)", "destroy all"]
            runs.append((current, load, name))
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", runs


# RUNS

def simulate(corner):
    folder = OUTPUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    text, runs = deck(corner)
    (folder / "tables.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tables.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small",
                                         done.stdout + done.stderr, re.I | re.M):
        raise TableError(f"ngspice failed at {corner}; see {folder / 'tables.log'}")
    return folder, runs


def device_table(folder, kind, vdd):
    data = read_wrdata(folder / f"dc_{kind}.txt")
    vgs = np.abs(data["time"])
    rows = []
    for i, length in enumerate(LENGTHS):
        current = np.abs(data[f"i(vd{kind}{i})"])
        prefix = f"@m.x{kind}{i}.msky130_fd_pr__{kind}fet_01v8"
        gm = np.abs(data[f"{prefix}[gm]"])
        gds = np.abs(data[f"{prefix}[gds]"])
        cgg = np.abs(data[f"{prefix}[cgg]"])
        if not np.all(np.isfinite(current)) or current.max() <= 0:
            raise TableError(f"{folder}: {kind}fet L={length} carries no current")
        ratio = gm_over_id(vgs, current)
        for k in range(vgs.size):
            rows.append((length, vgs[k], current[k] / WIDTH, ratio[k], gm[k] / current[k],
                         gds[k] / WIDTH, cgg[k] / WIDTH, vdd / 2))
    return np.array(rows)


def stage_delays(folder, runs, vdd):
    rows = []
    for current, load, name in runs:
        try:
            data = read_wrdata(folder / name)
        except WaveformError as error:
            raise TableError(str(error)) from None
        time, into, out = data["time"], data["v(c)"], data["v(d)"]
        level = vdd / 2
        edges = []
        for n in range(2):
            after = EDGE_START + n * EDGE_SPACING
            start = crossings(time, into, level, "either", after)
            end = crossings(time, out, level, "either", after)
            if start.size == 0 or end.size == 0 or end[0] < start[0]:
                raise TableError(f"{folder / name}: stage output never switches")
            edges.append(end[0] - start[0])
        # the input rises on the first edge, so the timed output d rises
        rise, fall = edges
        rows.append((current, load, fall, rise, (fall + rise) / 2))
    return np.array(rows)


def summary(corner, delays, tables):
    """Design figures at the line's load: delays, starved share, intrinsic part and inverter drive.

    The starved share is -d ln(t) / d ln(I) at the fine current, which is ts / (t0 + ts) for a
    stage that follows t0 + ts(I) with ts inversely proportional to I.
    """
    vdd = CORNERS[corner][1]
    at_load = delays[delays[:, 1] == LINE_LOAD]
    current, delay = at_load[:, 0], at_load[:, 4]
    fine = delay[current == FINE][0]
    coarse = delay[current == COARSE][0]
    index = list(current).index(FINE)
    share = -np.log(delay[index + 1] / delay[index - 1]) / np.log(current[index + 1] / current[index - 1])
    geometry_of = cell_devices()
    drive = {}
    for kind in "np":
        chosen = tables[kind][tables[kind][:, 0] == LENGTHS[0]]
        full = np.interp(vdd, chosen[:, 1], chosen[:, 2])
        drive[kind] = full * width(geometry_of[f"in_{kind}"]) / FINE
    return (fine, coarse, coarse / fine, share, fine * (1 - share), drive["n"], drive["p"])


# OUTPUT

def write_csv(path, header, rows, formats):
    with open(path, "w") as stream:
        stream.write(",".join(header) + "\n")
        for row in rows:
            stream.write(",".join(f % value for f, value in zip(formats, row)) + "\n")


def plot_gmid(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red")
    for kind, style in (("n", "-"), ("p", "--")):
        table = tables[kind]
        for length, colour in zip(LENGTHS, colours):
            chosen = table[(table[:, 0] == length) & (table[:, 1] >= 0.2)]
            label = f"{kind}fet L={length}"
            left.plot(chosen[:, 1], chosen[:, 3], style, color=colour, lw=1, label=label)
            right.semilogy(chosen[:, 1], chosen[:, 2] * 1e6, style, color=colour, lw=1)
    left.set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V)", ylim=(0, 30))
    right.set(xlabel="|VGS| (V)", ylabel="ID/W (uA/um)", ylim=(1e-2, 1e3))
    left.legend(fontsize=6, ncol=2)
    figure.suptitle("sky130 1.8 V devices, tt, 27 C, |VDS| = 0.9 V", fontsize=9)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "gmid.png")
    plt.close(figure)


def plot_delays(delays):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    colours = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}
    for corner, table in delays.items():
        for load, style in ((LOADS[0], ":"), (LINE_LOAD, "-"), (LOADS[-1], "--")):
            chosen = table[table[:, 1] == load]
            label = corner if load == LINE_LOAD else None
            axis.plot(chosen[:, 0] * 1e6, chosen[:, 4] * 1e12, style, marker="o" if load == LINE_LOAD else None,
                      color=colours[corner], ms=3, lw=0.9, label=label)
    for current in (COARSE, FINE):
        axis.axvline(current * 1e6, color="grey", lw=0.6, ls="-.")
    axis.set(xscale="log", yscale="log", xlabel="starving current (uA)", ylabel="stage delay (ps)")
    axis.set_xticks([20, 32, 50, 100, 200, 400], labels=["20", "32", "50", "100", "200", "400"])
    axis.set_yticks([30, 50, 100, 200, 400], labels=["30", "50", "100", "200", "400"])
    axis.minorticks_off()
    axis.set_title(f"Starved stage beside {LOADS[0]:g}, {LINE_LOAD:g} (line) and {LOADS[-1]:g} fF; "
                   "coarse and fine currents marked", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "delay_table.png")
    plt.close(figure)


def build(arguments):
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
        results = dict(zip(arguments.corners, pool.map(simulate, arguments.corners)))

    device_header = ("l_um", "vgs_v", "id_per_w_a_um", "gm_id", "gm_id_device", "gds_per_w_s_um",
                     "cgg_per_w_f_um", "vds_v")
    device_formats = ("%g", "%.3f", "%.5e", "%.4f", "%.4f", "%.5e", "%.5e", "%.3f")
    delays, tt_tables, summaries = {}, {}, []
    for corner, (folder, runs) in results.items():
        vdd = CORNERS[corner][1]
        tables = {}
        for kind in "np":
            tables[kind] = device_table(folder, kind, vdd)
            write_csv(OUTPUT / f"{kind}fet_{corner}.csv", device_header, tables[kind], device_formats)
        if corner == "tt":
            tt_tables = tables
        delays[corner] = stage_delays(folder, runs, vdd)
        write_csv(OUTPUT / f"delay_{corner}.csv", ("starve_a", "load_f", "fall_s", "rise_s", "mean_s"),
                  delays[corner] * (1, 1e-15, 1, 1, 1), ("%.4e", "%.2e", "%.5e", "%.5e", "%.5e"))
        figures = summary(corner, delays[corner], tables)
        summaries.append((corner,) + figures)
        print(f"{corner}: fine {figures[0] * 1e12:.1f} ps, coarse {figures[1] * 1e12:.1f} ps, ratio {figures[2]:.2f}, "
              f"starved share {figures[3] * 100:.0f}% (t0 {figures[4] * 1e12:.1f} ps), "
              f"inverter drive {figures[5]:.1f}x (n) {figures[6]:.1f}x (p) the fine current")

    with open(OUTPUT / "delay_summary.csv", "w") as stream:
        stream.write("corner,fine_s,coarse_s,ratio,starved_share,t0_s,drive_n,drive_p\n")
        for row in summaries:
            stream.write(row[0] + "," + ",".join(f"{value:.5g}" for value in row[1:]) + "\n")

    if tt_tables:
        plot_gmid(tt_tables)
    plot_delays(delays)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    OUTPUT.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        build(arguments)
    except (TableError, WaveformError, KeyError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
