import argparse
import pathlib

import gdstk

from strongarm_ff import PINS, SLICE_HEIGHT, SLICE_WIDTH, draw_slice
from tdc_line import (
    CAPM, CONTACT, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET4, NPC, NSDM,
    NWELL, POLY, PSDM, SLICE_PITCH, SOURCE_LINE, TAP, VIA1, VIA2, VIA3, box, capacitor, finger_row,
    label, line, square, supply_stack, via1, via2, via3, via_array,
)

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "sampler_array.gds"
LINE_GDS = ROOT / "build" / "gds" / "tdc_line.gds"
PNG = ROOT / "doc" / "plots" / "core_layout.png"

# LAYERS
MET4_RESISTOR = (71, 13)
POLY_RESISTOR = (66, 13)
HIGH_RESISTANCE = (86, 20)

# FLOORPLAN
# Slice k sits under the line's tap d_k, so its centre is at (k + 1) * 10.2 + 0.45.
FIRST_SLICE_X = 0.45 + SLICE_PITCH - SLICE_WIDTH / 2
SLICES = 34  # end dummies at 0 and 33
BOTTOM = -SLICE_HEIGHT
CENTRE = SLICE_WIDTH / 2
VSS_RAIL = (-2.0, 0.0)
VDD_RAIL = (BOTTOM, BOTTOM + 2.0)
# Beside the slices the vss rail stays 0.3 um under the line's. Merged with it, the rail would be
# 4 um wide, and the mirror's lines above it would need 0.28 um from wide metal (met1.3b).
DRIVER_VSS_RAIL = (VSS_RAIL[0] - 0.3, VSS_RAIL[1] - 0.3)
# The driver's rows need 21.2 um between its rails, more than a slice, so its vdd rail runs lower
# and a bridge joins it to the slices' vdd rail.
DRIVER_BOTTOM = min(BOTTOM, -21.2)
DRIVER_VDD_RAIL = (DRIVER_BOTTOM, DRIVER_BOTTOM + 2.0)
TAP_VIA_Y = -0.5  # via2 of each tap wire, just under the array's top edge
INPUT_Y = BOTTOM + PINS["inp"][1]
CLOCK_Y = BOTTOM + PINS["clk"][1]
SPINE_WIDTH = 2.0
VREF_WIDTH = 0.4
# The vref track runs just under the input jogs and the spine 2.5 um under the clock pins, so
# neither crosses a tap wire. With the spine at the clock pins' height, 0.3 um from the track,
# the spine coupled 31.5 fF into vref.
VREF_Y = INPUT_Y - 0.2 - 0.125 - VREF_WIDTH / 2
SPINE_Y = CLOCK_Y - 2.5
# A vss met4 line between the two takes the spine's remaining 10 fF off vref. The end dummies'
# ties hold it at vss.
SHIELD_Y = round((SPINE_Y + SPINE_WIDTH / 2 + VREF_Y - VREF_WIDTH / 2) / 2, 2)
SHIELD_WIDTH = 0.4
SPINE_JOINT = 0.8  # unmarked met4 around each drop, where Magic puts a segment's terminal
Q_Y = BOTTOM - 1.0

# CLOCK DRIVER
# Stages of cells/clock_driver.spice, input first: (NMOS finger width, PMOS finger width, fingers).
# Stage 2 is drawn as two fingers a device, so that its PMOS fits beside the others.
STAGES = [(0.65, 1.3, 1), (3.0, 6.0, 2), (1.25, 2.5, 32), (4.25, 8.5, 32)]
STAGE_GAP = 2.0
DRIVER_RIGHT = 2.5  # the driver's n-well stays 1.27 um from the first dummy's
DRAIN_BAR = 0.8  # the stage 4 drain lines are widened away from their rows

