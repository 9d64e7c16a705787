"""Crossing runs (make crossings): wire-scaled netlists, and doc/crossings.rst from the runs' tables.

    python scripts/crossings.py wires 0.90 1.10   write build/wires/SCALE for crossings/wires.toml
    python scripts/crossings.py                   write doc/crossings.rst
"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "kerf_tdc.toml"
RUNS = ROOT / "build" / "crossings"
OUTPUT = ROOT / "doc" / "crossings.rst"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
EXTRACTED = Path("build") / "extracted" / "tdc_line_nf.spice"
WIRES = Path("build") / "wires"
WIRE_SCALES = ("0.90", "1.00", "1.10")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class CrossingError(ValueError):
    pass


# WIRE CAPACITANCE

def spice_value(text):
    """A SPICE number such as 1.43f, 20f or 6.198e-16, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise CrossingError(f"not a capacitance: {text}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def scale_capacitors(text, scale, estimated_only):
    """The netlist with its wire capacitors scaled, and how many there were.

    Estimated wires are the cw_ capacitors of the cells and benches. In an extracted netlist every
    capacitor element is wire.
    """
    lines, count = [], 0
    for line in text.split("\n"):
        body, comment = (line.split("$", 1) + [None])[:2]
        fields = body.split()
        name = fields[0].lower() if fields else ""
        wanted = name.startswith("cw_") if estimated_only else name.startswith("c")
        if wanted:
            if len(fields) != 4:
                raise CrossingError(f"capacitor with other than two nodes and a value: {line}")
            fields[3] = f"{spice_value(fields[3]) * scale:.6g}"
            line = " ".join(fields) + (f" ${comment}" if comment is not None else "")
            count += 1
        lines.append(line)
    return "\n".join(lines), count


def write_wire_copy(scale, root=ROOT):
    """Cells, benches and extracted line with every wire capacitance times scale, under build/wires."""
    target = root / WIRES / scale
    factor = float(scale)
    estimated = 0
    for folder, patterns in (("cells", ("*.spice",)), ("benches", ("*.sp", "*.inc"))):
        for pattern in patterns:
            for source in (root / folder).rglob(pattern):
                text, count = scale_capacitors(source.read_text(), factor, estimated_only=True)
                copy = target / source.relative_to(root)
                copy.parent.mkdir(parents=True, exist_ok=True)
                copy.write_text(text)
                estimated += count
    extracted_path = root / EXTRACTED
    if not extracted_path.is_file():
        raise CrossingError(f"{EXTRACTED}: missing, run make extract")
    text, extracted = scale_capacitors(extracted_path.read_text(), factor, estimated_only=False)
    if not estimated or not extracted:
        raise CrossingError(f"found {estimated} estimated and {extracted} extracted wire capacitors")
    (target / EXTRACTED.name).write_text(text)
    return estimated, extracted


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


def wire_table(runs):
    """One row a figure, one value a wire scale, from the wire runs' tables in scale order."""
    names, values = [], {}
    for scale, rows in runs:
        for row in rows:
            if row["Row"] not in values:
                names.append(row["Row"])
                values[row["Row"]] = {"limit": f"{row['Limit']} {row['Unit']}".rstrip()}
            values[row["Row"]][scale] = f"{row['Worst']} ({row['Status'].split()[0]})"
    missing = [name for name in names for scale, _ in runs if scale not in values[name]]
    if missing:
        raise CrossingError(f"wire runs differ in their rows: {', '.join(sorted(set(missing)))}")
    return names, values


def render(tables, wire_runs, commit):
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
    names, values = wire_table(wire_runs)
    title = "Wire capacitance (tt, 1.80 V, 27 C)"
    lines += [
        title, "-" * len(title), "",
        "The kit gives Magic no interconnect corners, so we assume that every wire capacitance can",
        "be 10% below or above its extracted or estimated value. ``crossings/wires.toml`` runs the",
        "``line`` and ``walk`` benches at tt on copies of the cells, benches and extracted line in",
        "which every capacitor of the extracted line, every estimated ``cw_`` wire load and the",
        "spine's capacitance are scaled together. The 1.00 copy checks that the copies reproduce",
        "the nominal design.",
        "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Row", "     - Limit"] + [f"     - Wire C × {scale}" for scale, _ in wire_runs]
    for name in names:
        lines += [f"   * - {name}", f"     - {values[name]['limit']}"]
        lines += [f"     - {values[name][scale]}" for scale, _ in wire_runs]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["wires"]:
            if len(argv) < 2:
                raise CrossingError("usage: crossings.py wires SCALE ...")
            for scale in argv[1:]:
                estimated, extracted = write_wire_copy(scale)
                print(f"crossings: {WIRES / scale}, {estimated} estimated and {extracted} extracted "
                      f"wire capacitors times {scale}")
            return 0
        tables = [(corner, read_table(RUNS / corner["name"] / "spec" / "table.md"))
                  for corner in corners()]
        wire_runs = [(scale, read_table(RUNS / f"wires_{scale}" / "spec" / "table.md"))
                     for scale in WIRE_SCALES]
        text = render(tables, wire_runs, revision())
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    missed = sum(1 for _, rows in tables + wire_runs for row in rows if not row["Status"].startswith("met"))
    print(f"crossings: {OUTPUT.relative_to(ROOT)} written, {missed} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
