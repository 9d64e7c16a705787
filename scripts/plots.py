"""Datasheet plots from the run folders of a signoff run of kerf_tdc."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kerf import model  # noqa: E402
from kerf.line_post import LineError, figures as line_figures  # noqa: E402
from kerf.linearity import transfer_errors  # noqa: E402
from kerf.transfer_post import measure  # noqa: E402
from kerf.walk_post import RUNS as WALK_TABLES, check_log, figures as walk_figures  # noqa: E402
from kerf.waveform import WaveformError, read_wrdata  # noqa: E402

CONFIG = ROOT / "signoff" / "kerf_tdc.toml"
DEFAULT_RUN = Path("build/signoff/kerf_tdc")
DEFAULT_OUTPUT = Path("doc/plots")
SIZE = (6.4, 4.0)  # inches at 100 dpi
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}


class PlotError(RuntimeError):
    pass


# SPECIFICATION

def load_config(path=CONFIG):
    """Corners and spec rows of the configuration and the limits file it includes."""
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    rows = list(config.get("spec", []))
    corners = list(config.get("corner", []))
    if "include" in config:
        with open(ROOT / config["include"], "rb") as stream:
            limits = tomllib.load(stream)
        rows += limits.get("spec", [])
        corners += limits.get("corner", [])
    if not corners:
        raise PlotError(f"{path}: no corners")
    return {"corners": {corner["name"]: corner for corner in corners}, "rows": rows}


def spec_row(config, figure, sampled=False):
    for row in config["rows"]:
        if row.get("figure") == figure and ("samples" in row) == sampled:
            return row
    raise PlotError(f"no{' sampled' if sampled else ''} spec row on {figure}")


def window(config, figure):
    row = spec_row(config, figure)
    return row["min"], row["max"], row.get("unit", "")


# INPUTS

def transfer_points(spec, bench, corner, vdd):
    """Stop delays, codes, walk LSB and code offset of one transfer run, as its post script finds them."""
    table = read_wrdata(spec / bench / corner / "transfer.txt")
    lsb, delays, codes = measure(table, vdd / 2)
    offset, error, _ = transfer_errors(delays, codes, lsb)
    return {"lsb": lsb, "delays": np.array(delays), "codes": np.array(codes), "offset": offset, "error": error}


def line_point(spec, corner):
    values = line_figures(read_wrdata(spec / "line" / corner / "line.txt"))
    return values["lsb_fine_ps"], values["range_ratio"]


def walk_points(spec, corner, samples):
    """Fine LSB and range ratio of every mismatch sample of the walk bench at one corner."""
    points = []
    for folder in walk_folders(spec, corner, samples):
        check_log((folder / "run.log").read_text(errors="replace"))
        values = walk_figures({name: read_wrdata(folder / name) for name, _, _ in WALK_TABLES})
        points.append((values["lsb_fine_ps"], values["range_ratio"]))
    return np.array(points)


def walk_folders(spec, corner, samples):
    return [spec / "walk" / f"{corner}_sample_{sample}" for sample in range(1, samples + 1)]


def sampled_corners(config):
    """Sample count and corners of the walk bench's mismatch rows."""
    row = spec_row(config, "walk.lsb_fine_ps", sampled=True)
    return row["samples"], row.get("corners", list(config["corners"]))


def model_density(spec, corner):
    """The model's code density from the parameter file that the model bench wrote, with its own draws and seed."""
    return model.code_density(model.read_parameters(spec / "model" / corner / "model.txt"))


def inputs(spec, config, name):
    """Every file that one plot reads."""
    if name.startswith("transfer_"):
        return [spec / name / corner / "transfer.txt" for corner in config["corners"]]
    if name == "lsb_corners":
        samples, corners = sampled_corners(config)
        paths = [spec / "line" / corner / "line.txt" for corner in corners]
        for corner in corners:
            for folder in walk_folders(spec, corner, samples):
                paths += [folder / "run.log"] + [folder / table for table, _, _ in WALK_TABLES]
        return paths
    if name == "model_dnl":
        return [spec / "model" / corner / "model.txt" for corner in config["corners"]]
    raise PlotError(f"unknown plot {name}")


# PLOTS

def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": f"scripts/plots.py from {run}"})
    plt.close(figure)


