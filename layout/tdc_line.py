import argparse
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tdc_line.gds"
PNG = ROOT / "doc" / "plots" / "tdc_line_layout.png"

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# FINGER ROW GEOMETRY
# A finger is 0.5/0.15 um. Contact columns alternate source and drain at 0.43 um pitch. The
# gate bar and one terminal's straps leave on one side of the diffusion, the other terminal's
# straps on the other side, so a row has three met1 lines.
CONTACT = 0.17
FINGER_PITCH = 0.43
GATE_OFFSET = 0.225  # contact edge to gate
LENGTH = 0.15
LINE = 0.26  # met1 width of every row line
SOURCE_LINE = 0.33  # diffusion edge to source line centre
GATE_LINE = 0.32  # diffusion edge to gate line centre
DRAIN_LINE = 0.72  # diffusion edge to drain line centre
INVERTER_SOURCE_LINE = 1.0  # keeps the input line 0.42 um from the inverter's source line

# ARRAY
SLICE_PITCH = 10.2
STARVE_FINGERS = 20  # three NMOS and six PMOS rows make the 60 and 120 starve units
ROW_X = 0.9
INVERTER_X = ROW_X + FINGER_PITCH  # inverter sources on the starve drains
JUMPER_X = 0.45
STRAP_X = {"supply": 2.0, "inner": 4.0, "bias": 6.0}
VSS_RAIL = (0.0, 2.0)
VDD_RAIL = (20.05, 22.05)
NWELL_Y = (8.65, 22.25)
VBN_TRACK = 3.35
VBP_TRACK = 13.51  # over the sp line that p2 and p3 share

# Rows of a delay cell, bottom to top: (name, kind, finger width, fingers, diffusion y, flipped,
# source, gate, drain). Neighbouring rows share a line where their nets agree. The inverters put
# their gate bars on the source side, so the output straps cross no poly and the output line
# has no input line beside it.
CELL_ROWS = [
    ("n1", "n", 0.5, STARVE_FINGERS, 2.13, True, "vss", "vbn", "sn"),
    ("n2", "n", 0.5, STARVE_FINGERS, 4.07, False, "vss", "vbn", "sn"),
    ("n3", "n", 0.5, STARVE_FINGERS, 5.23, True, "vss", "vbn", "sn"),
    ("ni", "n", 0.8, 3, 7.45, False, "sn", "in", "out"),
    ("pi", "p", 0.5, 12, 8.91, True, "sp", "in", "out"),
    ("p1", "p", 0.5, STARVE_FINGERS, 11.13, False, "vdd", "vbp", "sp"),
    ("p2", "p", 0.5, STARVE_FINGERS, 12.29, True, "vdd", "vbp", "sp"),
    ("p3", "p", 0.5, STARVE_FINGERS, 14.23, False, "vdd", "vbp", "sp"),
    ("p4", "p", 0.5, STARVE_FINGERS, 15.39, True, "vdd", "vbp", "sp"),
    ("p5", "p", 0.5, STARVE_FINGERS, 17.33, False, "vdd", "vbp", "sp"),
    ("p6", "p", 0.5, STARVE_FINGERS, 18.49, True, "vdd", "vbp", "sp"),
]

CELL_OUT_Y = next(y0 + width + SOURCE_LINE for name, kind, width, fingers, y0, *rest in CELL_ROWS if name == "ni")

# End load: a cell input and a sampler input on dend, 3.4 um of NMOS gate as 2 fingers.
LOAD_ROWS = [
    ("ln", "n", 1.7, 2, 5.88, True, "vss", "in", "vss"),
    ("lp", "p", 0.75, 8, 9.42, False, "vdd", "in", "vdd"),
]

