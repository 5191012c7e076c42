# ==============================================================================
# draw_comparator.py     layout of the comparator with its offset trim
# ==============================================================================
# Run with klayout -zz -r and KLAYOUT_PATH set to the kit's klayout folder.
# The left half (intp side) is drawn once as the cell comparator_half and
# placed twice, the second copy mirrored about x = 0, so intp and intn, the
# two trim arrays and every bit line pair are mirror images. Only the nets
# that cross the axis and the single devices on it are drawn in the top cell.

import os

import pya

OUTPUT = os.environ.get("COMPARATOR_GDS", "build/layout/comparator.gds")

LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
    "Via3":    (49, 0),
    "Metal4":  (50, 0),
    "Via4":    (66, 0),
    "Metal5":  (67, 0),
}

PIN_LAYERS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal4": (50, 2, 25), "Metal5": (67, 2, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
half = layout.create_cell("comparator_half")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# ------------------------------------------------------------------------------
# Shapes and vias
# ------------------------------------------------------------------------------

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def around(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hwire(cell, layer, y, x1, x2, width=0.2):
    box(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=0.2):
    box(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via1(cell, x, y, patch=0.45):
    around(cell, "Metal1", x, y, 0.21, patch)
    around(cell, "Via1", x, y, 0.19, 0.19)
    around(cell, "Metal2", x, y, 0.2, 0.29)


def via2(cell, x, y):
    around(cell, "Metal2", x, y, 0.2, 0.29)
    around(cell, "Via2", x, y, 0.19, 0.19)
    around(cell, "Metal3", x, y, 0.29, 0.2)


def via3(cell, x, y):
    around(cell, "Metal3", x, y, 0.29, 0.2)
    around(cell, "Via3", x, y, 0.19, 0.19)
    around(cell, "Metal4", x, y, 0.2, 0.29)


def gate_contact(cell, x, y, up=True):
    """Poly pad with contact, Metal1 pad and Via1 to a Metal2 pad."""
    around(cell, "GatPoly", x, y, 0.3, 0.3)
    around(cell, "Cont", x, y, 0.16, 0.16)
    around(cell, "Metal1", x, y, 0.3, 0.3)
    if up:
        around(cell, "Via1", x, y, 0.19, 0.19)
        around(cell, "Metal2", x, y, 0.2, 0.29)


def label(name, layer, x, y):
    number, pin, text = PIN_LAYERS[layer]
    around(top, layer, x, y, 0.2, 0.2)
    top.shapes(layout.layer(number, pin)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, text)).insert(pya.DText(name, x, y))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

class Device:
    """A kit PCell placed in a cell, with its stripes and gates in that cell's um."""

    def __init__(self, cell, kind, width, length, fingers, x, y, flip=False):
        params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise SystemExit("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
        sign = -1 if flip else 1
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, x, y)))

        cont = sorted({round((s.dbbox().left + s.dbbox().right) / 2, 3)
                       for s in pcell.each_shape(layout.layer(6, 0))})
        polys = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                        for s in pcell.each_shape(layout.layer(5, 0))})
        active = pya.DBox()
        for s in pcell.each_shape(layout.layer(1, 0)):
            active += s.dbbox()
        self.stripes = [x + c for c in cont]
        self.fingers = [(x + left, x + right) for left, right in polys]
        self.gates = [(left + right) / 2 for left, right in self.fingers]
        low, high = sorted((y + sign * active.bottom, y + sign * active.top))
        self.bottom, self.top = low, high
        self.middle = (low + high) / 2
        self.left, self.right = x + active.left, x + active.right


def ptap(cell, x1, x2, y):
    """Substrate tie strip from x1 to x2, centred on y."""
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1:.2f}u", "l": "0.78u"})
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x1, y - 0.39)))


def ntap(cell, x1, x2, y):
    """Well tie strip, 1 um tall, centred on y."""
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{x2 - x1:.2f}u", "l": "1u"})
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x1, y - 0.5)))


