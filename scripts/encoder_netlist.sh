#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
work="$root/build/netlist/work"
cells="$work/cells"
netlist="$root/build/netlist/tdc_encoder.spice"

mkdir -p "$work"
rm -rf "$netlist" "$work/tdc_encoder.v" "$work/tdc_encoder.cdl" "$work/tdc_encoder.spef" "$cells"

# SYNTHESIS
# The stock flow's own synthesis step, with the flow's settings, so that the simulated gates are
# the ones that the flow places.
flow_work="$work/flow"
rm -rf "$flow_work"
mkdir -p "$flow_work"
if ! (cd "$flow_work" && PROJECT_ROOT="$root" WORK_HOME="$flow_work" NUM_CORES=1 TMPDIR=/tmp \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" synth > synth.log 2>&1); then
  tail -n 20 "$flow_work/synth.log" >&2
  exit 1
fi
cp "$flow_work/results/sky130hd/tdc_encoder/base/1_2_yosys.v" "$work/tdc_encoder.v"

# SUPPLY CONNECTION AND CDL
if ! ENCODER_VERILOG="$work/tdc_encoder.v" ENCODER_CDL="$work/tdc_encoder.cdl" \
  openroad -exit -no_init -no_splash -log "$work/openroad.log" "$root/scripts/encoder_cdl.tcl" >/dev/null; then
  tail -n 20 "$work/openroad.log" >&2
  exit 1
fi

# WIRE LOADS
# Each net's wire as placed by OpenROAD, from the placement alone (scripts/encoder_wires.tcl).
if ! ENCODER_VERILOG="$work/tdc_encoder.v" ENCODER_SPEF="$work/tdc_encoder.spef" \
  openroad -exit -no_init -no_splash -log "$work/wires.log" "$root/scripts/encoder_wires.tcl" >/dev/null; then
  tail -n 20 "$work/wires.log" >&2
  exit 1
fi

# KIT CELLS AS DRAWN
# Magic extracts each kit cell that the encoder uses from the kit's own layout, with its
# junction areas and the capacitance of its internal wiring.
masters=$(awk '/^\+/ {line = line " " substr($0, 2); next}
  {if (line ~ /^[Xx]/) {n = split(line, f); print f[n]} line = $0}
  END {if (line ~ /^[Xx]/) {n = split(line, f); print f[n]}}' "$work/tdc_encoder.cdl" | sort -u)
if ! signoff extract "$root/signoff/tdc_line.toml" $masters --to "$cells" --out "$work/extract" > "$work/extract.log" 2>&1; then
  tail -n 20 "$work/extract.log" >&2
  exit 1
fi

# SPICE SUBCIRCUIT
python3 - "$work/tdc_encoder.cdl" "$kit/spice/sky130_fd_sc_hd.spice" "$work/tdc_encoder.spef" "$cells" "$netlist" <<'PYTHON'
import os
import re
import sys

cdl_path, kit_path, spef_path, cells_dir, out_path = sys.argv[1:]


def logical_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


kit_pins = {}
for line in logical_lines(kit_path):
    fields = line.split()
    if fields and fields[0].lower() == ".subckt":
        kit_pins[fields[1]] = fields[2:]


def rename(net):
    net = net.replace("\\", "")
    bit = re.fullmatch(r"therm\[(\d+)\]", net)
    if bit:
        return f"t{bit.group(1)}"
    bit = re.fullmatch(r"code\[(\d)\]", net)
    if bit:
        return f"code{bit.group(1)}"
    if "[" in net:
        return net.replace("[", "_").replace("]", "_")
    return net


ports = ["clk", "rst_n"] + [f"t{i}" for i in range(1, 33)] + [f"code{i}" for i in range(5)] + ["over", "vdd", "vss"]
def local(master):
    return "enc_" + master.removeprefix("sky130_fd_sc_hd__")


header = None
body = []
masters = set()
for line in logical_lines(cdl_path):
    fields = line.split()
    if not fields or fields[0].startswith("*"):
        continue
    keyword = fields[0].lower()
    if keyword == ".subckt":
        header = [rename(net) for net in fields[2:]]
    elif keyword == ".ends":
        continue
    elif keyword.startswith("x"):
        master = fields[-1]
        if not master.startswith("sky130_fd_sc_hd__") or master not in kit_pins:
            sys.exit(f"encoder netlist: {fields[0]} is not a kit cell ({master})")
        if len(fields) - 2 != len(kit_pins[master]):
            sys.exit(f"encoder netlist: {fields[0]} has {len(fields) - 2} pins, {master} has {len(kit_pins[master])}")
        masters.add(master)
        name = re.sub(r"[^A-Za-z0-9_]", "_", fields[0])
        body.append(" ".join([name] + [rename(net) for net in fields[1:-1]] + [local(master)]))
    else:
        sys.exit(f"encoder netlist: unexpected line: {line}")

if header is None or sorted(header + ["vdd", "vss"]) != sorted(ports):
    sys.exit(f"encoder netlist: CDL ports {header} do not match {ports}")
if not body:
    sys.exit("encoder netlist: no instances")

# Wire capacitance of each net, the total of its D_NET in the SPEF
names = {}
wires = {}
section = None
for line in logical_lines(spef_path):
    fields = line.split()
    if not fields:
        continue
    if fields[0].startswith("*") and not fields[0][1:].isdigit():
        section = fields[0]
    if section == "*NAME_MAP" and fields[0].startswith("*") and len(fields) == 2:
        names[fields[0]] = fields[1]
    elif fields[0] == "*D_NET":
        net = names.get(fields[1], fields[1]).replace("\\", "")
        wires[rename(net)] = float(fields[2]) * 1e3
nets = {net for line in body for net in line.split()[1:-1]}
unknown = sorted(set(wires) - nets - set(ports))
if unknown or not wires:
    sys.exit(f"encoder netlist: SPEF nets not in the netlist: {unknown[:5]}" if unknown else "encoder netlist: no nets in the SPEF")

# Each kit cell as Magic extracted it, under the name that the instances use
cells = {}
for master in sorted(masters):
    lines = logical_lines(os.path.join(cells_dir, master + ".spice"))
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckt) != 1 or subckt[0].split()[1] != master or subckt[0].split()[2:] != kit_pins[master]:
        sys.exit(f"encoder netlist: the extracted {master} does not have the kit's ports")
    text = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() in (".subckt", ".ends"):
            fields[1] = local(master)
        text.append(" ".join(fields))
    cells[master] = text

with open(out_path, "w") as out:
    out.write("* Generated by scripts/encoder_netlist.sh from rtl/tdc_encoder.sv, do not edit\n")
    out.write("* with scripts/encoder_wires.tcl (wire loads) and Magic's extraction of the kit's cell layouts\n")
    out.write(".subckt tdc_encoder " + " ".join(ports) + "\n")
    for line in body:
        out.write(line + "\n")
    out.write("* wire loads from the placement\n")
    for net in sorted(wires):
        out.write(f"cw_{net} {net} vss {wires[net]:.3f}f\n")
    out.write(".ends tdc_encoder\n")
    for master in sorted(cells):
        out.write(f"\n* {master} as Magic extracts it from the kit's layout\n")
        for line in cells[master]:
            out.write(line + "\n")
print(f"{out_path}: {len(body)} kit cells of {len(cells)} kinds, extracted; {len(wires)} wire loads, {sum(wires.values()):.1f} fF")
PYTHON
