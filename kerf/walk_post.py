"""Fine LSB, range ratio and coarse line delay of the walk bench, one mismatch sample."""

import sys

import numpy as np

from kerf.line_post import LineError, supply_level, walk
from kerf.linearity import mean_spacing
from kerf.waveform import WaveformError, crossings, print_figures, read_wrdata, run_folder

RUNS = (  # table, range high, walks as (name, rising start edge, samplers evaluating)
    ("walk_fine.txt", False, (("fine_rise", True, False),)),
    ("walk_coarse.txt", True, (("coarse_rise", True, False),
                               ("coarse_eval_fall", False, True),
                               ("coarse_eval_rise", True, True))),
)
QUIET = 0.5e-9  # before the first start edge
BIAS_DRIFT = 1e-3  # largest move of vbn or vbp before the first start edge

# ngspice falls back to a transient operating point when the DC one fails, and says so only here
FALLBACK = "transient op"


def check_log(text):
    if FALLBACK in text.lower():
        raise LineError("the operating point failed and ngspice fell back to a transient one")


def run_walks(table, range_high, plan):
    """Tap crossings and line delays of each walk in one transient run."""
    level = supply_level(table)
    time = table["time"]
    if (np.median(table["v(range)"]) > level) != range_high:
        raise LineError(f"range is {'low' if range_high else 'high'} in the {plan[0][0]} run")

    edges = crossings(time, table["v(start)"], level)
    if edges.size != len(plan):
        raise LineError(f"start has {edges.size} edges, expected {len(plan)}")
    quiet = (time >= edges[0] - 2 * QUIET) & (time <= edges[0] - QUIET)
    if np.count_nonzero(quiet) < 2:
        raise LineError("no samples before the first start edge")
    for node in ("vbn", "vbp"):
        signal = table[f"v(xline.{node})"]
        drift = abs(signal[0] - signal[quiet][-1])
        if drift > BIAS_DRIFT:
            raise LineError(f"{node} moves {drift * 1e3:.3g} mV before the first walk, so it did not "
                            "start from its operating point")

    boundaries = np.append(edges[1:], time[-1])
    results = {}
    for edge, until, (name, rising, evaluating) in zip(edges, boundaries, plan):
        start_high = np.interp(edge + 1e-9, time, table["v(start)"]) > level
        clock_high = np.interp(edge, time, table["v(sclk)"]) > level
        if start_high != rising or clock_high != evaluating:
            raise LineError(f"start or sampler clock is the wrong way round for the {name} walk")
        results[name] = walk(table, level, edge, until, rising)
    return results


def figures(tables):
    results = {}
    for name, range_high, plan in RUNS:
        results.update(run_walks(tables[name], range_high, plan))

    fine, _ = results["fine_rise"]
    coarse, coarse_line_idle = results["coarse_rise"]
    lsb_fine = mean_spacing(fine)
    lsb_coarse = mean_spacing(coarse)
    evaluating = max(results["coarse_eval_rise"][1], results["coarse_eval_fall"][1])
    return {
        "lsb_fine_ps": lsb_fine * 1e12,
        "lsb_coarse_ps": lsb_coarse * 1e12,
        "range_ratio": lsb_coarse / lsb_fine,
        "coarse_line_ns": evaluating * 1e9,
        "coarse_line_idle_ns": coarse_line_idle * 1e9,
        "lsb_coarse_eval_ps": mean_spacing(results["coarse_eval_rise"][0]) * 1e12,
        "vbn_fine_v": float(tables["walk_fine.txt"]["v(xline.vbn)"][0]),
        "vbp_fine_v": float(tables["walk_fine.txt"]["v(xline.vbp)"][0]),
        "vbn_coarse_v": float(tables["walk_coarse.txt"]["v(xline.vbn)"][0]),
        "vbp_coarse_v": float(tables["walk_coarse.txt"]["v(xline.vbp)"][0]),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise LineError(f"{log}: no simulator log")
        check_log(log.read_text(errors="replace"))
        tables = {name: read_wrdata(folder / name) for name, _, _ in RUNS}
        values = figures(tables)
    except (WaveformError, LineError, KeyError) as error:
        print(f"walk_post: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
