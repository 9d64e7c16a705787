"""Join the body of each drawn metal resistor to its wire in an extracted netlist.

Magic extracts a metal resistor's body as a node of its own, joined to nothing but its
capacitors, and the ground leak that marks it floating. That capacitance belongs to the wire:
each such resistor is split into two halves of its length with the body between them, so the
body's capacitance sits at the middle of its segment. A body is matched to the one resistor
whose two terminals it couples to most.

    python layout/resistor_bodies.py build/extracted/sampler_array_nf.spice build/extracted/sampler_array_nf.spice
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

METAL_RESISTOR = re.compile(r"sky130_fd_pr__res_generic_m\d")
FLOAT_LEAK = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+1e15\s*$", re.IGNORECASE)


class BodyError(ValueError):
    pass


def metal_resistors(lines):
    """Index, name, terminals, model and sizes of every metal resistor line."""
    found = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1] in "Rr" and METAL_RESISTOR.fullmatch(fields[3]):
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if "l" not in sizes or "w" not in sizes:
                raise BodyError(f"metal resistor without w and l: {line}")
            found[fields[0]] = {"index": index, "nets": (fields[1], fields[2]), "model": fields[3], "sizes": sizes}
    return found


def couplings(lines):
    table = defaultdict(lambda: defaultdict(float))
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1] in "Cc":
            value = float(fields[3])
            table[fields[1]][fields[2]] += value
            table[fields[2]][fields[1]] += value
    return table


def join_bodies(lines):
    """The netlist's lines with every floating metal resistor body joined, and the count joined."""
    resistors = metal_resistors(lines)
    table = couplings(lines)
    leaks = {}
    for index, line in enumerate(lines):
        match = FLOAT_LEAK.match(line)
        if match:
            leaks[match[1]] = index

    owners = {}
    for body in leaks:
        near = table.get(body, {})
        scores = sorted(
            ((near[a] + near[b], name) for name, item in resistors.items()
             for a, b in [item["nets"]] if a in near and b in near),
            reverse=True,
        )
        if not scores:
            continue
        if len(scores) > 1 and scores[0][0] == scores[1][0]:
            raise BodyError(f"body {body} couples equally to {scores[0][1]} and {scores[1][1]}")
        owner = scores[0][1]
        if owner in owners.values():
            raise BodyError(f"resistor {owner} matched by two bodies")
        owners[body] = owner

    replaced, dropped = {}, set()
    for body, owner in owners.items():
        item = resistors[owner]
        a, b = item["nets"]
        half = float(item["sizes"]["l"]) / 2
        rest = " ".join(f"{key}={value}" for key, value in item["sizes"].items() if key != "l")
        replaced[item["index"]] = [
            f"{owner}a {a} {body} {item['model']} {rest} l={half:.6g}",
            f"{owner}b {body} {b} {item['model']} {rest} l={half:.6g}",
        ]
        dropped.add(leaks[body])

    out = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        out.extend(replaced.get(index, [line]))
    return out, len(owners)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: resistor_bodies.py NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        lines, joined = join_bodies(source.read_text().splitlines())
    except (OSError, BodyError) as error:
        print(f"resistor_bodies: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(lines) + "\n")
    print(f"resistor_bodies: {joined} metal resistor bodies joined, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