def mirrored(net):
    """The net that the mirror image of a left-half terminal lands on."""
    pairs = {"intp": "intn", "p1": "n1", "outn": "outp", "rst_n": "set_n", "qb": "q", "inn": "inp"}
    pairs.update({right: left for left, right in pairs.items()})
    return pairs.get(net, net)


# ------------------------------------------------------------------------------
# Core devices
# ------------------------------------------------------------------------------
# Every core terminal ends in a Metal2 pad that faces a routing channel. Gate
# contacts sit beside the device at the end of a poly bar, so that the Metal2
# stubs of the stripes pass them. Terminals of the left half are recorded and
# mirrored, and the top cell runs the stubs and the Metal3 tracks of both
# halves, so intp and intn get tracks of equal length.

terminals = []


def island(cell, kind, width, length, fingers, stripes, gates, left, edge, toward, rail, channel, pad=-1):
    """A device whose active edge at y = edge faces a channel (toward = +1 above, -1 below).

    stripes: a net, "rail" (Metal1 to the rail at y = rail) or "" (no connection)
    per stripe; gates: a net per finger, or "dummy" to tie the gate to stripe 0."""
    height = max(width / fingers, 0.3)
    bottom = edge - height if toward > 0 else edge
    device = Device(cell, kind, width, length, fingers, left, bottom)
    far = device.bottom if toward > 0 else device.top

    for x, net in zip(device.stripes, stripes):
        if net == "rail":
            box(cell, "Metal1", x - 0.08, rail, x + 0.08, far + toward * 0.1)
        elif net:
            y = edge - toward * 0.225 if height >= 0.45 else device.middle
            via1(cell, x, y)
            terminals.append((channel, net, x, y))
        else:
            box(cell, "Metal1", x - 0.08, edge - toward * 0.1, x + 0.08, edge + toward * 0.3)

    bar_inner, bar_outer = edge + toward * 0.18, edge + toward * 0.48
    pad_y = edge + toward * 0.33
    groups = [[0]]
    for finger in range(1, fingers):
        if gates[finger] == gates[finger - 1]:
            groups[-1].append(finger)
        else:
            groups.append([finger])
    for number, group in enumerate(groups):
        first, last = device.fingers[group[0]], device.fingers[group[-1]]
        net = gates[group[0]]
        if number == 0 and pad < 0:
            pad_x = device.left - 0.45
            box(cell, "GatPoly", pad_x - 0.15, bar_inner, last[1], bar_outer)
        else:
            pad_x = device.right + 0.45
            box(cell, "GatPoly", first[0], bar_inner, pad_x + 0.15, bar_outer)
        # The PCell's poly of a 0.15 um finger ends 0.18 um past the channel,
        # short of a bar placed from the wider contact region, so fill it in.
        for finger in group:
            x1, x2 = device.fingers[finger]
            box(cell, "GatPoly", x1, edge, x2, bar_inner)
        if net == "dummy":
            gate_contact(cell, pad_x, pad_y, up=False)
            stripe = device.stripes[0]
            box(cell, "Metal1", pad_x, pad_y - 0.15, stripe + 0.08, pad_y + 0.15)
            box(cell, "Metal1", stripe - 0.08, edge, stripe + 0.08, pad_y)
        else:
            gate_contact(cell, pad_x, pad_y)
            terminals.append((channel, net, pad_x, pad_y))
    return device


# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------

VSS_DRIVER = 3.6      # rail centres
VDD_DRIVER = 9.8
VSS_LOGIC = 13.8
VDD_LOGIC = 23.5
VSS_QUAD = 24.9
VSS_INPUT = 30.8
VSS_TOP = 38.75
TOP_EDGE = 39.25

N_TOP = 5.7           # driver band
GATE_Y = 6.05
P_BOTTOM = 6.4
LOW_TRACK = [0.7 + 0.45 * bit for bit in range(6)]
MATCH_TRACK = [4.2 + 0.45 * bit for bit in range(6)]
HIGH_TRACK = [10.75 + 0.45 * bit for bit in range(6)]