# MIRROR
# Devices of cells/bias_mirror.spice, one row a polarity: (name, finger width, finger length,
# fingers, drain, gate, source). Lone devices come first. Each group is split in two halves
# mirrored about its centre, with a shorted dummy at each end. The front mirror's 4 um fingers
# are drawn as two 2 um fingers each, because a 4 um finger does not fit the NMOS row. A stack
# (name starting "stack") has its fingers in series on parallel strips of diffusion, with the
# strips strapped together between gates and contacts only at the ends.
NSTACK = (0.42, 0.18, 32)
PSTACK = (0.42, 1.0, 3)
STACK_STRIPS = {"stack_xts": 4, "stack_xtp1": 3, "stack_xtp2": 3}
MIRROR_NMOS = [
    ("xrbn", 0.42, 0.15, 1, "range_b", "range", "vss"),
    ("xsnon", 0.5, 0.15, 1, "gate_n", "range", "vbn"),
    ("xsnoff", 0.5, 0.15, 1, "gate_n", "range_b", "vss"),
    ("xspnon", 0.5, 0.15, 4, "gate_p", "range", "vbp"),
    ("xtl", 0.42, 16.0, 2, "x", "range", "vss"),
] + [("stack_xts", NSTACK[0], NSTACK[1], NSTACK[2], "x", "range", "vss")] + [
    ("xsfront", 0.5, 0.15, 2, "front_p", "range_b", "front_n"),
]
MIRROR_NMOS_GROUPS = [
    [
        ("xfoutp", 2.0, 2.0, 30, "vbp", "ibias", "vss"),
        ("xfoutr", 2.0, 2.0, 2, "front_p", "ibias", "vss"),
        ("xfoutrc", 2.0, 2.0, 10, "front_n", "ibias", "vss"),
        ("xfoutx", 0.5, 2.0, 8, "x", "ibias", "vss"),
        ("xfin", 2.0, 0.25, 8, "ibias", "ibias", "vss"),
    ],
    [
        ("xdnc", 0.5, 0.15, 80, "vbn", "gate_n", "vss"),
        ("xdn", 0.5, 0.15, 2, "vbn", "vbn", "vss"),
        ("xrn", 0.5, 0.15, 2, "vbp", "vbn", "vss"),
        ("xrnc", 0.5, 0.15, 6, "vbp", "gate_n", "vss"),
    ],
]
MIRROR_PMOS = [
    ("xrbp", 0.42, 0.15, 2, "range_b", "range", "vdd"),
    ("xspon", 0.5, 0.15, 4, "gate_p", "range_b", "vbp"),
    ("xspoff", 0.5, 0.15, 1, "gate_p", "range", "vdd"),
    ("xsfine", 0.5, 0.15, 8, "vbn", "range", "fine_n"),
] + [(f"stack_xtp{i}", PSTACK[0], PSTACK[1], PSTACK[2], "x", "range_b", "vdd") for i in (1, 2)]
MIRROR_PMOS_GROUPS = [
    [
        ("xfpout", 2.0, 2.0, 38, "fine_n", "front_p", "vdd"),
        ("xfpin", 2.0, 2.0, 8, "front_p", "front_p", "vdd"),
    ],
    [("xxs", 0.5, 0.15, 48, "vbn", "range_b", "x_copy")],
    [
        ("xxc", 2.0, 0.5, 238, "x_copy", "x", "vdd"),
        ("xxd", 2.0, 0.5, 30, "x", "x", "vdd"),
    ],
    [
        ("xdpc", 0.5, 0.15, 60, "vbp", "gate_p", "vdd"),
        ("xdp", 0.5, 0.15, 6, "vbp", "vbp", "vdd"),
    ],
]
DUMMY_FINGERS = 2
MIRROR_NMOS_Y = 3.0
MIRROR_PMOS_Y = 11.0
CBN_SIDE = 10.0  # xcbn, vbn over vss
CBP_SIDE = 14.0  # xcbp, vdd over vbp
# Met3 tracks of the mirror. NMOS stubs reach the low ones and PMOS stubs the high ones, so
# stubs of the two rows never meet. A net on both rows has a tie between its two tracks. The
# copy's drain shares a height with the fine feed, whose stubs all lie left of its own, and the
# front mirror's switched drain shares one with range, whose stubs all lie left of its own.
LOW_TRACKS = {
    "range_b": 0.5,
    "vbp": 1.2,
    "gate_p": 1.9,
    "x": 2.6,
    "vbn": VBN_TRACK,
    "ibias": 4.45,
    "gate_n": 5.2,
    "front_p": 5.95,
    "range": 6.7,
    "front_n": 6.7,
}
HIGH_TRACKS = {
    "range": 7.9, "range_b": 8.6, "front_p": 9.3, "vbn": 10.0, "gate_p": 10.7, "fine_n": 11.4, "x_copy": 11.4, "x": 12.1,
    "vbp": VBP_TRACK,
}
RAILS = {"vss": sum(VSS_RAIL) / 2, "vdd": sum(VDD_RAIL) / 2}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# CONTACTS AND VIAS
def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, MET2, x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.15, y - 0.19, x + 0.15, y + 0.19)
    square(cell, MET3, x, y, 0.4)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET3, x, y, 0.4)
    square(cell, MET4, x, y, 0.4)


