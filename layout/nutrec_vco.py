"""Layout of the relaxation VCO (nutrec_vco), written as GDS with gdstk.

Coordinates are integers in nm. Every terminal in the device row drops on Metal2 to a Metal3 track in the
channel under the row, except the comparators' two slowest nodes, which have tracks over their devices.
"""

import argparse
import collections
import os
from pathlib import Path

import gdstk

# layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

PORTS = ["VDD", "VSS", "VCTRL", "VBN", "EN", "CK", "CKB"]
STDCELL_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# MOS and tap drawing, from the kit's contact and gate rules
CONTACT = 160
CONTACT_PITCH = 360
GATE_TO_CONTACT = 110
ACTIV_OVER_CONTACT = 70
STRIP = 210  # Metal1 over a contact column, wide enough for a Via1
GATE_PIN = 450  # gate Via1 left of the active area
GATE_REACH = 595  # gate Metal1 end left of the active area
TAP = 360
GAP = 700  # between elements of a group
GROUP_GAP = 2000
DEVICE_Y = 800

# channel
POWER_WIDTH = 600
TRACK_WIDTH = 200
STUB = 200
QUIET = {"rampa", "rampb", "VCTRL", "steer"}
# the comparators' own nodes and their tracks, the high-impedance first stage nearest the row
LOCAL = {"tail": 0, "clamp": 0, "fold": 1}
# The first-stage node and the output of each comparator carry well under 1 uA, so each fF on them costs about
# 0.2 ns of delay. Their tracks run over the devices, above every Via1, where no other net's stub crosses them.
STRAPS = {"first": DEVICE_Y + 500, "trip": DEVICE_Y + 1100}
LOGIC = {"tripa", "tripb", "runa", "runb", "ga", "gb", "EN", "CK", "CKB", "resetn", "setn", "q", "qb", "qn"}
NEAR = ["tripa", "tripb", "resetn", "setn", "q", "qb", "qn", "runa", "runb"]  # in the order their tracks are taken
RESISTOR_X = -30280
VIA = 190

# ramp capacitor array
UNIT = 8700
UNIT_GAP = 5200
UNIT_PITCH = UNIT + UNIT_GAP
BUS = 1640
PLATE_MARGIN = 600
TIE = 1700  # dummy tie: a TopMetal1 tab and its TopVia1 onto the bottom plate

Pin = collections.namedtuple("Pin", "net x y stub")
Riser = collections.namedtuple("Riser", "net x y")


def snap(value):
    return int(round(value / 5.0)) * 5