# In the logic channel every N row stub that shares a column with a P row
# stub must land on a lower track, and the shared intp and p1 tracks have only
# nets of both halves beside them. This order meets both.
LOGIC_N_TOP = 15.6    # second stage and output latch
LOGIC_P_BOTTOM = 21.6
LOGIC_TRACKS = ["p1", "intp", "dec", "outn", "outp", "qb", "q", "clkc_b", "set_n", "tail2", "clkc"]
LOGIC_SHARED = {"rst_n": "set_n", "intn": "intp", "n1": "p1"}

QUAD_LOW_TOP = 26.2   # cross-coupled pair
QUAD_HIGH_BOTTOM = 29.53
QUAD_TRACKS = ["p1", "intp", "intn", "n1"]

INPUT_BOTTOM = 32.75  # input pair
GATE_TRACKS = ["inp", "inn"]
DRAIN_TRACKS = ["n1", "tail", "p1"]
DRAIN_PITCH = 0.75
TAIL_BOTTOM = 37.5


def track_y(channel, net):
    if channel == "logic":
        return 16.35 + 0.45 * LOGIC_TRACKS.index(LOGIC_SHARED.get(net, net))
    if channel == "quad":
        return 26.95 + 0.6 * QUAD_TRACKS.index(net)
    if channel == "gate":
        return 31.6 + 0.45 * GATE_TRACKS.index(net)
    return 35.15 + DRAIN_PITCH * DRAIN_TRACKS.index(net)


# ------------------------------------------------------------------------------
# Bit line drivers
# ------------------------------------------------------------------------------
# Stage a of bit k sits left of the axis (input trimk, output bitk_n) and its
# mirror image right of it is stage b (input bitk_n, output bitk). Each stage
# is a stacked PMOS pull-up over a single NMOS with one poly gate.

DRIVER_N = [0.15, 0.15, 0.15, 0.3, 0.6, 1.2]
DRIVER_P = [2 * width for width in DRIVER_N]
STAGE_PITCH = 2.4
STAGE_INNER = 2.2

stage_gate = []
stage_out = []
stage_middle = []

for bit in range(6):
    origin = -(STAGE_INNER + STAGE_PITCH * bit) - 1.85
    pmos = Device(half, "pmos", 2 * DRIVER_P[bit], 0.13, 2, origin, P_BOTTOM)
    out_x = pmos.stripes[2]
    nmos = Device(half, "nmos", DRIVER_N[bit], 0.13, 1, out_x - 0.15, N_TOP - max(DRIVER_N[bit], 0.3))

    # shared gate
    left = pmos.fingers[0][0]
    right = nmos.fingers[0][1]
    box(half, "GatPoly", left - 0.085, GATE_Y - 0.15, right, GATE_Y + 0.15)
    for x1, x2 in pmos.fingers:
        box(half, "GatPoly", x1, GATE_Y, x2, pmos.bottom)
    x1, x2 = nmos.fingers[0]
    box(half, "GatPoly", x1, nmos.top, x2, GATE_Y)
    gate_x = pmos.gates[0] - 0.085
    gate_contact(half, gate_x, GATE_Y)
    stage_gate.append(gate_x)

    # rails and the floating stack node
    box(half, "Metal1", pmos.stripes[0] - 0.08, pmos.top - 0.1, pmos.stripes[0] + 0.08, VDD_DRIVER)
    box(half, "Metal1", nmos.stripes[1] - 0.08, VSS_DRIVER, nmos.stripes[1] + 0.08, nmos.bottom + 0.1)
    box(half, "Metal1", pmos.stripes[1] - 0.08, pmos.bottom, pmos.stripes[1] + 0.08, pmos.bottom + 0.6)

    # output
    via1(half, out_x, pmos.bottom + 0.225)
    via1(half, out_x, nmos.middle)
    vwire(half, "Metal2", out_x, nmos.middle, HIGH_TRACK[bit])
    stage_out.append(out_x)
    stage_middle.append(nmos.middle)