def via_array(cell, layer, x0, y0, x1, y1, size, pitch):
    columns = int((x1 - x0 - size) // pitch) + 1
    rows = int((y1 - y0 - size) // pitch) + 1
    left = (x0 + x1 - (columns - 1) * pitch) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch) / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, layer, left + i * pitch, bottom + j * pitch, size)


def supply_stack(cell, x, y, top):
    """Via stack from met1 up to `top` (2 to 4), 1 um square."""
    box(cell, MET1, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for level in range(2, top + 1):
        via_layer = {2: VIA1, 3: VIA2, 4: VIA3}[level]
        size = 0.15 if level == 2 else 0.2
        via_array(cell, via_layer, x - 0.3, y - 0.3, x + 0.3, y + 0.3, size, 0.4)
        metal = {2: MET2, 3: MET3, 4: MET4}[level]
        box(cell, metal, x - 0.5, y - 0.5, x + 0.5, y + 0.5)


# FINGER ROW
def finger_row(cell, x0, y0, kind, width, fingers, flipped, length=LENGTH, gate_with_source=False):
    """Diffusion, fingers, contacts and straps of one row, which returns its line heights and span.

    The row's met1 lines are left to the caller, which knows which of them run on."""
    sign = -1 if flipped else 1
    base = y0 + width if flipped else y0  # diffusion edge on the gate side

    def y(offset):
        return base - sign * offset  # away from the diffusion on the gate side

    pitch = FINGER_PITCH - LENGTH + length
    columns = [x0 + 0.06 + k * pitch for k in range(fingers + 1)]
    right = columns[-1] + CONTACT + 0.06
    box(cell, DIFF, x0, y0, right, y0 + width)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)

    # fingers and gate bar
    end_cap = (y0 + width + 0.13) if not flipped else (y0 - 0.13)
    for column in columns[:-1]:
        box(cell, POLY, column + GATE_OFFSET, end_cap, column + GATE_OFFSET + length, y(0.485))
    box(cell, POLY, columns[0] - 0.05, y(0.155), columns[-1] + CONTACT + 0.05, y(0.485))
    gate_columns = columns[1::2] if gate_with_source else columns[::2]
    box(cell, NPC, gate_columns[0] - 0.1, y(0.135), gate_columns[-1] + CONTACT + 0.1, y(0.505))
    gate_y = y(GATE_LINE)
    for column in gate_columns:
        centre = column + CONTACT / 2
        square(cell, LICON, centre, gate_y, CONTACT)
        box(cell, LI, column, y(0.145), column + CONTACT, y(0.495))
        square(cell, MCON, centre, gate_y, CONTACT)

    # source and drain contacts
    count = max(1, int((width - 0.21 + 0.17) // 0.34))  # straps stay clear of the gate pads
    middle = y0 + width / 2
    contact_y = [middle + (i - (count - 1) / 2) * 0.34 for i in range(count)]
    near_y = y(INVERTER_SOURCE_LINE if gate_with_source else DRAIN_LINE)
    far_y = y0 + width + SOURCE_LINE if not flipped else y0 - SOURCE_LINE
    source_y, drain_y = (near_y, far_y) if gate_with_source else (far_y, near_y)
    for k, column in enumerate(columns):
        centre = column + CONTACT / 2
        for contact in contact_y:
            square(cell, LICON, centre, contact, CONTACT)
        low, high = contact_y[0] - 0.165, contact_y[-1] + 0.165
        target = source_y if k % 2 == 0 else drain_y
        box(cell, LI, column, min(low, target - 0.085), column + CONTACT, max(high, target + 0.085))
        square(cell, MCON, centre, target, CONTACT)

    return {"source": source_y, "gate": gate_y, "drain": drain_y, "left": x0, "right": right}


STACK_GAP = 0.3  # gate to gate in a stack, room for a contact between
STRIP_GAP = 0.27  # diffusion to diffusion between the strips of a stack


def stack_width(fingers, length):
    return 0.57 + fingers * length + (fingers - 1) * STACK_GAP


def stack_row(cell, x0, y0, kind, width, fingers, length, strips):
    """Strips of diffusion under one set of gates, the fingers of each strip in series. Every
    node between two gates is strapped across the strips, so each gate is one device of `strips`
    fingers. Drain on the left, source on the right, gates joined by the bar below."""
    right = x0 + stack_width(fingers, length)
    height = strips * width + (strips - 1) * STRIP_GAP
    bottoms = [y0 + j * (width + STRIP_GAP) for j in range(strips)]
    for bottom in bottoms:
        box(cell, DIFF, x0, bottom, right, bottom + width)
    implant = NSDM if kind == "n" else PSDM
    box(cell, implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + height + 0.125)
    left_column, right_column = x0 + 0.06, right - 0.06 - CONTACT
    gates = [left_column + GATE_OFFSET + k * (length + STACK_GAP) for k in range(fingers)]
    for gate in gates:
        box(cell, POLY, gate, y0 + height + 0.13, gate + length, y0 - 0.485)
    box(cell, POLY, left_column - 0.05, y0 - 0.155, right_column + CONTACT + 0.05, y0 - 0.485)

    # gate contact under the source column, whose strap leaves upwards
    gate_y = y0 - GATE_LINE
    box(cell, NPC, right_column - 0.1, y0 - 0.135, right_column + CONTACT + 0.1, y0 - 0.505)
    centre = right_column + CONTACT / 2
    square(cell, LICON, centre, gate_y, CONTACT)
    box(cell, LI, right_column, y0 - 0.145, right_column + CONTACT, y0 - 0.495)
    square(cell, MCON, centre, gate_y, CONTACT)

    # inner nodes strapped across the strips
    middles = [bottom + width / 2 for bottom in bottoms]
    if strips > 1:
        for gate in gates[:-1]:
            column = gate + length + (STACK_GAP - CONTACT) / 2
            for middle in middles:
                square(cell, LICON, column + CONTACT / 2, middle, CONTACT)
            box(cell, LI, column, middles[0] - 0.165, column + CONTACT, middles[-1] + 0.165)

    drain_y, source_y = y0 - DRAIN_LINE, y0 + height + SOURCE_LINE
    for column, target in ((left_column, drain_y), (right_column, source_y)):
        for middle in middles:
            square(cell, LICON, column + CONTACT / 2, middle, CONTACT)
        low, high = min(middles[0] - 0.165, target - 0.085), max(middles[-1] + 0.165, target + 0.085)
        box(cell, LI, column, low, column + CONTACT, high)
        square(cell, MCON, column + CONTACT / 2, target, CONTACT)
    return {"source": source_y, "gate": gate_y, "drain": drain_y, "left": x0, "right": right}


def line(cell, x0, x1, y):
    box(cell, MET1, x0, y - LINE / 2, x1, y + LINE / 2)


def strap(cell, x, stops, down_to=None, up_to=None):
    """Vertical met2 strap with a via1 onto the met1 line at each height in `stops`."""
    low = min(stops) if down_to is None else down_to
    high = max(stops) if up_to is None else up_to
    box(cell, MET2, x - 0.15, low - 0.16, x + 0.15, high + 0.16)
    for y in stops:
        via1(cell, x, y)


# DELAY CELL SLICE
def delay_slice(cell, x):
    """One delay cell at `x`. The lines that run the length of the array are drawn by the caller."""
    heights = {}
    for name, kind, width, fingers, y0, flipped, source, gate, drain in CELL_ROWS:
        inverter = name in ("ni", "pi")
        row_x = INVERTER_X if inverter else ROW_X
        row = finger_row(cell, x + row_x, y0, kind, width, fingers, flipped, gate_with_source=inverter)
        for net, key in ((source, "source"), (gate, "gate"), (drain, "drain")):
            heights.setdefault(net, set()).add(row[key])
            if net in ("sn", "sp", "in"):
                line(cell, row["left"] - 0.06, row["right"] + 0.06, row[key])
    # local lines
    # The output line runs on to the jumper of the next cell.
    sn_inverter = max(heights["sn"])
    line(cell, x + INVERTER_X - 0.06, x + STRAP_X["inner"] + 0.3, sn_inverter)
    for y in heights["in"]:
        line(cell, x + JUMPER_X - 0.16, x + INVERTER_X + 1.0, y)
    out_y = heights["out"].pop()
    line(cell, x + INVERTER_X - 0.06, x + SLICE_PITCH + JUMPER_X + 0.2, out_y)

    # straps
    # The jumper carries the previous cell's output, so it runs on down as that cell's tap. In the gap
    # between slices it crosses only the long vbn and vss lines, not the starve rows.
    strap(cell, x + JUMPER_X, sorted(heights["in"]) + [out_y], down_to=VSS_RAIL[0] + 0.16)
    strap(cell, x + STRAP_X["supply"], [RAILS["vss"]] + sorted(heights["vss"]))
    strap(cell, x + STRAP_X["inner"], sorted(heights["sn"]))
    strap(cell, x + STRAP_X["bias"], sorted(heights["vbn"]))
    via2(cell, x + STRAP_X["bias"], VBN_TRACK)
    strap(cell, x + STRAP_X["supply"], sorted(heights["vdd"]) + [RAILS["vdd"]])
    strap(cell, x + STRAP_X["inner"], sorted(heights["sp"]))
    strap(cell, x + STRAP_X["bias"], sorted(heights["vbp"]))
    via2(cell, x + STRAP_X["bias"], VBP_TRACK)
    return min(heights["in"])


def load_slice(cell, x):
    heights = {}
    for name, kind, width, fingers, y0, flipped, source, gate, drain in LOAD_ROWS:
        row = finger_row(cell, x + INVERTER_X, y0, kind, width, fingers, flipped)
        for net, key in ((source, "source"), (gate, "gate"), (drain, "drain")):
            heights.setdefault(net, set()).add(row[key])
            line(cell, row["left"] - 0.06, row["right"] + 0.06, row[key])
    for y in heights["in"]:
        line(cell, x + JUMPER_X - 0.16, x + INVERTER_X + 1.0, y)
    strap(cell, x + JUMPER_X, sorted(heights["in"]) + [CELL_OUT_Y])
    strap(cell, x + STRAP_X["supply"], [RAILS["vss"]] + sorted(heights["vss"]))
    strap(cell, x + STRAP_X["supply"] + 1.0, sorted(heights["vdd"]) + [RAILS["vdd"]])


# MIRROR
def segment_width(fingers, length, name=""):
    if name.startswith("stack"):
        return max(stack_width(fingers, length), 2.2)
    return max(fingers * (FINGER_PITCH - LENGTH + length) + 0.29, 2.2)


def band_items(devices, groups):
    """Lone devices, then each group as a dummy, its halves mirrored about the centre, a dummy."""
    items = list(devices)
    for group in groups:
        name, width, length, fingers, drain, gate, source = group[0]
        dummy = ("dummy", width, length, DUMMY_FINGERS, source, source, source)
        halves = [(name, width, length, (fingers + 1) // 2, *nets) for name, width, length, fingers, *nets in group]
        mirrored = [
            (name, width, length, fingers - (fingers + 1) // 2, *nets)
            for name, width, length, fingers, *nets in reversed(group)
        ]
        items += [dummy] + halves + mirrored + [dummy]
    return items


def band_width(items):
    return sum(segment_width(fingers, length, name) + 0.9 for name, width, length, fingers, *nets in items)


def draw_band(cell, x, y0, kind, items, tracks):
    level = LOW_TRACKS if kind == "n" else HIGH_TRACKS
    for name, width, length, fingers, drain, gate, source in items:
        if name.startswith("stack"):
            row = stack_row(cell, x, y0, kind, width, fingers, length, STACK_STRIPS[name])
        else:
            row = finger_row(cell, x, y0, kind, width, fingers, False, length)
        right = x + segment_width(fingers, length, name)
        for i, (net, key) in enumerate(((source, "source"), (gate, "gate"), (drain, "drain"))):
            line(cell, x - 0.06, right, row[key])
            connect(cell, x + 0.35 + 0.7 * i, row[key], net, tracks, level)
        x = right + 0.9


def connect(cell, x, y, net, tracks, level):
    """Met2 stub from a met1 line at (x, y) to its net's rail or met3 track."""
    if net in RAILS:
        strap(cell, x, [y, RAILS[net]])
        return
    track = level[net]
    strap(cell, x, [y], down_to=min(y, track), up_to=max(y, track))
    via2(cell, x, track)
    tracks.setdefault((net, track), []).append(x)


# CAPACITORS
def capacitor(cell, x, y, side):
    """MIM capacitor with its capm at (x, y), which returns the outline of its bottom plate."""
    box(cell, CAPM, x, y, x + side, y + side)
    plate = (x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box(cell, MET3, *plate)
    box(cell, MET4, x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    via_array(cell, VIA3, x + 0.4, y + 0.4, x + side - 0.4, y + side - 0.4, 0.2, 0.4)
    return plate


def mirror(cell, right):
    tracks = {}
    nmos = band_items(MIRROR_NMOS, MIRROR_NMOS_GROUPS)
    pmos = band_items(MIRROR_PMOS, MIRROR_PMOS_GROUPS)
    left = right - max(band_width(nmos), band_width(pmos))
    draw_band(cell, right - band_width(nmos), MIRROR_NMOS_Y, "n", nmos, tracks)
    draw_band(cell, right - band_width(pmos), MIRROR_PMOS_Y, "p", pmos, tracks)

    for i, net in enumerate(sorted(set(LOW_TRACKS) & set(HIGH_TRACKS))):
        tie_x = left - 0.7 * (i + 1)
        low, high = LOW_TRACKS[net], HIGH_TRACKS[net]
        strap(cell, tie_x, [], down_to=low, up_to=high)
        for track in (low, high):
            via2(cell, tie_x, track)
            tracks.setdefault((net, track), []).append(tie_x)

    # CAPACITORS
    # Met3 of another net must stay 1.2 um from a bottom plate (capm.2b_a). The vbp track runs
    # into the plate of xcbp, and the top plate of xcbn reaches the vbn track on met4 under xcbp.
    bottom = 2.6
    cbp_plate = capacitor(cell, left - 0.7 * len(HIGH_TRACKS) - 4.0 - CBP_SIDE, bottom, CBP_SIDE)
    cbn_plate = capacitor(cell, cbp_plate[0] - 2.0 - 0.2 - CBN_SIDE, bottom, CBN_SIDE)
    drop_x = cbp_plate[2] + 1.8
    supply_stack(cell, drop_x, RAILS["vdd"], 4)
    box(cell, MET4, cbp_plate[2] - 3.0, bottom + CBP_SIDE - 0.8, drop_x, RAILS["vdd"])
    tab_x = cbn_plate[0] + 1.5
    box(cell, MET3, tab_x - 0.5, RAILS["vss"], tab_x + 0.5, cbn_plate[1] + 0.5)
    supply_stack(cell, tab_x, RAILS["vss"], 3)
    wire_x = cbn_plate[0] + 5.0
    box(cell, MET4, wire_x - 0.35, 0.5, wire_x + 0.35, bottom + 2.0)
    box(cell, MET4, wire_x - 0.35, 0.5, drop_x + 0.35, 1.2)
    box(cell, MET4, drop_x - 0.35, 0.5, drop_x + 0.35, VBN_TRACK + 0.2)
    via3(cell, drop_x, VBN_TRACK)
    tracks.setdefault(("vbn", VBN_TRACK), []).append(drop_x)
    tracks.setdefault(("vbp", VBP_TRACK), []).append(cbp_plate[0] + 1.0)
    return tracks, cbn_plate[0] - 1.0


# TOP
def draw():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("tdc_line")

    slices = 34  # front dummy, 32 active cells, end dummy
    start_y = [delay_slice(cell, i * SLICE_PITCH) for i in range(slices)][0]
    load_slice(cell, slices * SLICE_PITCH)
    array_end = slices * SLICE_PITCH

    # lines that run along the array
    for name, kind, width, fingers, y0, flipped, source, gate, drain in CELL_ROWS:
        if name in ("ni", "pi"):
            continue
        gate_y = (y0 - GATE_LINE) if not flipped else (y0 + width + GATE_LINE)
        source_y = (y0 + width + SOURCE_LINE) if not flipped else (y0 - SOURCE_LINE)
        line(cell, 0.3, array_end - 0.3, gate_y)
        if source_y > VSS_RAIL[1]:
            line(cell, 0.3, array_end - 0.3, source_y)

    tracks, left = mirror(cell, -1.0)
    right = array_end + 6.0
    for (net, y), xs in tracks.items():
        run_on = y in (VBN_TRACK, VBP_TRACK)
        end = array_end - 0.3 if run_on else max(xs) + 0.3
        width = 0.5 if run_on else 0.4
        box(cell, MET3, min(xs) - 0.3, y - width / 2, end, y + width / 2)

    # rails, taps and well
    box(cell, MET1, left, VSS_RAIL[0], right, VSS_RAIL[1])
    box(cell, MET1, left, VDD_RAIL[0], right, VDD_RAIL[1])
    box(cell, NWELL, left, NWELL_Y[0], right, NWELL_Y[1])
    for centre, tap_implant in ((RAILS["vss"], PSDM), (RAILS["vdd"], NSDM)):
        box(cell, TAP, left + 0.5, centre - 0.4, right - 0.5, centre + 0.4)
        box(cell, tap_implant, left + 0.375, centre - 0.525, right - 0.375, centre + 0.525)
        box(cell, LI, left + 0.6, centre - 0.165, right - 0.6, centre + 0.165)
        count = int((right - left - 1.4) // 0.5)
        for i in range(count):
            x = left + 0.8 + i * 0.5
            square(cell, LICON, x, centre, CONTACT)
            square(cell, MCON, x, centre, CONTACT)

    # ports
    label(cell, MET1_LABEL, "vss", left + 2.0, RAILS["vss"])
    label(cell, MET1_LABEL, "vdd", left + 2.0, RAILS["vdd"])
    label(cell, MET1_LABEL, "start", JUMPER_X + 0.6, start_y)
    for i in range(1, 33):
        label(cell, MET2_LABEL, f"d{i}", (i + 1) * SLICE_PITCH + JUMPER_X, 0.3)
    for net in ("ibias", "range"):
        label(cell, MET3_LABEL, net, min(tracks[(net, LOW_TRACKS[net])]), LOW_TRACKS[net])
    return library


def plot(library, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {
        NWELL: ("#d8d8a0", 0.5), DIFF: ("#3c9c3c", 0.8), TAP: ("#3c9c3c", 0.8), POLY: ("#d03030", 0.8),
        LI: ("#9050c0", 0.4), MET1: ("#3070d0", 0.35), MET2: ("#d08030", 0.45), MET3: ("#40b0b0", 0.35),
        CAPM: ("#806040", 0.5), MET4: ("#808080", 0.3),
    }
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(12, 6.4), dpi=100, height_ratios=(1, 3))
    for axes, (left, right) in ((whole, (x0 - 1, x1 + 1)), (detail, (-14.0, 2 * SLICE_PITCH + 1))):
        for layer, (colour, alpha) in colours.items():
            shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.set_xlim(left, right)
        axes.set_ylim(y0 - 1, y1 + 1)
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    whole.set_title("tdc_line: MIM capacitors, bias mirror, front dummy, 32 cells, end dummy and load")
    detail.set_title("unit diodes of the mirror, front dummy and cell 1")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "layout/tdc_line.py --png"})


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