class Drawing:
    """A gdstk cell with the terminals that the channel must reach."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)
        self.pins = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def pin(self, net, x, y, stub=None):
        self.pins.append(Pin(net, x, y, x if stub is None else stub))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def contact_column(drawing, centre, bottom, height):
    rows = max(1, (height - 2 * ACTIV_OVER_CONTACT + CONTACT_PITCH - CONTACT) // CONTACT_PITCH)
    span = rows * CONTACT + (rows - 1) * (CONTACT_PITCH - CONTACT)
    first = bottom + snap((height - span) / 2)
    for row in range(rows):
        y = first + row * CONTACT_PITCH
        drawing.box(CONT, centre - CONTACT // 2, y, centre + CONTACT // 2, y + CONTACT)


def mos(drawing, x0, kind, width, length, fingers, drain, gate, source):
    """One MOS with its fingers on one diffusion, source strips at both ends; returns its right edge.
    The gate contacts and every Via1 sit at the bottom, nearest the channel, to keep the stubs short."""
    y0, top = DEVICE_Y, DEVICE_Y + width
    pitch = length + CONTACT + 2 * GATE_TO_CONTACT
    right = x0 + fingers * pitch + CONTACT + 2 * ACTIV_OVER_CONTACT
    drawing.box(ACTIV, x0, y0, right, top)
    for strip in range(fingers + 1):
        centre = x0 + ACTIV_OVER_CONTACT + CONTACT // 2 + strip * pitch
        contact_column(drawing, centre, y0, width)
        drawing.box(METAL1, centre - STRIP // 2, y0, centre + STRIP // 2, top)
        drawing.pin(source if strip % 2 == 0 else drain, centre, y0 + 145)

    # gates joined by a poly bar below the diffusion, one contact a finger
    first = x0 + ACTIV_OVER_CONTACT + CONTACT + GATE_TO_CONTACT
    for finger in range(fingers):
        left = first + finger * pitch
        centre = left + length // 2
        drawing.box(GATPOLY, left, y0 - 180, left + length, top + 180)
        drawing.box(GATPOLY, centre - 150, y0 - 480, centre + 150, y0 - 180)
        drawing.box(CONT, centre - 80, y0 - 410, centre + 80, y0 - 250)
    last = first + (fingers - 1) * pitch
    drawing.box(GATPOLY, first, y0 - 480, last + length, y0 - 180)
    drawing.box(METAL1, x0 - GATE_REACH, y0 - 460, last + length // 2 + 130, y0 - 200)
    drawing.pin(gate, x0 - GATE_PIN, y0 - 330)

    if kind == "p":
        drawing.box(PSD, x0 - 180, y0 - 580, right + 180, top + 300)
        return right + 180
    return right


def tap(drawing, x0, height, kind, net):
    y0 = DEVICE_Y
    drawing.box(ACTIV, x0, y0, x0 + TAP, y0 + height)
    contact_column(drawing, x0 + TAP // 2, y0, height)
    drawing.box(METAL1, x0 + TAP // 2 - STRIP // 2, y0, x0 + TAP // 2 + STRIP // 2, y0 + height)
    if kind == "p":
        drawing.box(PSD, x0 - 30, y0 - 30, x0 + TAP + 30, y0 + height + 30)
    drawing.pin(net, x0 + TAP // 2, y0 + 145)
    return x0 + TAP


def group(drawing, x, kind, devices):
    """Devices of one type between two taps; a PMOS group gets its own NWell. Returns the right edge."""
    tap_height = min(3000, max(device[0] for device in devices))
    tap_kind, tap_net = ("n", "VDD") if kind == "p" else ("p", "VSS")
    left = x
    x = tap(drawing, x, tap_height, tap_kind, tap_net) + GAP
    for width, length, fingers, drain, gate, source in devices:
        x = mos(drawing, x + GATE_REACH, kind, width, length, fingers, drain, gate, source) + GAP
    right = tap(drawing, x, tap_height, tap_kind, tap_net)
    if kind == "p":
        height = max(device[0] for device in devices)
        drawing.box(NWELL, left - 310, DEVICE_Y - 400, right + 310, DEVICE_Y + height + 700)
        return right + 310
    return right


def comparator(library):
    """Comparator A: input pair outside, output stage towards the latch. B is its mirror image.
    The first-stage node and the output are the slow nodes: their devices sit together, and the two tracks
    meet only at XPgain."""
    drawing = Drawing(library, "nutrec_cmp")
    x = group(drawing, 0, "n", [
        (1500, 2000, 2, "tail", "VBN", "VSS"),  # XNtail1, XNtail2
        (5000, 1000, 1, "VDD", "INP", "tail"),  # XNinp, common centroid with XNinn
        (5000, 1000, 1, "fold", "INN", "tail"),
        (5000, 1000, 1, "fold", "INN", "tail"),
        (5000, 1000, 1, "VDD", "INP", "tail"),
        (1300, 2000, 1, "first", "VBN", "VSS"),  # XNsink
    ]) + GROUP_GAP
    x = group(drawing, x, "p", [
        (2500, 500, 3, "fold", "PA", "VDD"),  # XPsrc1..3
        (2000, 200, 1, "first", "PC", "fold"),  # XPcas
        (1000, 500, 1, "clamp", "VCL", "first"),  # XPclamp
        (500, 130, 1, "first", "HOLDN", "VDD"),  # XPhold
        (1000, 500, 1, "OUT", "first", "VDD"),  # XPgain
    ]) + GROUP_GAP
    drawing.width = group(drawing, x, "n", [
        (750, 2000, 1, "OUT", "VBN", "VSS"),  # XNload
        (500, 130, 1, "OUT", "DROP", "VSS"),  # XNdrop
        (1000, 130, 1, "clamp", "HOLDN", "VSS"),  # XNclampon
    ])
    return drawing


def bias(library):
    """Comparator bias and the ramp A switches, left of comparator A."""
    drawing = Drawing(library, "nutrec_vco_bias")
    x = group(drawing, 0, "p", [
        (2500, 500, 2, "PA", "PA", "VDD"),  # XPref1, XPref2
        (1000, 500, 1, "rep", "rep", "VDD"),  # XPrep
        (4000, 500, 4, "VCL", "VCL", "rep"),  # XPlev, four 4 um fingers
        (2000, 130, 1, "rampa", "ga", "VDD"),  # XPrecha
    ]) + GROUP_GAP
    drawing.width = group(drawing, x, "n", [
        (1500, 2000, 1, "PC", "VBN", "VSS"),  # XNref
        (750, 2000, 1, "VCL", "VBN", "VSS"),  # XNlev
        (1000, 130, 1, "rampa", "ga", "steer"),  # XNsteera
    ])
    return drawing


def sink(library):
    """Iref sink, its cascode bias and the ramp B switches, right of comparator B."""
    drawing = Drawing(library, "nutrec_vco_sink")
    x = group(drawing, 0, "n", [
        (1000, 130, 1, "rampb", "gb", "steer"),  # XNsteerb
        (4000, 500, 1, "steer", "vbnc", "sink"),  # XNcas
        (1500, 2000, 4, "sink", "VBN", "VSS"),  # XNsink1..4, interdigitated
        (500, 500, 1, "vbnc", "vbnc", "stack"),  # XNcb
        (750, 2000, 1, "stack", "stack", "VSS"),  # XNstack
    ]) + GROUP_GAP
    drawing.width = group(drawing, x, "p", [
        (2000, 130, 1, "rampb", "gb", "VDD"),  # XPrechb
        (2500, 500, 1, "vbnc", "PA", "VDD"),  # XPcb
    ])
    return drawing


# SR latch: (instance, cell, {pin: net}, mirrored). Xreset is mirrored so that its trip input is the latch's
# leftmost pin and the comparator's output track ends there; Xset's is the rightmost as drawn.
LATCH = [
    ("Xreset", "sg13g2_nand2_1", {"Y": "resetn", "A": "tripa", "B": "EN"}, True),
    ("Xqb", "sg13g2_nand3_1", {"Y": "qb", "A": "resetn", "B": "q", "C": "EN"}, False),
    ("fill_qb", "sg13g2_fill_1", {}, False),
    ("Xq", "sg13g2_nand2_1", {"Y": "q", "A": "setn", "B": "qb"}, False),
    ("Xqn", "sg13g2_inv_1", {"Y": "qn", "A": "q"}, False),
    ("Xga", "sg13g2_and2_1", {"X": "ga", "A": "q", "B": "EN"}, False),
    ("Xruna", "sg13g2_dlygate4sd3_1", {"X": "runa", "A": "ga"}, False),
    ("supply", "sg13g2_fill_2", {}, False),
    ("Xck", "sg13g2_buf_2", {"X": "CK", "A": "q"}, False),
    ("Xckb", "sg13g2_inv_2", {"Y": "CKB", "A": "q"}, False),
    ("Xgb", "sg13g2_and2_1", {"X": "gb", "A": "qn", "B": "EN"}, False),
    ("Xrunb", "sg13g2_dlygate4sd3_1", {"X": "runb", "A": "gb"}, False),
    ("Xset", "sg13g2_nand2_1", {"Y": "setn", "A": "tripb", "B": "EN"}, False),
]
# nand3's Y sits over its A: Y's via goes to its top end and jogs right over the fill cell
LATCH_VIA = {("sg13g2_nand3_1", "Y"): (1925, 2900, 2550), ("sg13g2_and2_1", "A"): (450, 680, None)}


def latch(library):
    drawing = Drawing(library, "nutrec_srlatch")
    x = 0
    kit = gdstk.read_gds(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL_GDS)
    cells = {cell.name: cell for cell in kit.cells}
    for instance, name, nets, mirrored in LATCH:
        cell = cells[name]
        if name not in {each.name for each in library.cells}:
            library.add(cell, *cell.dependencies(True))
        (_, _), (right, _) = cell.bounding_box()
        width = snap(right * 1000) - 240  # the boundary, not the NWell overhang
        if mirrored:
            drawing.cell.add(gdstk.Reference(cell, ((x + width) / 1000, 0), rotation=3.141592653589793, x_reflection=True))
        else:
            drawing.cell.add(gdstk.Reference(cell, (x / 1000, 0)))
        at = (lambda u: x + width - u) if mirrored else (lambda u: x + u)
        shapes = {label.text: label for label in cell.labels}
        pins = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (8, 2)]
        for pin, net in nets.items():
            if (name, pin) in LATCH_VIA:
                via_x, via_y, stub = LATCH_VIA[name, pin]
                drawing.pin(net, at(via_x), via_y, None if stub is None else at(stub))
                continue
            shape = next(polygon for polygon in pins if polygon.contain(shapes[pin].origin))
            (left, bottom), (right, upper) = shape.bounding_box()
            drawing.pin(net, at(snap((left + right) * 500)), snap((bottom + upper) * 500))
        if name == "sg13g2_fill_2":
            drawing.pin("VDD", at(250), 3780)
            drawing.pin("VSS", at(710), 0)
        x += width
    drawing.width = x
    return drawing


def mim_unit(drawing, x, y, vias=True):
    drawing.box(MIM, x, y, x + UNIT, y + UNIT)
    if vias:
        for column in range(7):
            for row in range(7):
                drawing.box(VMIM, x + 360 + column * 1260, y + 360 + row * 1260, x + 780 + column * 1260, y + 780 + row * 1260)
    drawing.box(TOPMETAL1, x - 60, y - 60, x + UNIT + 60, y + UNIT + 60)


def array(drawing, bottom):
    """Eight units and sixteen dummies in six columns and four rows, A and B on a common centroid:
    upper active row A B B A, lower B A A B. The A bus runs above the active rows and leaves on the left,
    the B bus runs below them and leaves on the right; each returns as a Metal4 riser. Returns the risers."""
    x0 = -(6 * UNIT + 5 * UNIT_GAP) // 2
    y0 = bottom + PLATE_MARGIN + TIE
    xs = [x0 + column * UNIT_PITCH for column in range(6)]
    ys = [y0 + row * UNIT_PITCH for row in range(4)]
    nets = {(1, 2): "rampa", (2, 2): "rampb", (3, 2): "rampb", (4, 2): "rampa",
            (1, 1): "rampb", (2, 1): "rampa", (3, 1): "rampa", (4, 1): "rampb"}
    half = BUS // 2
    for column in range(6):
        for row in range(4):
            x, y = xs[column], ys[row]
            mim_unit(drawing, x, y)
            plate = [x - PLATE_MARGIN, y - PLATE_MARGIN, x + UNIT + PLATE_MARGIN, y + UNIT + PLATE_MARGIN]
            if (column, row) in nets:
                drawing.box(METAL5, *plate)
                continue
            # dummy: top plate tied to its own bottom plate beside the unit, away from the array
            if column in (0, 5):
                side = x - 60 - TIE if column == 0 else x + UNIT + 60
                drawing.box(TOPMETAL1, side, y + UNIT // 2 - TIE // 2, side + TIE, y + UNIT // 2 + TIE // 2)
                drawing.via(TOPVIA1, side + TIE // 2, y + UNIT // 2, 420)
                plate[0 if column == 0 else 2] += -TIE if column == 0 else TIE
            else:
                side = y - 60 - TIE if row == 0 else y + UNIT + 60
                drawing.box(TOPMETAL1, x + UNIT // 2 - TIE // 2, side, x + UNIT // 2 + TIE // 2, side + TIE)
                drawing.via(TOPVIA1, x + UNIT // 2, side + TIE // 2, 420)
                plate[1 if row == 0 else 3] += -TIE if row == 0 else TIE
            drawing.box(METAL5, *plate)

    # Bottom plates are joined by 1 um Metal5 links that cross under the ramp wiring only, so the ramp nodes
    # see little Metal5 beneath them: every column top to bottom, and the two dummy rows end to end.
    for column in range(6):
        middle = xs[column] + UNIT // 2
        drawing.box(METAL5, middle - 500, ys[0] + UNIT // 2, middle + 500, ys[3] + UNIT // 2)
    for row in (0, 3):
        middle = ys[row] + UNIT // 2
        drawing.box(METAL5, xs[0] + UNIT // 2, middle - 500, xs[5] + UNIT // 2, middle + 500)

    # buses in the gaps next to the active rows
    top_bus = ys[2] + UNIT + UNIT_GAP // 2
    bottom_bus = ys[1] - UNIT_GAP // 2
    exit_a = xs[0] - PLATE_MARGIN - TIE - 1200
    exit_b = xs[5] + UNIT + PLATE_MARGIN + TIE + 1200
    drawing.box(TOPMETAL1, exit_a - half, top_bus - half, xs[4] + UNIT + 60, top_bus + half)
    drawing.box(TOPMETAL1, xs[1] - 60, bottom_bus - half, exit_b + half, bottom_bus + half)
    for column in (1, 4):
        drawing.box(TOPMETAL1, xs[column] - 60, ys[2] + UNIT, xs[column] + UNIT + 60, top_bus)
        drawing.box(TOPMETAL1, xs[column] - 60, bottom_bus, xs[column] + UNIT + 60, ys[1])

    # straps in the column gaps: upper B units down to the B bus, lower A units up to the A bus
    for column, unit in ((1, 2), (3, 3)):
        middle = xs[column] + UNIT + UNIT_GAP // 2
        drawing.box(TOPMETAL1, middle - half, bottom_bus, middle + half, ys[2] + UNIT + 60)
        near, far = (middle, xs[unit] + 60) if unit > column else (xs[unit] + UNIT - 60, middle)
        drawing.box(TOPMETAL1, near, ys[2] - 60, far, ys[2] + UNIT + 60)
    middle = xs[2] + UNIT + UNIT_GAP // 2
    drawing.box(TOPMETAL1, middle - half, ys[1] - 60, middle + half, top_bus)
    drawing.box(TOPMETAL1, xs[2] + UNIT, ys[1] - 60, xs[3], ys[1] + UNIT + 60)

    # exits: TopVia1 onto a Metal5 island, Via4 down to Metal4
    for x, y in ((exit_a, top_bus), (exit_b, bottom_bus)):
        drawing.via(TOPVIA1, x, y, 420)
        drawing.box(METAL5, x - 500, y - 500, x + 500, y + 500)
        drawing.box(METAL4, x - 500, y - 500, x + 500, y + 500)
        for dx in (-205, 205):
            for dy in (-205, 205):
                drawing.via(VIA4, x + dx, y + dy)

    # bottom plates to the VSS track, from the lower dummy row's link on the axis
    tie = ys[0] + UNIT // 2
    drawing.box(METAL4, -500, tie - 500, 500, tie + 500)
    for dx in (-205, 205):
        for dy in (-205, 205):
            drawing.via(VIA4, dx, tie + dy)
    return [Riser("rampa", exit_a, top_bus), Riser("rampb", exit_b, bottom_bus), Riser("VSS", 0, tie)]


def resistor(drawing, library, path, x, y):
    """XRcas from the kit's rhigh PCell, turned to lie along x; returns the risers of its two heads."""
    cell = next(cell for cell in gdstk.read_gds(path).cells if cell.name == "rhigh")
    library.add(cell)
    drawing.cell.add(gdstk.Reference(cell, (x / 1000, y / 1000), rotation=-1.5707963267948966))
    risers = []
    for net, head in (("pa", x - 280), ("pc", x + 60280)):
        for layer in (VIA1, VIA2, VIA3):
            drawing.via(layer, head, y - 250)
        drawing.box(METAL2, head - 200, y - 450, head + 200, y - 50)
        drawing.box(METAL3, head - 200, y - 450, head + 200, y - 50)
        risers.append(Riser(net, head, y - 250))
    return risers