driver_left = -(STAGE_INNER + STAGE_PITCH * 5) - 2.6
box(half, "Metal1", driver_left, VSS_DRIVER - 0.3, 0, VSS_DRIVER + 0.3)
ptap(half, driver_left + 0.2, -0.2, VSS_DRIVER)
box(half, "Metal1", driver_left, VDD_DRIVER - 0.5, 0, VDD_DRIVER + 0.5)
ntap(half, driver_left + 0.2, -1.0, VDD_DRIVER)
box(half, "NWell", driver_left - 0.1, P_BOTTOM - 0.31, 0, VDD_DRIVER + 0.74)


# ------------------------------------------------------------------------------
# Second stage and output latch
# ------------------------------------------------------------------------------
# Left half from the axis outwards. The right half holds M9, M11, M13, MI1,
# MI2, MS1 to MS4, M5 and M6 as mirror images.

LOGIC_N = [
    # kind    width  fingers  stripes                 gates
    ("nmos",  0.5,   1,       ["outn", "rail"],       ["outp"]),            # M12
    ("nmos",  1.0,   1,       ["outn", "rail"],       ["intp"]),            # M14
    ("nmos",  0.15,  1,       ["rst_n", "rail"],      ["outn"]),            # MI4
    ("nmos",  0.6,   2,       ["qb", "", "rail"],     ["rst_n", "q"]),      # MS7, MS8
]
LOGIC_P = [
    ("pmos",  0.4,   1,       ["outn", "tail2"],      ["outp"]),            # M10
    ("pmos",  0.3,   1,       ["rail", "rst_n"],      ["outn"]),            # MI3
    ("pmos",  0.6,   2,       ["rail", "qb", "rail"], ["rst_n", "q"]),      # MS5, MS6
    ("pmos",  0.5,   1,       ["rail", "intp"],       ["clkc"]),            # M4
    ("pmos",  0.3,   1,       ["rail", "p1"],         ["clkc"]),            # M7
]


def logic_row(devices, edge, toward, rail):
    right = -3.0
    for kind, width, fingers, stripes, gates in devices:
        span = 0.81 if fingers == 1 else 1.32
        if width / fingers < 0.3:
            span += 0.06
        if len(set(gates)) > 1:
            right -= 0.6
        island(half, kind, width, 0.13, fingers, stripes, gates, right - span, edge, toward, rail, "logic")
        right -= span + 1.2
    return right


logic_left = min(logic_row(LOGIC_N, LOGIC_N_TOP, 1, VSS_LOGIC),
                 logic_row(LOGIC_P, LOGIC_P_BOTTOM, -1, VDD_LOGIC)) - 0.2
box(half, "Metal1", logic_left, VSS_LOGIC - 0.3, 0, VSS_LOGIC + 0.3)
ptap(half, logic_left + 0.2, -0.2, VSS_LOGIC)
box(half, "Metal1", logic_left, VDD_LOGIC - 0.5, 0, VDD_LOGIC + 0.5)
ntap(half, logic_left + 0.2, -1.0, VDD_LOGIC)
box(half, "NWell", logic_left - 0.1, LOGIC_P_BOTTOM - 0.31, 0, VDD_LOGIC + 0.74)


# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------
# A cross quad: M22 in the upper row and M21 in the lower row on this side,
# the other way round on the mirror side, each row ended by a dummy tied to
# vss. The upper row is shifted by three stripe pitches so that the stubs of
# the two rows never share a column.

QUAD_X = -1.8
QUAD_SHIFT = 1.53

