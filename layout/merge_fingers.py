"""Merge the parallel fingers of Magic's extracted netlist into multi-finger devices.

Magic writes one BSIM instance for each drawn finger, so the line's 4,800 fingers would cost
every bench about twelve times its simulation time. Fingers of one model, length and width on
the same gate, bulk and pair of diffusion nets become one instance with nf fingers, their
widths, areas and perimeters summed. Every capacitor and other element is kept as it is.

    python layout/merge_fingers.py build/magic/tdc_line.spice build/extracted/tdc_line_nf.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def number(text):
    """A size in the kit's units (um, um²), where Magic writes k for a thousand."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(k?)", text.lower())
    if not match:
        raise MergeError(f"not a size: {text}")
    return float(match[1]) * (1e3 if match[2] else 1.0)


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or not MOS.fullmatch(fields[5]):
        return None
    values = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unexpected field {field!r} in: {line}")
        key, value = field.split("=", 1)
        values[key.lower()] = number(value)
    missing = [key for key in ("w", "l", *SUMMED) if key not in values]
    if missing:
        raise MergeError(f"{', '.join(missing)} missing in: {line}")
    if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
        raise MergeError(f"already merged: {line}")
    drain, gate, source, bulk, model = fields[1:6]
    return {"nets": (drain, gate, source, bulk), "model": model, "values": values}


def merge(lines):
    """The netlist's lines with the fingers of each device merged; the subcircuit keeps its order."""
    groups, others, fingers = {}, [], 0
    for line in lines:
        device = line.startswith(("X", "x")) and parse_mos(line)
        if not device:
            others.append(line)
            continue
        fingers += 1
        drain, gate, source, bulk = device["nets"]
        values = device["values"]
        key = (device["model"], gate, bulk, round(values["l"], 6), round(values["w"], 6),
               tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"nets": device["nets"], "count": 0, **{name: 0.0 for name in SUMMED}}
        group = groups[key]
        group["count"] += 1
        for name in SUMMED:
            group[name] += values[name]
    starts = [n for n, line in enumerate(others) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise MergeError(f"expected one .subckt, found {len(starts)}")
    if not fingers:
        raise MergeError("no transistor found")
    devices = []
    for index, (key, group) in enumerate(groups.items()):
        model, _, _, length, width, _ = key
        drain, gate, source, bulk = group["nets"]
        count = group["count"]
        sums = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                       f"w={width * count:.6g} l={length:.6g} nf={count} {sums}")
    at = starts[0] + 1
    return others[:at] + devices + others[at:], fingers, len(devices)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        lines, fingers, devices = merge(source.read_text().splitlines())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