def draw_transfer(runs, title):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, run in runs.items():
        delays = run["delays"] * 1e9
        span = np.array([delays.min(), delays.max()])
        colour = COLOURS.get(corner)
        axis.plot(delays, run["codes"], "o", ms=4, color=colour,
                  label=f"{corner}: LSB {run['lsb'] * 1e12:.1f} ps, offset {run['offset']:.2f}, "
                        f"max error {run['error']:.2f} LSB")
        axis.plot(span, span * 1e-9 / run["lsb"] + run["offset"], "--", lw=0.9, color=colour)
    axis.set(xlabel="stop delay, fb after ref (ns)", ylabel="code", ylim=(-0.5, 31.5), yticks=range(0, 32, 4))
    axis.set_title(f"{title}: codes (dots) and ideal code from the idle-walk LSB and offset (dashed)", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.tick_params(labelsize=8)
    return figure


def draw_lsb_corners(nominal, samples, windows):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    corners = list(nominal)
    labels = (("fine LSB (ps)", "fine LSB"), ("coarse LSB / fine LSB", "range ratio"))
    for index, (axis, (ylabel, name)) in enumerate(zip(axes, labels)):
        low, high, unit = windows[index]
        axis.axhspan(low, high, color="grey", alpha=0.12, lw=0)
        axis.axhline(low, color="grey", lw=0.8, ls="--")
        axis.axhline(high, color="grey", lw=0.8, ls="--")
        for x, corner in enumerate(corners):
            values = samples[corner][:, index]
            spread = np.linspace(-0.2, 0.2, values.size)
            axis.plot(x + spread, values, ".", ms=5, color=COLOURS.get(corner), alpha=0.7)
            axis.plot(x, nominal[corner][index], "D", ms=7, mfc="none", mew=1.5, color=COLOURS.get(corner))
        margin = 0.1 * (high - low)
        axis.set(ylabel=ylabel, xticks=range(len(corners)), xticklabels=corners, xlim=(-0.6, len(corners) - 0.4),
                 ylim=(low - margin, high + margin))
        axis.set_title(f"{name}, window {low:g} to {high:g} {unit}".rstrip(), fontsize=8)
        axis.grid(alpha=0.3, axis="y")
        axis.tick_params(labelsize=8)
    count = min(values.shape[0] for values in samples.values())
    figure.suptitle(f"Line and mirror: nominal (diamonds) and {count} mismatch samples (dots) at each corner",
                    fontsize=9)
    return figure


def draw_model_dnl(densities, limits):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for corner, density in densities.items():
        colour = COLOURS.get(corner)
        upper.plot(np.arange(1, density.dnl.size + 1), density.dnl, ".-", ms=4, lw=0.8, color=colour,
                   label=f"{corner}: LSB {density.lsb * 1e12:.1f} ps")
        lower.plot(np.arange(1, density.inl.size + 1), density.inl, ".-", ms=4, lw=0.8, color=colour)
    for axis, name, label in ((upper, "dnl", "DNL (LSB)"), (lower, "inl", "INL (LSB)")):
        limit = limits[name]
        if limit is not None:
            for level in (-limit, limit):
                axis.axhline(level, color="grey", lw=0.8, ls="--")
        axis.axhline(0, color="black", lw=0.5)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    lines = upper.get_lines()[:len(densities)]
    lower.legend(lines, [line.get_label() for line in lines], fontsize=7, ncol=3, loc="lower center")
    upper.set_title("Fine range on the model: code-density DNL by code and INL at each code's lower edge; "
                    "limits dashed", fontsize=8)
    lower.set_xlabel("code")
    lower.set_xticks(range(0, 33, 4))
    return figure


# MAIN

def transfer_plot(spec, config, bench, title):
    corners = config["corners"]
    return draw_transfer({name: transfer_points(spec, bench, name, corner["vdd"])
                          for name, corner in corners.items()}, title)


def lsb_corners_plot(spec, config):
    count, corners = sampled_corners(config)
    nominal = {corner: line_point(spec, corner) for corner in corners}
    samples = {corner: walk_points(spec, corner, count) for corner in corners}
    windows = (window(config, "line.lsb_fine_ps"), window(config, "line.range_ratio"))
    return draw_lsb_corners(nominal, samples, windows)


def model_dnl_plot(spec, config):
    limits = {}
    for name in ("dnl", "inl"):
        try:
            limits[name] = spec_row(config, f"model.{name}_max_lsb")["max"]
        except PlotError:
            limits[name] = None
    return draw_model_dnl({corner: model_density(spec, corner) for corner in config["corners"]}, limits)


PLOTS = {
    "transfer_fine": lambda spec, config: transfer_plot(spec, config, "transfer_fine", "Fine range"),
    "transfer_coarse": lambda spec, config: transfer_plot(spec, config, "transfer_coarse", "Coarse range"),
    "lsb_corners": lsb_corners_plot,
    "model_dnl": model_dnl_plot,
}


def build(run, output, names, config):
    spec = run / "spec"
    if not spec.is_dir():
        raise PlotError(f"{run}: no spec folder, so no signoff run is there")
    missing = [path for name in names for path in inputs(spec, config, name) if not path.is_file()]
    if missing:
        shown = ", ".join(str(path) for path in missing[:5])
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise PlotError(f"missing inputs: {shown}{more}")
    figures = {name: PLOTS[name](spec, config) for name in names}
    output.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        save(figure, output / f"{name}.png", run)
    return [output / f"{name}.png" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN, help="signoff run folder")
    parser.add_argument("output", nargs="?", type=Path, default=DEFAULT_OUTPUT)
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    arguments = parser.parse_args(argv)
    try:
        written = build(arguments.run, arguments.output, arguments.only, load_config())
    except (PlotError, WaveformError, LineError, ValueError, KeyError, OSError) as error:
        plt.close("all")
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