island(half, "nmos", 0.5, 0.13, 1, ["n1", "intn"], ["intp"], QUAD_X, QUAD_LOW_TOP, 1, VSS_QUAD, "quad")   # M21
island(half, "nmos", 0.5, 0.13, 1, ["rail", "rail"], ["dummy"], QUAD_X - 2.41, QUAD_LOW_TOP, 1, VSS_QUAD, "quad")
island(half, "nmos", 0.5, 0.13, 1, ["p1", "intp"], ["intn"], QUAD_X - QUAD_SHIFT, QUAD_HIGH_BOTTOM, -1, VSS_INPUT, "quad")  # M22
island(half, "nmos", 0.5, 0.13, 1, ["rail", "rail"], ["dummy"], QUAD_X - QUAD_SHIFT - 2.41, QUAD_HIGH_BOTTOM, -1, VSS_INPUT, "quad")

quad_left = QUAD_X - QUAD_SHIFT - 3.3
box(half, "Metal1", quad_left, VSS_QUAD - 0.3, 0, VSS_QUAD + 0.3)
ptap(half, quad_left + 0.2, -0.2, VSS_QUAD)
box(half, "Metal1", -7.0, VSS_INPUT - 0.3, 0, VSS_INPUT + 0.3)
ptap(half, -6.8, -0.2, VSS_INPUT)
box(half, "Metal1", -7.9, VSS_TOP - 0.3, 0, VSS_TOP + 0.3)
ptap(half, -7.7, -0.2, VSS_TOP)


# ------------------------------------------------------------------------------
# Trim array
# ------------------------------------------------------------------------------
# Units in pairs of rows, the upper unit flipped. The gate poly of each column
# runs through all four pairs, and a single intp line on Metal3 contacts the
# columns in the second pair: a line for every pair added about 3 fF to intp. Row 0 holds bits 2, 1 and 0 and leaves its
# inner slot empty, row 1 is bit 3, rows 2 and 3 bit 4, rows 4 to 7 bit 5.
# Every bit line leaves the array at its outer edge.

UNIT_PITCH = 1.4
PAIR_PITCH = 1.65
ARRAY_INNER = -9.6
ARRAY_BOTTOM = 24.8
COLUMNS = 8
LINE_PAIR = 1
ROW_BITS = [None, 3, 4, 4, 5, 5, 5, 5]
ROW_ZERO = [2, 2, 2, 2, 1, 1, 0, None]
BUS_X = {0: -2.75, 1: -2.3, 2: -0.5, 3: -0.95, 4: -1.4, 5: -1.85}   # from the outer unit's left edge
EXIT_TRACK = {0: ARRAY_BOTTOM - 0.5, 1: ARRAY_BOTTOM - 0.95}

unit_x = [ARRAY_INNER - 1.1 - UNIT_PITCH * (COLUMNS - 1 - column) for column in range(COLUMNS)]
outer = unit_x[0]
pair_y = [ARRAY_BOTTOM + PAIR_PITCH * pair for pair in range(4)]

for pair, y in enumerate(pair_y):
    contact_y = y + 0.61
    for column, x in enumerate(unit_x):
        lower = ROW_BITS[2 * pair] if pair else ROW_ZERO[column]
        if lower is not None:
            Device(half, "nmos", 0.15, 0.36, 1, x, y)
        Device(half, "nmos", 0.15, 0.36, 1, x, y + 1.22, flip=True)
        poly_bottom = y + 0.405 if lower is not None else y + 0.46
        box(half, "GatPoly", x + 0.37, poly_bottom, x + 0.73, y + 0.815)
        if pair < 3:
            box(half, "GatPoly", x + 0.37, y + 1.325, x + 0.73, y + PAIR_PITCH - 0.105)
        if pair == LINE_PAIR:
            gate_contact(half, x + 0.55, contact_y)
            via2(half, x + 0.55, contact_y)
            around(half, "Metal2", x + 0.55, contact_y, 0.38, 0.38)
    if pair == LINE_PAIR:
        hwire(half, "Metal3", contact_y, unit_x[0] + 0.55, ARRAY_INNER + 0.6)
        intp_line = contact_y

    # bit straps
    for row, strap_y in ((2 * pair, y + 0.15), (2 * pair + 1, y + 1.07)):
        if row == 0:
            continue
        box(half, "Metal1", BUS_X[ROW_BITS[row]] + outer - 0.105, strap_y - 0.13,
            unit_x[-1] + 1.03, strap_y + 0.13)
        via1(half, outer + BUS_X[ROW_BITS[row]], strap_y, patch=0.29)