# REFERENCE
# The kit's res_high_po_0p35 as Magic's generator draws it, along u with v across, in um from
# the end of the resistor body: (layer, u0, u1, v half width).
RESISTOR_LENGTH = 49.2
RESISTOR_BODY = [
    (PSDM, -2.19, 0.285), (HIGH_RESISTANCE, -2.28, 0.635), (POLY, -2.08, 0.175), (NPC, -2.175, 0.27),
]
RESISTOR_HEAD = [(LICON, 0.0, 2.0, 0.095), (LI, -0.08, 2.08, 0.175), (MET1, -0.055, 2.05, 0.125)]
RESISTOR_MCON = [0.095 + 0.36 * i for i in range(6)]
REFERENCE_X = FIRST_SLICE_X + SLICES * SLICE_PITCH + 1.15
CAPACITOR_SIDE = 30.0
CAPACITOR_Y = -31.0
UPPER_RESISTOR_Y = -34.0
LOWER_RESISTOR_Y = -36.5


def slice_x(k):
    return FIRST_SLICE_X + k * SLICE_PITCH


# TAP WIRES AND DROPS
def tap_wire(cell, k):
    """Met2 from the line's strap, met3 down the slice centre, a jog onto inp (odd k) or inn."""
    x = slice_x(k) + CENTRE
    pin_x = slice_x(k) + PINS["inp" if k % 2 else "inn"][0]
    box(cell, MET2, x - 0.15, TAP_VIA_Y, x + 0.15, 0.3)
    via2(cell, x, TAP_VIA_Y)
    box(cell, MET3, x - 0.2, INPUT_Y - 0.2, x + 0.2, TAP_VIA_Y)
    box(cell, MET3, x, INPUT_Y - 0.2, pin_x, INPUT_Y + 0.2)
    via2(cell, pin_x, INPUT_Y)
    label(cell, MET2_LABEL, f"d{k}", x, 0.15)


def vref_drop(cell, k):
    x = slice_x(k) + PINS["inn" if k % 2 else "inp"][0]
    via3(cell, x, VREF_Y)
    box(cell, MET3, x - 0.2, VREF_Y, x + 0.2, INPUT_Y)
    via2(cell, x, INPUT_Y)
    return x


def clock_drop(cell, k):
    x = slice_x(k) + PINS["clk"][0]
    via2(cell, x, CLOCK_Y)
    box(cell, MET3, x - 0.2, SPINE_Y, x + 0.2, CLOCK_Y)
    via3(cell, x, SPINE_Y)


def dummy_ties(cell, k):
    """An end dummy's inputs and clock, and the shield, on the vss rail where a tap wire would run."""
    x = slice_x(k) + CENTRE
    via1(cell, x, sum(VSS_RAIL) / 2)
    box(cell, MET2, x - 0.15, sum(VSS_RAIL) / 2, x + 0.15, TAP_VIA_Y)
    via2(cell, x, TAP_VIA_Y)
    box(cell, MET3, x - 0.2, min(SHIELD_Y, CLOCK_Y - 0.2), x + 0.2, TAP_VIA_Y)
    via3(cell, x, SHIELD_Y)
    for name in ("inp", "inn"):
        pin_x = slice_x(k) + PINS[name][0]
        box(cell, MET3, x, INPUT_Y - 0.2, pin_x, INPUT_Y + 0.2)
        via2(cell, pin_x, INPUT_Y)
    clock_x = slice_x(k) + PINS["clk"][0]
    box(cell, MET3, x, CLOCK_Y - 0.2, clock_x, CLOCK_Y + 0.2)
    via2(cell, clock_x, CLOCK_Y)


def output(cell, k):
    x = slice_x(k) + PINS["q"][0]
    box(cell, MET2, x - 0.15, Q_Y, x + 0.15, BOTTOM + 0.3)
    label(cell, MET2_LABEL, f"q{k}", x, Q_Y + 0.15)