def place(pins, dx, mirror=False, nets=None):
    nets = nets or {}
    sign = -1 if mirror else 1
    return [Pin(nets.get(pin.net, pin.net), dx + sign * pin.x, pin.y, dx + sign * pin.stub) for pin in pins]


def pack(spans, first, pitch, fixed=None):
    """Left-edge packing of {net: (low, high)} onto tracks from y = first downwards, after the nets whose
    track index is fixed: {net: y}."""
    fixed = fixed or {}
    taken = collections.defaultdict(list)
    for net, index in fixed.items():
        taken[index].append(spans[net])
    tracks = {net: first - index * pitch for net, index in fixed.items()}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (NEAR.index(item[0]) if item[0] in NEAR else 0, item[1])):
        if net in fixed:
            continue
        index = 0
        while any(low < other_high + 500 and other_low < high + 500 for other_low, other_high in taken[index]):
            index += 1
        taken[index].append((low, high))
        tracks[net] = first - index * pitch
    return tracks


def assign_tracks(pins, risers):
    """One Metal3 track a net, in bands from the row down: the comparators' and the latch's own nodes, VSS, the
    other logic, VDD, bias, and last the ramp nodes, VCTRL and the steering node. The comparators' first stage
    and output are the slowest nodes, so their band lies right under the row. The supplies screen the bias from
    the logic, and no other net's stub crosses the bottom band."""
    spans = {}
    for net, x in [(pin.net, pin.stub) for pin in pins] + [(riser.net, riser.x) for riser in risers]:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans = {net: (low - 400, max(high + 400, low + 1000)) for net, (low, high) in spans.items()}
    strapped = {net: STRAPS[net[:-1]] for net in spans if net[:-1] in STRAPS}
    near = {net for net in spans if (net[:-1] in LOCAL or net in NEAR) and net not in strapped}
    bands = [(near, 800), ({"VSS"}, None), (LOGIC - near - set(strapped), 600), ({"VDD"}, None),
             (set(spans) - near - set(strapped) - LOGIC - QUIET - {"VSS", "VDD"}, 600), (QUIET, 1200)]
    tracks, edge = {}, -1100
    for nets, pitch in bands:
        half = TRACK_WIDTH // 2 if pitch else POWER_WIDTH // 2
        edge -= 700 if nets is QUIET else 0
        fixed = {net: LOCAL[net[:-1]] for net in nets if net[:-1] in LOCAL}
        packed = pack({net: span for net, span in spans.items() if net in nets}, edge - half, pitch or 0, fixed)
        tracks.update(packed)
        edge = min(packed.values(), default=edge + half) - half - (1000 if nets is near else 300)
    tracks.update(strapped)
    return spans, tracks