# row 0 segments, bits 1 and 0 leave by Metal3 under the array
segments = {2: (0, 3), 1: (4, 5), 0: (6, 6)}
for bit, (first, last) in segments.items():
    x1 = unit_x[first] + 0.07 if bit != 2 else outer + BUS_X[2] - 0.105
    box(half, "Metal1", x1, ARRAY_BOTTOM + 0.02, unit_x[last] + 1.03, ARRAY_BOTTOM + 0.28)
    if bit == 2:
        via1(half, outer + BUS_X[2], ARRAY_BOTTOM + 0.15, patch=0.29)
    else:
        exit_x = unit_x[last] + 0.95
        via1(half, exit_x, ARRAY_BOTTOM + 0.15, patch=0.29)
        vwire(half, "Metal2", exit_x, ARRAY_BOTTOM + 0.15, EXIT_TRACK[bit])
        via2(half, exit_x, EXIT_TRACK[bit])
        hwire(half, "Metal3", EXIT_TRACK[bit], exit_x, outer + BUS_X[bit])
        via2(half, outer + BUS_X[bit], EXIT_TRACK[bit])

# buses at the outer edge down to the driver outputs
bus_top = {0: EXIT_TRACK[0], 1: EXIT_TRACK[1], 2: ARRAY_BOTTOM + 0.15, 3: ARRAY_BOTTOM + 1.07,
           4: pair_y[1] + 1.07, 5: pair_y[3] + 1.07}
for bit, offset in BUS_X.items():
    x = outer + offset
    vwire(half, "Metal2", x, bus_top[bit], HIGH_TRACK[bit])
    via2(half, x, HIGH_TRACK[bit])
    hwire(half, "Metal3", HIGH_TRACK[bit], x, stage_out[bit])
    via2(half, stage_out[bit], HIGH_TRACK[bit])

# intp spine
SPINE_X = ARRAY_INNER + 0.6
vwire(half, "Metal3", SPINE_X, intp_line, max(track_y("quad", "intp"), track_y("quad", "intn")))


# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0, 0, 0)))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))
for channel, net, x, y in list(terminals):
    terminals.append((channel, mirrored(net), -x, y))


# ------------------------------------------------------------------------------
# Devices on the axis
# ------------------------------------------------------------------------------
# The tail switch M3 sits on a tail stripe of the input pair so that their
# stubs share a column. M8 and the dec driver sit between the halves. The
# Via1 of each input pair stripe sits lower the lower its track, so that the
# n1 and p1 stubs have the same length.

PAIR_FINGERS = 18
PAIR_GROUPS = "ABBAABBA"          # A is M1 (inp, n1), B is M2 (inn, p1)
pair = Device(top, "nmos", 2.0 * PAIR_FINGERS, 0.4, PAIR_FINGERS, -(0.78 * PAIR_FINGERS + 0.3) / 2, INPUT_BOTTOM)
for number, x in enumerate(pair.stripes):
    group = number // 2 - 1
    if number % 2 or number in (0, PAIR_FINGERS):
        net = "tail"
    else:
        net = "n1" if PAIR_GROUPS[group] == "A" else "p1"
    via_y = pair.top - 0.225 - DRAIN_PITCH * (DRAIN_TRACKS.index("p1") - DRAIN_TRACKS.index(net))
    via1(top, x, via_y)
    terminals.append(("drain", net, x, via_y))