# SPINE
def spine(cell, start):
    """Met4 from the driver to the last drop, with a kit metal4 resistor between each two drops."""
    drops = [slice_x(k) + PINS["clk"][0] for k in range(33)]
    low, high = SPINE_Y - SPINE_WIDTH / 2, SPINE_Y + SPINE_WIDTH / 2
    box(cell, MET4, start, low, drops[-1] + SPINE_JOINT / 2, high)
    for left, right in zip(drops, drops[1:]):
        box(cell, MET4_RESISTOR, left + SPINE_JOINT / 2, low, right - SPINE_JOINT / 2, high)


# CLOCK DRIVER
def rail_taps(cell, x0, x1, centre, implant):
    box(cell, TAP, x0 + 0.5, centre - 0.4, x1 - 0.5, centre + 0.4)
    box(cell, implant, x0 + 0.375, centre - 0.525, x1 - 0.375, centre + 0.525)
    box(cell, LI, x0 + 0.6, centre - 0.165, x1 - 0.6, centre + 0.165)
    for i in range(int((x1 - x0 - 1.4) // 0.5)):
        square(cell, LICON, x0 + 0.8 + i * 0.5, centre, CONTACT)
        square(cell, MCON, x0 + 0.8 + i * 0.5, centre, CONTACT)


def stage(cell, x, n_width, p_width, fingers, last):
    """One inverter, NMOS under the vss rail and PMOS over the vdd rail, sources on the rails.

    Returns the x of its gate strap and of its output strap, and the height of its drain lines."""
    n_y = VSS_RAIL[0] - SOURCE_LINE - n_width
    p_y = DRIVER_VDD_RAIL[1] + SOURCE_LINE
    n_row = finger_row(cell, x, n_y, "n", n_width, fingers, False)
    p_row = finger_row(cell, x, p_y, "p", p_width, fingers, True)
    left, right = n_row["left"], n_row["right"]
    gate_x, out_x = left - 0.45, right + (1.0 if last else 0.45)
    for row in (n_row, p_row):
        line(cell, left - 0.06, right + 0.06, row["source"])
        line(cell, gate_x - 0.16, right + 0.06, row["gate"])
        line(cell, left - 0.06, out_x + 0.16, row["drain"])
    box(cell, MET2, gate_x - 0.15, p_row["gate"] - 0.16, gate_x + 0.15, n_row["gate"] + 0.16)
    for row in (n_row, p_row):
        via1(cell, gate_x, row["gate"])
    if not last:
        box(cell, MET2, out_x - 0.15, p_row["drain"] - 0.16, out_x + 0.15, n_row["drain"] + 0.16)
        for row in (n_row, p_row):
            via1(cell, out_x, row["drain"])
        return gate_x, out_x, (n_row["drain"], p_row["drain"])

    # The last stage carries the spine's whole charge, so its drain lines are widened and its
    # output strap is 1 um of met2 with via arrays.
    n_bar = (n_row["drain"] - 0.13 - (DRAIN_BAR - 0.26), n_row["drain"] + 0.13)
    p_bar = (p_row["drain"] - 0.13, p_row["drain"] + 0.13 + (DRAIN_BAR - 0.26))
    for low, high in (n_bar, p_bar):
        box(cell, MET1, left - 0.06, low, out_x + 0.5, high)
        via_array(cell, VIA1, out_x - 0.4, low + 0.1, out_x + 0.4, high - 0.1, 0.15, 0.32)
    box(cell, MET2, out_x - 0.5, p_bar[0], out_x + 0.5, n_bar[1])
    return gate_x, out_x, (n_row["drain"], p_row["drain"])


def clock_driver(cell):
    widths = [fingers * 0.43 + 0.29 for n_width, p_width, fingers in STAGES]
    x = DRIVER_RIGHT - sum(widths) - STAGE_GAP * (len(STAGES) - 1)
    left = x - 1.0
    previous = None
    for index, (n_width, p_width, fingers) in enumerate(STAGES):
        last = index == len(STAGES) - 1
        gate_x, out_x, drains = stage(cell, x, n_width, p_width, fingers, last)
        middle = sum(drains) / 2
        if previous is None:
            label(cell, MET2_LABEL, "stop", gate_x, middle)
        else:
            line(cell, previous, gate_x, middle)
            via1(cell, previous, middle)
            via1(cell, gate_x, middle)
        previous = out_x
        x += widths[index] + STAGE_GAP

    # output onto the spine
    box(cell, MET2, out_x - 0.5, SPINE_Y - 0.5, out_x + 0.5, max(drains))
    box(cell, MET3, out_x - 0.5, SPINE_Y - 0.5, out_x + 0.5, SPINE_Y + 0.5)
    via_array(cell, VIA2, out_x - 0.4, SPINE_Y - 0.4, out_x + 0.4, SPINE_Y + 0.4, 0.2, 0.4)
    via_array(cell, VIA3, out_x - 0.4, SPINE_Y - 0.4, out_x + 0.4, SPINE_Y + 0.4, 0.2, 0.4)

    # well and rail taps
    p_top = DRIVER_VDD_RAIL[1] + SOURCE_LINE + max(p_width for n_width, p_width, fingers in STAGES)
    well_right = DRIVER_RIGHT + 0.5
    box(cell, NWELL, left, DRIVER_BOTTOM, well_right, p_top + 0.3)
    rail_taps(cell, left, well_right - 0.2, sum(DRIVER_VDD_RAIL) / 2, NSDM)
    rail_taps(cell, left, slice_x(0) - 0.8, sum(DRIVER_VSS_RAIL) / 2, PSDM)
    return left, out_x - 0.5


# REFERENCE
def divider_resistor(cell, x, y):
    """A res_high_po_0p35 of 49.2 um along x with its left end at x. Returns its two head centres."""
    half = RESISTOR_LENGTH / 2
    centre = x + half + 2.28
    for layer, extension, width in RESISTOR_BODY:
        box(cell, layer, centre + extension - half, y - width, centre + half - extension, y + width)
    box(cell, POLY_RESISTOR, centre - half, y - 0.175, centre + half, y + 0.175)
    for side in (-1, 1):
        for layer, near, far, width in RESISTOR_HEAD:
            box(cell, layer, centre + side * (half + near), y - width, centre + side * (half + far), y + width)
        for offset in RESISTOR_MCON:
            square(cell, MCON, centre + side * (half + offset), y, CONTACT)
    return centre - half - 1.0, centre + half + 1.0


def reference(cell):
    """Both MIM capacitors with the vref track over their top plates, the divider below them."""
    lower_plate = capacitor(cell, REFERENCE_X + 0.2, CAPACITOR_Y, CAPACITOR_SIDE)
    upper_plate = capacitor(cell, lower_plate[2] + 2.2, CAPACITOR_Y, CAPACITOR_SIDE)
    # Bottom plates reach their rails through stacks outside the capm, beside each plate.
    supply_stack(cell, lower_plate[0] - 0.5, sum(VSS_RAIL) / 2, 3)
    supply_stack(cell, upper_plate[2] + 0.5, sum(VDD_RAIL) / 2, 3)

    # The two resistors lie one above the other, so their heads share x.
    upper_left, upper_right = divider_resistor(cell, REFERENCE_X, UPPER_RESISTOR_Y)
    divider_resistor(cell, REFERENCE_X, LOWER_RESISTOR_Y)
    box(cell, MET1, upper_right - 0.13, LOWER_RESISTOR_Y, upper_right + 0.13, UPPER_RESISTOR_Y)
    supply_stack(cell, upper_right, UPPER_RESISTOR_Y, 4)
    box(cell, MET4, upper_right - 0.5, UPPER_RESISTOR_Y, upper_right + 0.5, CAPACITOR_Y + 1.0)
    for x, y, rail in ((upper_left - 0.5, UPPER_RESISTOR_Y, VDD_RAIL), (upper_left + 0.5, LOWER_RESISTOR_Y, VSS_RAIL)):
        box(cell, MET2, x - 0.15, y - 0.16, x + 0.15, sum(rail) / 2 + 0.16)
        via1(cell, x, y)
        via1(cell, x, sum(rail) / 2)
    return upper_plate[2] + 1.5


# TOP
def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("sampler_array")

    for k in range(SLICES):
        draw_slice(cell, slice_x(k), BOTTOM)
    for k in range(1, 33):
        tap_wire(cell, k)
        clock_drop(cell, k)
        output(cell, k)
    vref_x = [vref_drop(cell, k) for k in range(1, 33)]
    for k in (0, 33):
        dummy_ties(cell, k)

    left, spine_start = clock_driver(cell)
    spine(cell, spine_start)
    box(cell, MET4, slice_x(0) + CENTRE - 0.3, SHIELD_Y - SHIELD_WIDTH / 2, slice_x(33) + CENTRE + 0.3,
        SHIELD_Y + SHIELD_WIDTH / 2)
    right = reference(cell)
    box(cell, MET4, min(vref_x) - 0.3, VREF_Y - VREF_WIDTH / 2, right - 2.0, VREF_Y + VREF_WIDTH / 2)

    # rails
    box(cell, MET1, slice_x(0), VSS_RAIL[0], right, VSS_RAIL[1])
    box(cell, MET1, left, DRIVER_VSS_RAIL[0], slice_x(0) - 0.2, DRIVER_VSS_RAIL[1])
    box(cell, MET1, slice_x(0) - 0.5, VSS_RAIL[0], slice_x(0) + 1.0, DRIVER_VSS_RAIL[1])
    box(cell, MET1, slice_x(0) - 0.5, VDD_RAIL[0], right, VDD_RAIL[1])
    box(cell, MET1, left, DRIVER_VDD_RAIL[0], slice_x(0) - 0.5, DRIVER_VDD_RAIL[1])
    box(cell, MET1, slice_x(0) - 1.5, DRIVER_VDD_RAIL[0], slice_x(0) - 0.5, VDD_RAIL[1])
    label(cell, MET1_LABEL, "vss", left + 1.0, sum(DRIVER_VSS_RAIL) / 2)
    label(cell, MET1_LABEL, "vdd", left + 1.0, sum(DRIVER_VDD_RAIL) / 2)
    return library


def plot(library, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {
        NWELL: ("#d8d8a0", 0.5), DIFF: ("#3c9c3c", 0.8), TAP: ("#3c9c3c", 0.8), POLY: ("#d03030", 0.8),
        MET1: ("#3070d0", 0.35), MET2: ("#d08030", 0.45), MET3: ("#40b0b0", 0.35), MET4: ("#808080", 0.3),
        CAPM: ("#806040", 0.5), MET4_RESISTOR: ("#202020", 0.4),
    }
    cells = [library.top_level()[0]]
    if LINE_GDS.exists():
        cells.append(gdstk.read_gds(str(LINE_GDS)).top_level()[0])
    boxes = [cell.bounding_box() for cell in cells]
    bottom, top = min(b[0][1] for b in boxes) - 2, max(b[1][1] for b in boxes) + 2
    views = (
        (min(b[0][0] for b in boxes) - 2, max(b[1][0] for b in boxes) + 2, bottom, top),
        (DRIVER_RIGHT - 38.0, slice_x(3), Q_Y - 1.0, top),
    )
    figure, panels = plt.subplots(2, 1, figsize=(12, 6.4), dpi=100, height_ratios=(1, 2))
    for axes, (left, right, low, high) in zip(panels, views):
        for cell in cells:
            for layer, (colour, alpha) in colours.items():
                shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.set_xlim(left, right)
        axes.set_ylim(low, high)
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    panels[0].set_title("tdc_line above sampler_array: clock driver at the left, vref divider and MIM capacitors at the right")
    panels[1].set_title("clock driver, first dummy and samplers 1 and 2 under the line's first cells")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "layout/sampler_array.py --png"})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", action="store_true", help=f"also draw {PNG.relative_to(ROOT)}")
    arguments = parser.parse_args()
    library = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    if arguments.png:
        plot(library, PNG)


if __name__ == "__main__":
    main()
