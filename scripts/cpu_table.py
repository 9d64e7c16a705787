"""Core-minutes of each bench in the signoff run folders, for the README's CPU table.

Every run is one single-threaded simulator or a command that runs one tool at a time, so the
time from its deck (or command line) being written to its log's last line is taken as its CPU
time. That holds while no more runs start than there are cores, as signoff arranges.
"""

import sys
from collections import defaultdict
from pathlib import Path


RUNS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))  # first and last file written


def run_minutes(start, last):
    log = start.with_name(last)
    if not log.is_file():
        raise ValueError(f"{start}: no {last} beside it")
    return max(log.stat().st_mtime - start.stat().st_mtime, 0.0) / 60


def bench_of(deck, root):
    """The bench folder's name, prefixed by the fault's where a planted fault ran it."""
    parts = deck.relative_to(root).parts
    if "spec" not in parts:
        raise ValueError(f"{deck}: not under a spec folder")
    at = parts.index("spec")
    if at + 2 >= len(parts):
        raise ValueError(f"{deck}: no bench folder")
    prefix = "/".join(parts[:at])
    return f"{prefix}:{parts[at + 1]}" if prefix else parts[at + 1]


def table(root):
    minutes, runs = defaultdict(float), defaultdict(int)
    for first, last in RUNS:
        for start in sorted(Path(root).rglob(first)):
            name = bench_of(start, Path(root))
            minutes[name] += run_minutes(start, last)
            runs[name] += 1
    if not minutes:
        raise ValueError(f"{root}: no runs found")
    return minutes, runs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: cpu_table.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        minutes, runs = table(argv[0])
    except (OSError, ValueError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    for name in sorted(minutes, key=minutes.get, reverse=True):
        print(f"| {name} | {runs[name]} | {minutes[name]:.1f} |")
    print(f"| all | {sum(runs.values())} | {sum(minutes.values()):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
