"""Write doc/crossings.rst from the tables of the crossing runs (make crossings)."""

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "kerf_tdc.toml"
RUNS = ROOT / "build" / "crossings"
OUTPUT = ROOT / "doc" / "crossings.rst"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingError(ValueError):
    pass


def corners():
    config = tomllib.loads(CONFIG.read_text())
    return config["corner"]


def read_table(path):
    """Rows of a table.md that signoff sim leaves: one dict a row."""
    if not path.is_file():
        raise CrossingError(f"{path}: no table, so that run did not finish")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CrossingError(f"{path}: no rows")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != HEADER:
        raise CrossingError(f"{path}: unexpected header {cells[0]}")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(HEADER):
            raise CrossingError(f"{path}:{number}: {len(row)} cells")
        rows.append(dict(zip(HEADER, row)))
    return rows


def describe(corner):
    passives = f", R and C {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C{passives}"


def revision():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def render(tables, commit):
    lines = [
        "Crossing runs",
        "=============",
        "",
        "We run each block's shortest bench once, outside CI, at the corners that cross the",
        "specification's ranges: slow and hot, fast and cold, fast and hot at low supply, the",
        "skewed processes, and typical transistors with the passives at either end. The walk runs",
        "without mismatch here. Every figure below is from the schematic samplers and conditioner,",
        f"with the line as the models configuration simulates it, from ``make crossings`` on revision {commit}.",
        "",
        "This file is written by ``scripts/crossings.py`` from the runs' own tables.",
        "",
    ]
    for corner, rows in tables:
        title = f"{corner['name']} ({describe(corner)})"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Limit", "     - Value", "     - Status"]
        for row in rows:
            lines += [f"   * - {row['Row']}", f"     - {row['Limit']} {row['Unit']}".rstrip(),
                      f"     - {row['Worst']}", f"     - {row['Status']}"]
        lines.append("")
    return "\n".join(lines)


def main():
    try:
        tables = [(corner, read_table(RUNS / corner["name"] / "spec" / "table.md"))
                  for corner in corners()]
    except (CrossingError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(render(tables, revision()))
    missed = sum(1 for _, rows in tables for row in rows if not row["Status"].startswith("met"))
    print(f"crossings: {OUTPUT.relative_to(ROOT)} written, {missed} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