for number, x in enumerate(pair.gates):
    pad_y = pair.bottom - 0.33
    x1, x2 = pair.fingers[number]
    box(top, "GatPoly", x1, pad_y - 0.15, x2, pair.bottom)
    if number in (0, PAIR_FINGERS - 1):
        gate_contact(top, x, pad_y, up=False)
        stripe = pair.stripes[0 if number == 0 else -1]
        box(top, "Metal1", min(x, stripe) - 0.08, pad_y - 0.15, max(x, stripe) + 0.08, pad_y + 0.15)
        box(top, "Metal1", stripe - 0.08, pad_y, stripe + 0.08, pair.bottom + 0.1)
    else:
        gate_contact(top, x, pad_y)
        terminals.append(("gate", "inp" if PAIR_GROUPS[(number - 1) // 2] == "A" else "inn", x, pad_y))

tail_switch = island(top, "nmos", 0.5, 1.0, 1, ["tail", "rail"], ["clkc"], pair.stripes[-2] - 0.15,
                     TAIL_BOTTOM, -1, VSS_TOP, "drain")
terminals = [t for t in terminals if not (t[1] == "clkc" and t[0] == "drain")]
clock_pad = (tail_switch.left - 0.45, TAIL_BOTTOM - 0.33)

island(top, "pmos", 0.15, 1.0, 1, ["tail2", "rail"], ["clkc_b"], -2.3, LOGIC_P_BOTTOM, -1, VDD_LOGIC, "logic", pad=1)  # M8
island(top, "pmos", 1.0, 0.13, 1, ["rail", "dec"], ["qb"], 0.5, LOGIC_P_BOTTOM, -1, VDD_LOGIC, "logic", pad=1)        # MD1
island(top, "nmos", 0.5, 0.13, 1, ["rail", "dec"], ["qb"], 0.5, LOGIC_N_TOP, 1, VSS_LOGIC, "logic", pad=1)           # MD2


# ------------------------------------------------------------------------------
# Core channels
# ------------------------------------------------------------------------------
# Links between channels run on Metal4 columns at these x (left net, mirrored
# on the right). clkc runs down both sides, and only one of its two columns
# carries the pin: a single column coupled about 0.3 fF more into the int node
# on its own side than into the other. clkc_b runs on Metal5 along the axis,
# over the vss column on Metal4, which shields it from the channels below.

LINKS = {
    "intp":   (-5.6, ["logic", "quad"]),
    "p1":     (-4.8, ["logic", "quad", "drain"]),
    "inn":    (-4.2, ["gate"]),
}
CLOCK_X = {"clkc": 7.5}
link_x = []
for net, (x, channels) in LINKS.items():
    link_x += [(net, x, channels), (mirrored(net), -x, channels)]
for net, x in CLOCK_X.items():
    link_x += [(net, x, ["logic"]), (net, -x, ["logic"])]
pin_x = {net: x for net, x, channels in link_x if net in ("inp", "inn")}
pin_x.update(CLOCK_X)
pin_x["clkc_b"] = 0.0

spans = {}
for channel, net, x, y in terminals:
    target = track_y(channel, net)
    short = 0.55 - abs(target - y)
    if short > 0:
        y += short if y > target else -short
    vwire(top, "Metal2", x, y, target)
    via2(top, x, target)
    spans.setdefault((channel, net), []).append(x)
for net, x, channels in link_x:
    for channel in channels:
        spans.setdefault((channel, net), []).append(x)
        via3(top, x, track_y(channel, net))
    low = min(track_y(channel, net) for channel in channels)
    high = TOP_EDGE - 0.1 if net in ("inp", "inn", "clkc", "clkc_b") else max(track_y(channel, net) for channel in channels)
    vwire(top, "Metal4", x, low, high)
spans[("quad", "intp")].append(SPINE_X)
spans[("quad", "intn")].append(-SPINE_X)
spans[("logic", "dec")].append(2.4)
spans[("logic", "clkc_b")] += [0.0, -0.6]
for (channel, net), xs in spans.items():
    hwire(top, "Metal3", track_y(channel, net), min(xs), max(xs))

# tail switch gate to the clkc column
vwire(top, "Metal2", clock_pad[0], clock_pad[1], TOP_EDGE - 0.15)
via2(top, clock_pad[0], TOP_EDGE - 0.15)
hwire(top, "Metal3", TOP_EDGE - 0.15, clock_pad[0], 7.5)
via3(top, 7.5, TOP_EDGE - 0.15)

# clkc_b from the upper edge
clock_b_y = track_y("logic", "clkc_b")
via3(top, 0, clock_b_y)
around(top, "Metal4", 0, clock_b_y, 0.38, 0.38)
around(top, "Via4", 0, clock_b_y, 0.19, 0.19)
around(top, "Metal5", 0, clock_b_y, 0.2, 0.29)
vwire(top, "Metal5", 0, clock_b_y, TOP_EDGE - 0.1)

# dec down to the lower edge
via2(top, 2.4, track_y("logic", "dec"))
vwire(top, "Metal2", 2.4, track_y("logic", "dec"), 0.1)


# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

def stack(x, y):
    via1(top, x, y)
    via2(top, x, y)
    via3(top, x, y)
    around(top, "Metal2", x, y, 0.38, 0.38)
    around(top, "Metal3", x, y, 0.38, 0.38)


# The vss column on the axis leaves a gap at the logic channel for the
# clkc_b via, and two columns beside it bridge the gap.
for y in (VSS_DRIVER, VSS_LOGIC, VSS_QUAD, VSS_INPUT, VSS_TOP):
    stack(0, y)
vwire(top, "Metal4", 0, VSS_DRIVER, VSS_LOGIC)
vwire(top, "Metal4", 0, VSS_QUAD, VSS_TOP)
for x in (-1.6, 1.6):
    stack(x, VSS_LOGIC)
    stack(x, VSS_QUAD)
    vwire(top, "Metal4", x, VSS_LOGIC, VSS_QUAD)
for x in (-11.3, 11.3):
    for y in (VDD_DRIVER, VDD_LOGIC - 0.35):
        stack(x, y)
    vwire(top, "Metal4", x, VDD_DRIVER, VDD_LOGIC)


# ------------------------------------------------------------------------------
# Trim inputs and ports
# ------------------------------------------------------------------------------
# bitk_n runs across the axis to the gate of stage b. bitk gets an open run of
# the same length the other way, over the drivers, so the two lines of a pair
# carry about the same wiring capacitance.

for bit in range(6):
    vwire(top, "Metal2", stage_gate[bit], GATE_Y, 0.1)
    label(f"trim{bit}", "Metal2", stage_gate[bit], 0.1)
    vwire(top, "Metal2", stage_out[bit], LOW_TRACK[bit], HIGH_TRACK[bit])
    vwire(top, "Metal2", -stage_gate[bit], LOW_TRACK[bit], GATE_Y)
    hwire(top, "Metal3", LOW_TRACK[bit], stage_out[bit], -stage_gate[bit])
    via2(top, stage_out[bit], LOW_TRACK[bit])
    via2(top, -stage_gate[bit], LOW_TRACK[bit])
    vwire(top, "Metal2", -stage_out[bit], MATCH_TRACK[bit], stage_middle[bit])
    via2(top, -stage_out[bit], MATCH_TRACK[bit])
    hwire(top, "Metal3", MATCH_TRACK[bit], -stage_out[bit], stage_gate[bit])

label("dec", "Metal2", 2.4, 0.1)
for net in ("inp", "inn", "clkc"):
    label(net, "Metal4", pin_x[net], TOP_EDGE - 0.1)
label("clkc_b", "Metal5", pin_x["clkc_b"], TOP_EDGE - 0.1)
label("vdd", "Metal1", driver_left + 0.5, VDD_DRIVER)
label("vss", "Metal1", driver_left + 0.5, VSS_DRIVER)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