def check_spacing(shapes, space, what):
    """shapes: (net, x0, y0, x1, y1). Shapes of different nets must keep space apart."""
    ordered = sorted(shapes, key=lambda shape: shape[1])
    for index, (net, x0, y0, x1, y1) in enumerate(ordered):
        for other, ox0, oy0, ox1, oy1 in ordered[index + 1:]:
            if ox0 >= x1 + space:
                break
            if other != net and oy0 < y1 + space and y0 < oy1 + space:
                raise SystemExit(f"{what}: {net} at ({x0 / 1000}, {y0 / 1000}) is too close to {other} at ({ox0 / 1000}, {oy0 / 1000})")


def route(drawing, pins, risers):
    spans, tracks = assign_tracks(pins, risers)
    metal2, metal4 = [], []
    for net, (low, high) in spans.items():
        half = POWER_WIDTH // 2 if net in ("VDD", "VSS") else TRACK_WIDTH // 2
        drawing.box(METAL3, low, tracks[net] - half, high, tracks[net] + half)
        if net in PORTS:
            drawing.cell.add(gdstk.Label(net, ((low + 300) / 1000, tracks[net] / 1000), layer=METAL3_LABEL[0], texttype=METAL3_LABEL[1]))
    for pin in pins:
        track = tracks[pin.net]
        drawing.via(VIA1, pin.x, pin.y)
        drawing.via(VIA2, pin.stub, track)
        if pin.stub != pin.x:
            left, right = sorted((pin.x, pin.stub))
            metal2.append((pin.net, left - 145, pin.y - 100, right + 100, pin.y + 100))
            top = max(track + 145, pin.y + 100)
        else:
            top = max(track, pin.y) + 145
        bottom = min(track, pin.y) - 145
        metal2.append((pin.net, pin.stub - STUB // 2, bottom, pin.stub + STUB // 2, max(top, bottom + 720)))
    for riser in risers:
        track = tracks[riser.net]
        drawing.via(VIA3, riser.x, track)
        metal4.append((riser.net, riser.x - 150, min(track, riser.y) - 150, riser.x + 150, max(track, riser.y) + 150))
    check_spacing(metal2, 210, "Metal2")
    check_spacing(metal4, 240, "Metal4")
    for net, *box in metal2:
        drawing.box(METAL2, *box)
    for net, *box in metal4:
        drawing.box(METAL4, *box)


def build(rhigh):
    library = gdstk.Library("nutrec_vco", unit=1e-6, precision=1e-9)
    top = Drawing(library, "nutrec_vco")
    cmp, srlatch, left, right = comparator(library), latch(library), bias(library), sink(library)
    cmp_nets = {
        "A": {"INP": "rampa", "INN": "VCTRL", "HOLDN": "runa", "DROP": "runb", "OUT": "tripa", "PA": "pa", "PC": "pc", "VCL": "vcl"},
        "B": {"INP": "rampb", "INN": "VCTRL", "HOLDN": "runb", "DROP": "runa", "OUT": "tripb", "PA": "pa", "PC": "pc", "VCL": "vcl"},
    }
    for side in "AB":
        cmp_nets[side].update({net: f"{net}{side.lower()}" for net in [*LOCAL, *STRAPS] if net != "trip"})
    bias_nets = {"PA": "pa", "PC": "pc", "VCL": "vcl"}

    # The latch sits on the array's axis and the comparators are mirrored about it, outputs facing it. The bias
    # and the A switches are left of comparator A, the sink and the B switches right of comparator B.
    latch_x = -snap(srlatch.width / 2)
    inner = latch_x - GROUP_GAP
    left_x = inner - cmp.width - GROUP_GAP - left.width
    right_x = -inner + cmp.width + GROUP_GAP
    placed = [(srlatch, latch_x, False, {}), (cmp, inner - cmp.width, False, cmp_nets["A"]),
              (cmp, -inner + cmp.width, True, cmp_nets["B"]), (left, left_x, False, bias_nets), (right, right_x, False, bias_nets)]
    pins = []
    for drawing, x, mirror, nets in placed:
        if mirror:
            top.cell.add(gdstk.Reference(drawing.cell, (x / 1000, 0), rotation=3.141592653589793, x_reflection=True))
        else:
            top.cell.add(gdstk.Reference(drawing.cell, (x / 1000, 0)))
        pins += place(drawing.pins, x, mirror, nets)

    row_top = max(polygon.bounding_box()[1][1] for drawing, *_ in placed for polygon in drawing.cell.get_polygons())
    risers = array(top, snap(row_top * 1000) + 2000)
    heads = [Riser("pa", RESISTOR_X - 280, 0), Riser("pc", RESISTOR_X + 60280, 0)]
    lowest = min(assign_tracks(pins, risers + heads)[1].values())
    risers += resistor(top, library, rhigh, RESISTOR_X, lowest - 1500)
    route(top, pins, risers)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rhigh", required=True, help="GDS of the kit's rhigh PCell, w=0.5u l=60u")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    library = build(options.rhigh)
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(options.out)


if __name__ == "__main__":
    main()
