import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tdc_line import (  # noqa: E402
    CONTACT, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY,
    PSDM, TAP, box, label, square, via1,
)

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "strongarm_ff.gds"
PNG = ROOT / "doc" / "plots" / "strongarm_ff_layout.png"

LVTN = (125, 44)

# SLICE
SLICE_WIDTH = 10.2
SLICE_HEIGHT = 15.6
CENTRE = SLICE_WIDTH / 2
VDD_RAIL = (0.0, 2.0)
VSS_RAIL = (SLICE_HEIGHT - 2.0, SLICE_HEIGHT)
NWELL_TOP = 6.44

# Rows: y of the diffusion's bottom edge.
ROW_SR = 2.45  # SR latch and clock inverse PMOS
ROW_CORE_P = 5.42  # precharge, latch and output buffer PMOS
ROW_CORE_N = 7.3  # latch NMOS, feet and output buffer NMOS
ROW_CLEAR_Q = 8.6  # q and qb clears
ROW_HOLD_Q = 10.1  # q and qb keepers
ROW_INPUT = 8.755  # input pair
ROW_TOP = 12.0  # drain clears and clock inverse NMOS

# Horizontal met1 tracks
QB_LOW = 4.06
Q_LOW = 4.52
CLOCK_LINE = 5.07
OUT_N_LINE = 6.49
OUT_P_LINE = 6.95
SOURCE_LINK = 7.57  # met2
SET_PAD = 8.25
DRAIN_P_LINE = ROW_INPUT + 2.0
DRAIN_N_LINE = ROW_INPUT + 2.45
Q_HIGH = 11.65
QB_HIGH = 12.11
TOP_PAD = ROW_TOP + 0.42 + 0.35
CLOCK_BAR_LINE = TOP_PAD + 0.46
VSS_JOG = 10.9
STUB_END = 1.1  # source_p stub, clear of the qb trunk

# Vertical met2 trunks at the slice's sides
CLOCK_TRUNK = 0.25
QB_TRUNK = 0.7
Q_TRUNK = SLICE_WIDTH - QB_TRUNK
CLOCK_BAR_TRUNK = SLICE_WIDTH - CLOCK_TRUNK

INPUT_Y = ROW_INPUT + 0.275
PINS = {
    "inp": (CENTRE - 1.5, INPUT_Y),
    "inn": (CENTRE + 1.5, INPUT_Y),
    "clk": (1.75, CLOCK_LINE),
    "q": (Q_TRUNK, 0.0),
    "qb": (QB_TRUNK, 6.0),
    "vdd": (1.0, sum(VDD_RAIL) / 2),
    "vss": (1.0, sum(VSS_RAIL) / 2),
}

# DEVICE GRID
HALF_DIFF = 0.145  # column centre to diffusion end
LENGTH = 0.15
ENDCAP = 0.13
WIRE = 0.26


def mirror(x):
    return SLICE_WIDTH - x


# PRIMITIVES
def li(cell, x0, y0, x1, y1):
    """Li wire between two points on one axis, 0.17 um wide."""
    half = CONTACT / 2
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    box(cell, LI, x0 - half, y0 - half, x1 + half, y1 + half)


def metal(cell, layer, x0, y0, x1, y1):
    """Wire between two points on one axis, with square ends half a width past them."""
    half = WIRE / 2
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    box(cell, layer, x0 - half, y0 - half, x1 + half, y1 + half)


def m1(cell, x0, y0, x1, y1):
    metal(cell, MET1, x0, y0, x1, y1)


def m2(cell, x0, y0, x1, y1):
    metal(cell, MET2, x0, y0, x1, y1)


def mcon(cell, x, y):
    square(cell, MCON, x, y, CONTACT)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def stack(cell, x, y):
    """Li to met2 at one point."""
    mcon(cell, x, y)
    via1(cell, x, y)


