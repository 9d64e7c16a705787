"""Tap timing of the line bench: LSBs, range ratio, full scale, coarse line delay and bias settling."""

import sys

import numpy as np

from kerf.encoder import TAPS
from kerf.linearity import mean_spacing, monotonic_steps
from kerf.waveform import WaveformError, crossings, first_crossing, print_figures, read_wrdata, run_folder

WALKS = (  # name, rising start edge, samplers evaluating
    ("fine_rise", True, False),
    ("fine_fall", False, False),
    ("coarse_rise", True, False),
    ("coarse_eval_fall", False, True),
    ("coarse_eval_rise", True, True),
)
SETTLE_CHECK = 80e-9  # after a range change
SETTLE_FINAL = 140e-9


class LineError(ValueError):
    pass


def tap_direction(tap, start_rising):
    """Odd taps follow the start edge, even taps oppose it."""
    return "rise" if (tap % 2 == 1) == start_rising else "fall"


def walk(table, level, edge_time, until, start_rising):
    """Tap crossings and the 34-stage delay of one edge walk."""
    time = table["time"]
    chosen = (time >= edge_time) & (time <= until)
    if np.count_nonzero(chosen) < 2:
        raise LineError(f"no samples between {edge_time:.4g} s and {until:.4g} s")
    window = time[chosen]
    taps = []
    for tap in range(1, TAPS + 1):
        signal = table[f"v(d{tap})"][chosen]
        taps.append(first_crossing(window, signal, level, tap_direction(tap, start_rising), edge_time, f"d{tap}"))
    end = first_crossing(window, table["v(xline.dend)"][chosen], level, "rise" if start_rising else "fall",
                         edge_time, "end dummy output")
    return np.array(taps), end - edge_time


def start_edges(table, level):
    edges = crossings(table["time"], table["v(start)"], level)
    if edges.size != len(WALKS):
        raise LineError(f"start has {edges.size} edges, expected {len(WALKS)}")
    return edges


def settling(table, level):
    """Largest bias error 80 ns after a range change, against its value 140 ns after."""
    time = table["time"]
    changes = crossings(time, table["v(range)"], level)
    if changes.size != 2:
        raise LineError(f"range has {changes.size} edges, expected 2")
    if time[-1] < changes[-1] + SETTLE_FINAL:
        raise LineError(f"table ends at {time[-1]:.4g} s, before the bias has settled")
    errors = {}
    for node in ("vbn", "vbp"):
        signal = table[f"v(xline.{node})"]
        worst = 0.0
        for change in changes:
            check, final = np.interp([change + SETTLE_CHECK, change + SETTLE_FINAL], time, signal)
            worst = max(worst, abs(check - final))
        errors[node] = worst
    return errors, changes


def supply_level(table):
    """Half the supply, the level at which every tap is timed."""
    vdd = float(np.median(table["v(vdd)"]))
    if not 1.0 < vdd < 2.5:
        raise LineError(f"supply reads {vdd:.3g} V")
    return vdd / 2


def figures(table):
    level = supply_level(table)
    edges = start_edges(table, level)
    errors, changes = settling(table, level)
    if not changes[0] < edges[2] or not edges[-1] < changes[1]:
        raise LineError("coarse walks do not lie between the range changes")

    boundaries = np.sort(np.concatenate([edges, changes, [table["time"][-1]]]))
    results = {}
    for edge, (name, rising, evaluating) in zip(edges, WALKS):
        start_high = np.interp(edge + 1e-9, table["time"], table["v(start)"]) > level
        clock_high = np.interp(edge, table["time"], table["v(sclk)"]) > level
        if start_high != rising or clock_high != evaluating:
            raise LineError(f"start or sampler clock is the wrong way round for the {name} walk")
        results[name] = walk(table, level, edge, boundaries[boundaries > edge][0], rising)

    fine, _ = results["fine_rise"]
    coarse, _ = results["coarse_rise"]
    spacing = np.diff(fine)
    lsb_fine = mean_spacing(fine)
    lsb_coarse = mean_spacing(coarse)
    fine_fall, _ = results["fine_fall"]
    evaluating, _ = results["coarse_eval_rise"]

    values = {
        "lsb_fine_ps": lsb_fine * 1e12,
        "lsb_coarse_ps": lsb_coarse * 1e12,
        "range_ratio": lsb_coarse / lsb_fine,
        "full_scale_ns": (fine[-1] - fine[0]) * 1e9,
        "full_scale_lsb": monotonic_steps(fine),
        "coarse_line_ns": max(results["coarse_eval_rise"][1], results["coarse_eval_fall"][1]) * 1e9,
        "coarse_line_idle_ns": results["coarse_rise"][1] * 1e9,
        "lsb_fine_fall_ps": mean_spacing(fine_fall) * 1e12,
        "lsb_coarse_eval_ps": mean_spacing(evaluating) * 1e12,
        "spacing_spread_pct": np.std(spacing) / np.mean(spacing) * 100,
        "spacing_min_ps": spacing.min() * 1e12,
        "spacing_max_ps": spacing.max() * 1e12,
        "vbn_settle_mv": errors["vbn"] * 1e3,
        "vbp_settle_mv": errors["vbp"] * 1e3,
        "ibias_pin_v": float(np.interp(edges[0], table["time"], table["v(ibias_pin)"])),
    }
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        values = figures(read_wrdata(folder / "line.txt"))
    except (WaveformError, LineError, KeyError) as error:
        print(f"line_post: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