def contact_heights(y0, width):
    count = max(1, int((width - 0.21 + 0.17) // 0.34))
    middle = y0 + width / 2
    return [middle + (i - (count - 1) / 2) * 0.34 for i in range(count)]


def fet(cell, columns, y0, width, kind, lvt=False, skip=()):
    """Diffusion, fingers, contacts and column straps of one row of fingers between `columns`.

    Returns the contact heights. Columns in `skip` get no contacts (a shared column drawn by the
    other half of an L-shaped diffusion)."""
    columns = sorted(columns)
    left, right = columns[0] - HALF_DIFF, columns[-1] + HALF_DIFF
    box(cell, DIFF, left, y0, right, y0 + width)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, left - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if lvt:
        box(cell, LVTN, left - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)
    for a, b in zip(columns, columns[1:]):
        middle = (a + b) / 2
        box(cell, POLY, middle - LENGTH / 2, y0 - ENDCAP, middle + LENGTH / 2, y0 + width + ENDCAP)
    heights = contact_heights(y0, width)
    for k, x in enumerate(columns):
        if x in skip:
            continue
        for y in heights:
            square(cell, LICON, x, y, CONTACT)
        box(cell, LI, x - CONTACT / 2, heights[0] - 0.165, x + CONTACT / 2, heights[-1] + 0.165)
    return heights


def gate_pad(cell, x, edge, y, metal1=True):
    """Poly contact at (x, y), joined to the finger that ends at `edge`."""
    box(cell, POLY, x - LENGTH / 2, edge, x + LENGTH / 2, y)
    box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(cell, LICON, x, y, CONTACT)
    square(cell, NPC, x, y, 0.37)
    box(cell, LI, x - CONTACT / 2, y - 0.165, x + CONTACT / 2, y + 0.165)
    if metal1:
        mcon(cell, x, y)


def poly(cell, x, y0, y1):
    box(cell, POLY, x - LENGTH / 2, min(y0, y1), x + LENGTH / 2, max(y0, y1))


def implant(cell, layer, y0, y1):
    # One implant over the whole row, because neighbouring devices sit closer than its spacing.
    box(cell, layer, 0.28, y0 - 0.125, SLICE_WIDTH - 0.28, y1 + 0.125)


def top_of(y0, width):
    return y0 + width + ENDCAP


def bottom_of(y0):
    return y0 - ENDCAP


# WELL ROWS
def sr_pmos(cell):
    # qb and q pull-ups, mirror images, with their gates on the low q and qb lines
    qb = fet(cell, [2.95, 3.81], ROW_SR, 1.26, "p")
    q = fet(cell, [mirror(3.81), mirror(2.95)], ROW_SR, 1.26, "p")
    gate_pad(cell, 3.38, top_of(ROW_SR, 1.26), Q_LOW)
    # The q pad sits under the clock pad of the same column, so their NPC is drawn as one.
    box(cell, NPC, 3.38 - 0.185, Q_LOW, 3.38 + 0.185, CLOCK_LINE)
    gate_pad(cell, mirror(3.38), top_of(ROW_SR, 1.26), QB_LOW)
    li(cell, 3.81, qb[-1], 3.81, QB_LOW)
    mcon(cell, 3.81, QB_LOW)
    li(cell, mirror(3.81), q[-1], mirror(3.81), Q_LOW)
    mcon(cell, mirror(3.81), Q_LOW)

    # clock inverse PMOS, top-aligned with the row
    y0 = ROW_SR + 1.26 - 0.42
    bar = fet(cell, [7.93, 8.79], y0, 0.42, "p")
    gate_pad(cell, 8.36, top_of(y0, 0.42), CLOCK_LINE)
    mcon(cell, 7.93, bar[0])
    m1(cell, 7.93, bar[0], CLOCK_BAR_TRUNK, bar[0])
    via1(cell, CLOCK_BAR_TRUNK, bar[0])
    m2(cell, CLOCK_BAR_TRUNK, bar[0], CLOCK_BAR_TRUNK, CLOCK_BAR_LINE)
    implant(cell, PSDM, ROW_SR, ROW_SR + 1.26)


def core_pmos(cell, X):
    """Precharge of the source and output nodes, latch PMOS, output buffer PMOS."""
    core = fet(cell, [X(2.09), X(2.95), X(3.81), X(4.67)], ROW_CORE_P, 0.42, "p")
    for x in (2.52, 3.38):
        gate_pad(cell, X(x), bottom_of(ROW_CORE_P), CLOCK_LINE)
    buffer = fet(cell, [X(0.55), X(1.41)], ROW_CORE_P, 0.84, "p")
    return core[0], buffer


def core_nmos(cell, X):
    """Latch NMOS under its PMOS, foot under the source precharge, output buffer NMOS."""
    latch = fet(cell, [X(3.81), X(4.67)], ROW_CORE_N, 0.42, "n")
    foot = fet(cell, [X(2.09), X(2.95)], ROW_CORE_N, 1.0, "n")
    buffer = fet(cell, [X(0.55), X(1.41)], ROW_CORE_N, 0.42, "n")
    return latch[0], foot, buffer[0]


def half(cell, X, latch_pad, strap_y):
    """The inp side with X(x) = x, the inn side mirrored."""
    p_contact, p_buffer = core_pmos(cell, X)
    n_contact, foot, n_buffer = core_nmos(cell, X)

    # Each latch half is one inverter: PMOS and NMOS on one gate finger and one drain strap, so
    # the output node is under 2 um of li and one cross line.
    poly(cell, X(4.24), top_of(ROW_CORE_P, 0.42), bottom_of(ROW_CORE_N))
    poly(cell, X(2.52), top_of(ROW_CORE_P, 0.42), bottom_of(ROW_CORE_N))
    poly(cell, X(0.98), top_of(ROW_CORE_P, 0.84), bottom_of(ROW_CORE_N))
    li(cell, X(3.81), p_contact, X(3.81), n_contact)
    li(cell, X(2.09), p_contact, X(2.09), foot[0])

    # latch gate from the other side, buffer gate on this side's cross line
    gate_pad(cell, X(4.24), top_of(ROW_CORE_P, 0.42), latch_pad)
    gate_pad(cell, X(0.98), top_of(ROW_CORE_P, 0.84), OUT_P_LINE)
    mcon(cell, X(3.81), strap_y)

    # source node: latch source to foot on met2
    for x in (2.09, 4.67):
        stack(cell, X(x), SOURCE_LINK)
    m2(cell, X(2.09), SOURCE_LINK, X(4.67), SOURCE_LINK)
    if X(1) < CENTRE:
        # A dead-end stub of source_p over the out_p line. The two cross lines take different
        # tracks, so the outputs' couplings to the sources and to the clock differ, and the
        # drawn slice read an offset of -23 mV. The stub makes up the difference.
        m2(cell, X(2.09), SOURCE_LINK, STUB_END, SOURCE_LINK)
        m2(cell, X(2.09), SOURCE_LINK, X(2.09), OUT_P_LINE)
        m2(cell, X(2.09), OUT_P_LINE, STUB_END, OUT_P_LINE)

    # vdd straps
    for x, y in ((1.41, p_buffer[-1]), (2.95, p_contact), (4.67, p_contact)):
        li(cell, X(x), sum(VDD_RAIL) / 2, X(x), y)

    # output buffer strap, on to the gate of the clear it drives
    li(cell, X(0.55), p_buffer[0], X(0.55), SET_PAD)
    li(cell, X(0.55), SET_PAD, X(0.98), SET_PAD)

    # q and qb clear and keeper stacked over the output buffer NMOS
    clear = fet(cell, [X(0.55), X(1.41)], ROW_CLEAR_Q, 1.0, "n")
    hold = fet(cell, [X(0.55), X(1.41)], ROW_HOLD_Q, 0.42, "n")
    gate_pad(cell, X(0.98), bottom_of(ROW_CLEAR_Q), SET_PAD, metal1=False)
    li(cell, X(0.55), clear[0], X(0.55), hold[0])
    li(cell, X(1.41), n_buffer, X(1.41), VSS_JOG)
    li(cell, X(1.41), VSS_JOG, X(2.09), VSS_JOG)
    li(cell, X(2.09), VSS_JOG, X(2.09), sum(VSS_RAIL) / 2)
    return foot, hold[0]


def crosses(cell):
    """Cross lines of the latch and of the SR latch."""
    # out_p: buffer gate, drain strap, gate of the inn side's latch
    m1(cell, 0.98, OUT_P_LINE, mirror(4.24), OUT_P_LINE)
    # out_n: the mirror image, stepping onto the out_p track through its own drain strap
    # The low track stops at the strap. Run on past it, it passed over the end of the inn side's
    # precharge gate and gave out_n 0.06 fF more clock than out_p, an offset beyond 10 mV.
    m1(cell, 4.24, OUT_N_LINE, mirror(3.81), OUT_N_LINE)
    mcon(cell, mirror(3.81), OUT_P_LINE)
    # a dead pad on the out_p strap, so both straps carry a pad on each track
    mcon(cell, 3.81, OUT_N_LINE)
    m1(cell, mirror(3.81), OUT_P_LINE, mirror(0.98), OUT_P_LINE)

    # SR latch: low lines to the pull-ups, high lines to the keepers, trunks between them
    m1(cell, QB_TRUNK, QB_LOW, mirror(3.38), QB_LOW)
    via1(cell, QB_TRUNK, QB_LOW)
    m1(cell, 3.38, Q_LOW, Q_TRUNK, Q_LOW)
    via1(cell, Q_TRUNK, Q_LOW)
    hold = contact_heights(ROW_HOLD_Q, 0.42)[0]
    for x, trunk in ((0.55, QB_TRUNK), (mirror(0.55), Q_TRUNK)):
        mcon(cell, x, hold)
        m1(cell, x, hold, trunk, hold)
        via1(cell, trunk, hold)
    # The qb trunk runs on to the bottom edge's height, a dead end that mirrors the q exit.
    m2(cell, QB_TRUNK, 0.5, QB_TRUNK, hold)
    m2(cell, Q_TRUNK, 0.13, Q_TRUNK, hold)
    box(cell, MET2, Q_TRUNK - 0.13, 0, Q_TRUNK + 0.13, 0.2)
    gate_pad(cell, 0.98, top_of(ROW_HOLD_Q, 0.42), Q_HIGH)
    gate_pad(cell, mirror(0.98), top_of(ROW_HOLD_Q, 0.42), QB_HIGH)
    li(cell, mirror(0.55), hold, mirror(0.55), Q_HIGH)
    mcon(cell, mirror(0.55), Q_HIGH)
    li(cell, 0.55, hold, 0.55, QB_HIGH)
    mcon(cell, 0.55, QB_HIGH)
    m1(cell, 0.98, Q_HIGH, mirror(0.55), Q_HIGH)
    m1(cell, 0.55, QB_HIGH, mirror(0.98), QB_HIGH)


def clocks(cell):
    # clock line under the core PMOS, from the trunk at the left side
    m1(cell, CLOCK_TRUNK, CLOCK_LINE, 8.36, CLOCK_LINE)
    via1(cell, CLOCK_TRUNK, CLOCK_LINE)
    m2(cell, CLOCK_TRUNK, CLOCK_LINE, CLOCK_TRUNK, TOP_PAD)
    via1(cell, CLOCK_TRUNK, TOP_PAD)
    via1(cell, PINS["clk"][0], CLOCK_LINE)
    square(cell, MET2, PINS["clk"][0], CLOCK_LINE, 0.44)

    # drain clears and clock inverse NMOS under the vss rail
    # Both clocks reach the row from trunks at the slice's sides, away from the latch.
    row = fet(cell, [1.23, 2.09, 2.95], ROW_TOP, 0.42, "n")
    clear = fet(cell, [mirror(2.95), mirror(2.09)], ROW_TOP, 0.42, "n")
    implant(cell, NSDM, ROW_TOP, ROW_TOP + 0.42)
    for x in (1.66, 2.52, mirror(2.52)):
        gate_pad(cell, x, top_of(ROW_TOP, 0.42), TOP_PAD)
    m1(cell, CLOCK_TRUNK, TOP_PAD, 1.66, TOP_PAD)
    for x in (2.52, mirror(2.52)):
        m1(cell, x, TOP_PAD, x, CLOCK_BAR_LINE)
    li(cell, 1.23, row[0], 1.23, CLOCK_BAR_LINE)
    mcon(cell, 1.23, CLOCK_BAR_LINE)
    m1(cell, 1.23, CLOCK_BAR_LINE, CLOCK_BAR_TRUNK, CLOCK_BAR_LINE)
    via1(cell, CLOCK_BAR_TRUNK, CLOCK_BAR_LINE)
    li(cell, mirror(2.09), clear[0], mirror(2.09), sum(VSS_RAIL) / 2)


def input_pair(cell):
    """xinputp and xinputn as A B B A on one diffusion with shared sources."""
    # Common centroid and mirror-symmetric about the slice centre: both devices see the same
    # gradient in x and y, so a gradient across the slice does not split the odd and even taps.
    # The A fingers (inp) are gated from a bar above and the B fingers (inn) from its mirror image
    # below. Each bar is crossed by one inp drain strap, the inn drain strap and both source
    # straps, so both taps carry nearly the same wiring.
    # The B fingers stand 0.79 um apart, so the shared inn drain has the diffusion of the two
    # inp drains at the ends.
    width = 0.55
    y0 = ROW_INPUT
    fingers = [CENTRE - 0.895, CENTRE - 0.395, CENTRE + 0.395, CENTRE + 0.895]
    columns = [fingers[0] - 0.215, CENTRE - 0.645, CENTRE, CENTRE + 0.645, fingers[3] + 0.215]
    left, right = columns[0] - HALF_DIFF, columns[-1] + HALF_DIFF
    box(cell, DIFF, left, y0, right, y0 + width)
    box(cell, NSDM, left - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    box(cell, LVTN, left - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)
    contact = y0 + width / 2
    for x in columns:
        square(cell, LICON, x, contact, CONTACT)
    top, bottom = y0 + width + ENDCAP, y0 - ENDCAP
    a_bar, b_bar = y0 + width + 0.34 + 0.165, y0 - 0.34 - 0.165
    for k, x in enumerate(fingers):
        box(cell, POLY, x - LENGTH / 2, bottom, x + LENGTH / 2, top)
        if k in (0, 3):
            box(cell, POLY, x - LENGTH / 2, top, x + LENGTH / 2, a_bar)
        else:
            box(cell, POLY, x - LENGTH / 2, b_bar, x + LENGTH / 2, bottom)
    inp, inn = PINS["inp"][0], PINS["inn"][0]
    # Minimum-width bars, widened only at the contacts, to keep the tap load down.
    box(cell, POLY, inp, a_bar - LENGTH / 2, fingers[3] + LENGTH / 2, a_bar + LENGTH / 2)
    box(cell, POLY, mirror(fingers[3] + LENGTH / 2), b_bar - LENGTH / 2, inn, b_bar + LENGTH / 2)
    for x, y in ((inp, a_bar), (inn, b_bar)):
        box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        square(cell, LICON, x, y, CONTACT)
        square(cell, NPC, x, y, 0.37)
        box(cell, LI, x - CONTACT / 2, y - 0.165, x + CONTACT / 2, y + 0.165)
        mcon(cell, x, y)
        m1(cell, x, y, x, INPUT_Y)
        via1(cell, x, INPUT_Y)
        square(cell, MET2, x, INPUT_Y, 0.44)

    # sources up to the vss rail, drains up to their lines
    # The inn drain strap runs on past its line to make up part of the inp drain's longer straps.
    strap_end = b_bar - 0.165 - 0.1
    for x in (columns[1], columns[3]):
        li(cell, x, strap_end, x, sum(VSS_RAIL) / 2)
    li(cell, columns[0], contact - 0.165, columns[0], DRAIN_P_LINE)
    li(cell, columns[4], strap_end, columns[4], DRAIN_P_LINE)
    for x in (columns[0], columns[4]):
        mcon(cell, x, DRAIN_P_LINE)
    extra = (DRAIN_P_LINE - contact + 0.165) - (DRAIN_N_LINE - DRAIN_P_LINE) * 2
    li(cell, columns[2], strap_end, columns[2], DRAIN_N_LINE + extra)
    mcon(cell, columns[2], DRAIN_N_LINE)
    # The inn drain line runs on to the mirror of the inp line's end, so both lines are one length.
    m1(cell, 2.95, DRAIN_P_LINE, columns[4], DRAIN_P_LINE)
    m1(cell, columns[0], DRAIN_N_LINE, mirror(2.95), DRAIN_N_LINE)
    for x, y in ((2.95, DRAIN_P_LINE), (mirror(2.95), DRAIN_N_LINE)):
        mcon(cell, x, y)


def rails(cell):
    for (y0, y1), tap_implant in ((VDD_RAIL, NSDM), (VSS_RAIL, PSDM)):
        centre = (y0 + y1) / 2
        box(cell, MET1, 0, y0, SLICE_WIDTH, y1)
        # The taps stop 0.2 um short of the slice's sides, inside the well at the array's ends.
        box(cell, TAP, 0.2, centre - 0.4, SLICE_WIDTH - 0.2, centre + 0.4)
        box(cell, tap_implant, 0, centre - 0.525, SLICE_WIDTH, centre + 0.525)
        box(cell, LI, 0, centre - 0.165, SLICE_WIDTH, centre + 0.165)
        for i in range(20):
            x = 0.35 + 0.5 * i
            square(cell, LICON, x, centre, CONTACT)
            square(cell, MCON, x, centre, CONTACT)
    box(cell, NWELL, 0, 0, SLICE_WIDTH, NWELL_TOP)


def draw_slice(cell, x, y):
    """One sampler with its bottom-left corner at (x, y)."""
    local = gdstk.Cell("slice")
    rails(local)
    sr_pmos(local)
    left_foot, _ = half(local, lambda value: value, OUT_N_LINE, OUT_P_LINE)
    right_foot, _ = half(local, mirror, OUT_P_LINE, OUT_N_LINE)
    implant(local, PSDM, ROW_CORE_P, ROW_CORE_P + 0.84)
    implant(local, NSDM, ROW_CORE_N, ROW_HOLD_Q + 0.42)
    # one low-threshold layer over both latch NMOS, whose own layers would sit too close
    box(local, LVTN, 3.81 - HALF_DIFF - 0.18, ROW_CORE_N - 0.18, mirror(3.81) + HALF_DIFF + 0.18,
        ROW_CORE_N + 0.42 + 0.18)
    crosses(local)
    clocks(local)
    input_pair(local)
    # foot drains up through the drain lines to the clears
    top = contact_heights(ROW_TOP, 0.42)[0]
    for X, foot in ((lambda value: value, left_foot), (mirror, right_foot)):
        li(local, X(2.95), foot[0], X(2.95), top)
    for polygon in local.polygons:
        polygon.translate(x, y)
        cell.add(polygon)


# TOP
def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("strongarm_ff")
    draw_slice(cell, 0, 0)
    for name in ("inp", "inn", "clk", "q", "qb"):
        label(cell, MET2_LABEL, name, *PINS[name])
    for name in ("vdd", "vss"):
        label(cell, MET1_LABEL, name, *PINS[name])
    return library


def plot(library, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {
        NWELL: ("#d8d8a0", 0.5), DIFF: ("#3c9c3c", 0.8), TAP: ("#3c9c3c", 0.8), POLY: ("#d03030", 0.8),
        LI: ("#9050c0", 0.4), MET1: ("#3070d0", 0.35), MET2: ("#d08030", 0.45),
    }
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(5.2, 9.6), dpi=100)
    for layer, (colour, alpha) in colours.items():
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=7, ha="center")
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("strongarm_ff: one sampler slice, vdd below and vss above")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "layout/strongarm_ff.py --png"})


def abutment(count=3):
    """Test library of `count` slices at the line's pitch."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("strongarm_ff_row")
    for i in range(count):
        draw_slice(cell, i * SLICE_WIDTH, 0)
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", action="store_true", help=f"also draw {PNG.relative_to(ROOT)}")
    parser.add_argument("--row", type=pathlib.Path, help="also write three abutting slices to this GDS")
    arguments = parser.parse_args()
    library = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    if arguments.png:
        plot(library, PNG)
    if arguments.row:
        abutment().write_gds(arguments.row)


if __name__ == "__main__":
    main()
