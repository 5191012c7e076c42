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


def via4(cell, x, y):
    around(cell, "Metal4", x, y, 0.38, 0.38)
    around(cell, "Via4", x, y, 0.19, 0.19)
    around(cell, "Metal5", x, y, 0.2, 0.29)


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
# Heights
# ------------------------------------------------------------------------------

def tracks(first, pitch, *rows):
    """Track heights from the bottom up; nets joined by | share a height, one in each half."""
    heights = {}
    for number, row in enumerate(rows):
        for net in row.split("|"):
            heights[net] = round(first + pitch * number, 3)
    return heights


# driver band
VSS_DRIVER       = 3.6
N_TOP            = 5.7
GATE_Y           = 6.05
P_BOTTOM         = 6.4
VDD_DRIVER       = 9.8
LOW_TRACK        = [0.7 + 0.45 * bit for bit in range(6)]
MATCH_TRACK      = [4.2 + 0.45 * bit for bit in range(6)]
HIGH_TRACK       = [10.75 + 0.45 * bit for bit in range(6)]

# latch and second stage: rail centres and device edges facing a channel
VSS_LATCH        = 13.9
LATCH_N_TOP      = 15.2
LATCH_P_BOTTOM   = 19.2
VDD_LOGIC        = 21.2
SECOND_P_TOP     = 22.5
SECOND_N_BOTTOM  = 27.3
VSS_QUAD         = 29.05

# quad, precharge row and input pair, each stacked on the one below
QUAD_LOW_TOP     = 30.3
QUAD_PITCH       = 0.8
QUAD_TRACKS      = tracks(QUAD_LOW_TOP + 0.75, QUAD_PITCH, "p1", "intp", "intn", "n1")
QUAD_HIGH_BOTTOM = QUAD_TRACKS["n1"] + 0.78
VSS_QUAD_HIGH    = QUAD_HIGH_BOTTOM + 1.27
VDD_PRECHARGE    = VSS_QUAD_HIGH + 1.4
PRECHARGE_TOP    = VDD_PRECHARGE + 1.7
DRAIN_TRACKS     = tracks(PRECHARGE_TOP + 0.8, 0.9, "p1", "tail", "n1")
PAIR_BOTTOM      = DRAIN_TRACKS["n1"] + 0.8
GATE_TRACKS      = tracks(PAIR_BOTTOM + 4.85, 0.6, "inn", "inp")
TOP_EDGE         = GATE_TRACKS["inp"] + 0.65

# clkc has a track of its own under the precharge row, away from n1 and p1.
CHANNELS = {
    "latch":  tracks(16.0, 0.8, "qb", "rst_n|set_n", "q", "outn|outp"),
    "second": tracks(23.3, 0.8, "clkc_b", "tail2", "outp", "outn", "intp|intn"),
    "quad":   QUAD_TRACKS,
    "clock":  {"clkc": round(PRECHARGE_TOP - 1.05, 3)},
    "drain":  DRAIN_TRACKS,
    "gate":   GATE_TRACKS,
}


def track_y(channel, net):
    return CHANNELS[channel][net]


# ------------------------------------------------------------------------------
# Core devices
# ------------------------------------------------------------------------------
# Every core terminal ends in a Metal2 pad that faces a routing channel. Gate
# contacts sit beside the device at the end of a poly bar, so that the Metal2
# stubs of the stripes pass them. Terminals of the left half are recorded and
# mirrored, and the top cell runs the stubs and the Metal3 tracks of both
# halves. A balanced terminal gets a stub as long as its mirror image's where
# the two nets have tracks at different heights.

terminals = []


def island(cell, kind, width, length, fingers, stripes, gates, left, edge, toward, rail, channel, pad=-1,
           route=None, balance=(), gate_edge=None):
    """A device whose active edge at y = edge faces a channel (toward = +1 above, -1 below).

    stripes: a net, "rail" (Metal1 to the rail at y = rail) or "" (no connection)
    per stripe; gates: a net per finger, or "dummy" to tie the gate to stripe 0;
    route: nets whose stubs go to another channel; gate_edge: a line on the far
    side of the device, beyond which the gate bar runs instead."""
    route = route or {}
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
            terminals.append((route.get(net, channel), net, x, y, net in balance))
        else:
            box(cell, "Metal1", x - 0.08, edge - toward * 0.1, x + 0.08, edge + toward * 0.3)

    gate_side = toward if gate_edge is None else -toward
    gate_line = edge if gate_edge is None else gate_edge
    near = edge if gate_edge is None else far
    bar_inner, bar_outer = gate_line + gate_side * 0.18, gate_line + gate_side * 0.48
    pad_y = gate_line + gate_side * 0.33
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
            box(cell, "GatPoly", x1, near, x2, bar_inner)
        if net == "dummy":
            gate_contact(cell, pad_x, pad_y, up=False)
            stripe = device.stripes[0]
            box(cell, "Metal1", pad_x, pad_y - 0.15, stripe + 0.08, pad_y + 0.15)
            box(cell, "Metal1", stripe - 0.08, edge, stripe + 0.08, pad_y)
        else:
            gate_contact(cell, pad_x, pad_y)
            terminals.append((route.get(net, channel), net, pad_x, pad_y, net in balance))
    return device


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
# Output latch
# ------------------------------------------------------------------------------
# The NAND pairs sit next to the axis, so q and qb cross it on short tracks,
# and the inverters sit outside them. MD1 and MD2 are on the axis.

island(half, "pmos", 0.6, 0.13, 2, ["rail", "qb", "rail"], ["rst_n", "q"], -3.4,
       LATCH_P_BOTTOM, -1, VDD_LOGIC, "latch")                                        # MS5, MS6
island(half, "pmos", 0.3, 0.13, 1, ["rail", "rst_n"], ["outn"], -5.0, LATCH_P_BOTTOM, -1, VDD_LOGIC, "latch")  # MI3
island(half, "nmos", 0.6, 0.13, 2, ["qb", "", "rail"], ["rst_n", "q"], -3.4,
       LATCH_N_TOP, 1, VSS_LATCH, "latch")                                            # MS7, MS8
island(half, "nmos", 0.15, 0.13, 1, ["rail", "rst_n"], ["outn"], -5.0, LATCH_N_TOP, 1, VSS_LATCH, "latch")     # MI4


# ------------------------------------------------------------------------------
# Second stage
# ------------------------------------------------------------------------------
# The N row hangs from the quad's lower vss rail and the P row stands on the
# vdd rail that it shares with the latch. M8 is on the axis.

island(half, "nmos", 0.5, 0.13, 1, ["outn", "rail"], ["outp"], -1.71,
       SECOND_N_BOTTOM, -1, VSS_QUAD, "second", pad=1)                                # M12
island(half, "nmos", 1.0, 0.13, 1, ["rail", "outn"], ["intp"], -2.95, SECOND_N_BOTTOM, -1, VSS_QUAD, "second")  # M14
island(half, "pmos", 0.4, 0.13, 1, ["outn", "tail2"], ["outp"], -2.5, SECOND_P_TOP, 1, VDD_LOGIC, "second")    # M10

LOGIC_LEFT = -6.0
RAIL_LEFT = -6.9
box(half, "Metal1", RAIL_LEFT, VSS_LATCH - 0.3, 0, VSS_LATCH + 0.3)
ptap(half, RAIL_LEFT + 0.2, -0.2, VSS_LATCH)
box(half, "Metal1", LOGIC_LEFT, VDD_LOGIC - 0.5, 0, VDD_LOGIC + 0.5)
ntap(half, LOGIC_LEFT + 0.2, -0.2, VDD_LOGIC)
box(half, "NWell", LOGIC_LEFT - 0.1, LATCH_P_BOTTOM - 0.31, 0, SECOND_P_TOP + 0.31)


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
island(half, "nmos", 0.5, 0.13, 1, ["p1", "intp"], ["intn"], QUAD_X - QUAD_SHIFT, QUAD_HIGH_BOTTOM, -1,
       VSS_QUAD_HIGH, "quad")                                                         # M22
island(half, "nmos", 0.5, 0.13, 1, ["rail", "rail"], ["dummy"], QUAD_X - QUAD_SHIFT - 2.41, QUAD_HIGH_BOTTOM, -1,
       VSS_QUAD_HIGH, "quad")

for y in (VSS_QUAD, VSS_QUAD_HIGH):
    box(half, "Metal1", RAIL_LEFT, y - 0.3, 0, y + 0.3)
    ptap(half, RAIL_LEFT + 0.2, -0.2, y)


# ------------------------------------------------------------------------------
# Precharge row
# ------------------------------------------------------------------------------
# M4 and M7 stand on their own well beside the tail switch. Their drains face
# the drain channel and their gates the clkc track under the row, so that
# clkc runs next to neither n1 nor p1. The intp drain of M4 drops straight
# into the quad channel over the dummy of the upper quad row.

PRECHARGE_GATES = PRECHARGE_TOP - 0.5
island(half, "pmos", 0.5, 0.13, 1, ["intp", "rail"], ["clkc"], -6.1, PRECHARGE_TOP, 1, VDD_PRECHARGE, "drain",
       pad=1, route={"intp": "quad", "clkc": "clock"}, balance={"intp"}, gate_edge=PRECHARGE_GATES)   # M4
island(half, "pmos", 0.3, 0.13, 1, ["p1", "rail"], ["clkc"], -4.5, PRECHARGE_TOP, 1, VDD_PRECHARGE, "drain",
       pad=1, route={"clkc": "clock"}, balance={"p1"}, gate_edge=PRECHARGE_GATES)    # M7

box(half, "Metal1", -6.6, VDD_PRECHARGE - 0.5, -3.2, VDD_PRECHARGE + 0.5)
ntap(half, -6.3, -3.5, VDD_PRECHARGE)
box(half, "NWell", -6.6, VDD_PRECHARGE - 0.74, -3.2, PRECHARGE_TOP + 0.31)


# ------------------------------------------------------------------------------
# Trim array
# ------------------------------------------------------------------------------
# Each row of units is one multi-finger device on one bit line, so the units
# share diffusion and the poly columns are short. The columns run through
# every row into a poly bar under row 0, and the bar has its single contact
# at the inner end, on the height of the intp track of the quad channel. Row 0
# holds bits 2, 1 and 0 with an empty column between them; rows 1 to 7 are
# bits 3, 4, 4 and 5 four times. Every bit line leaves the array at its
# outer edge, bits 1 and 0 by Metal3 under the array.

UNIT_PITCH = 0.8
ROW_PITCH = 0.52
ARRAY_OUTER = -14.8
COLUMNS = 8
ROW_BITS = [None, 3, 4, 4, 5, 5, 5, 5]
ROW_ZERO = [2, 2, 2, 2, None, 1, 1, None, 0]
BUS_X = {0: -2.75, 1: -2.3, 2: -0.5, 3: -0.95, 4: -1.4, 5: -1.85}   # from the outer edge
CONTACT_X = -7.0

contact_y = track_y("quad", "intp")
row_y = [contact_y + 0.255 + ROW_PITCH * row for row in range(len(ROW_BITS))]
bar_bottom, bar_top = row_y[0] - 0.265, row_y[0] - 0.105
EXIT_TRACK = {1: bar_bottom - 0.64, 0: bar_bottom - 1.09}


def column_x(column):
    return ARRAY_OUTER + UNIT_PITCH * column


# rows and their straps
for row in range(1, len(ROW_BITS)):
    Device(half, "nmos", 0.15 * COLUMNS, 0.36, COLUMNS, ARRAY_OUTER, row_y[row])
    bit = ROW_BITS[row]
    box(half, "Metal1", ARRAY_OUTER + BUS_X[bit] - 0.105, row_y[row] + 0.02,
        column_x(COLUMNS) + 0.23, row_y[row] + 0.28)
    via1(half, ARRAY_OUTER + BUS_X[bit], row_y[row] + 0.15, patch=0.29)

segments = []
for column, bit in enumerate(ROW_ZERO):
    if bit is None:
        continue
    if segments and segments[-1][0] == bit and segments[-1][2] == column - 1:
        segments[-1][2] = column
    else:
        segments.append([bit, column, column])
strap_y = row_y[0] + 0.15
for bit, first, last in segments:
    count = last - first + 1
    unit = Device(half, "nmos", 0.15 * count, 0.36, count, column_x(first), row_y[0])
    x1 = ARRAY_OUTER + BUS_X[bit] - 0.105 if first == 0 else column_x(first) + 0.07
    box(half, "Metal1", x1, row_y[0] + 0.02, column_x(last + 1) + 0.23, row_y[0] + 0.28)
    if first == 0:
        via1(half, ARRAY_OUTER + BUS_X[bit], strap_y, patch=0.29)
    else:
        exit_x = unit.stripes[-1] if bit == 1 else unit.stripes[0]
        via1(half, exit_x, strap_y, patch=0.29)
        vwire(half, "Metal2", exit_x, strap_y, EXIT_TRACK[bit])
        via2(half, exit_x, EXIT_TRACK[bit])
        hwire(half, "Metal3", EXIT_TRACK[bit], exit_x, ARRAY_OUTER + BUS_X[bit])
        via2(half, ARRAY_OUTER + BUS_X[bit], EXIT_TRACK[bit])

# poly columns, bar and the intp contact
poly_top = row_y[-1] + 0.405
for column in range(len(ROW_ZERO)):
    x = column_x(column)
    box(half, "GatPoly", x + 0.37, bar_bottom, x + 0.73, poly_top if column < COLUMNS else row_y[0] + 0.405)
box(half, "GatPoly", column_x(0) + 0.37, bar_bottom, CONTACT_X + 0.15, bar_top)
gate_contact(half, CONTACT_X, contact_y)
via2(half, CONTACT_X, contact_y)
around(half, "Metal2", CONTACT_X, contact_y, 0.38, 0.38)
vwire(half, "Metal3", CONTACT_X, contact_y, max(track_y("quad", "intp"), track_y("quad", "intn")))

# buses at the outer edge down to the driver outputs
bus_top = {0: EXIT_TRACK[0], 1: EXIT_TRACK[1], 2: strap_y, 3: row_y[1] + 0.15,
           4: row_y[3] + 0.15, 5: row_y[7] + 0.15}
for bit, offset in BUS_X.items():
    x = ARRAY_OUTER + offset
    vwire(half, "Metal2", x, bus_top[bit], HIGH_TRACK[bit])
    via2(half, x, HIGH_TRACK[bit])
    hwire(half, "Metal3", HIGH_TRACK[bit], x, stage_out[bit])
    via2(half, stage_out[bit], HIGH_TRACK[bit])


# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0, 0, 0)))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))
for channel, net, x, y, balanced in list(terminals):
    terminals.append((channel, mirrored(net), -x, y, balanced))


# ------------------------------------------------------------------------------
# Devices on the axis
# ------------------------------------------------------------------------------
# Input pair in ABBA order, two fingers a group, with a dummy finger at each
# end tied to tail. The Via1 of each drain stripe sits higher the higher its
# track, so that the n1, tail and p1 stubs all have the same length. The tail
# switch M3 puts its tail stripe under the middle tail stripe of the pair, so
# that their stubs share a column.

PAIR_FINGERS = 10
PAIR_GROUPS = "ABBA"          # A is M1 (inp, n1), B is M2 (inn, p1)
pair = Device(top, "nmos", 4.0 * PAIR_FINGERS, 0.4, PAIR_FINGERS, -(0.78 * PAIR_FINGERS + 0.3) / 2, PAIR_BOTTOM)
for number, x in enumerate(pair.stripes):
    if number % 2 or number in (0, PAIR_FINGERS):
        net = "tail"
    else:
        net = "n1" if PAIR_GROUPS[number // 2 - 1] == "A" else "p1"
    via_y = pair.bottom + 0.225 + track_y("drain", net) - track_y("drain", "p1")
    via1(top, x, via_y)
    terminals.append(("drain", net, x, via_y, False))
for number, x in enumerate(pair.gates):
    pad_y = pair.top + 0.33
    x1, x2 = pair.fingers[number]
    box(top, "GatPoly", x1, pair.top, x2, pad_y + 0.15)
    if number in (0, PAIR_FINGERS - 1):
        gate_contact(top, x, pad_y, up=False)
        stripe = pair.stripes[0 if number == 0 else -1]
        box(top, "Metal1", min(x, stripe) - 0.08, pad_y - 0.15, max(x, stripe) + 0.08, pad_y + 0.15)
        box(top, "Metal1", stripe - 0.08, pair.top - 0.1, stripe + 0.08, pad_y)
    else:
        gate_contact(top, x, pad_y)
        terminals.append(("gate", "inp" if PAIR_GROUPS[(number - 1) // 2] == "A" else "inn", x, pad_y, False))

island(top, "nmos", 0.5, 1.0, 1, ["tail", "rail"], ["clkc"], -0.15, PRECHARGE_TOP, 1, VSS_QUAD_HIGH, "drain",
       route={"clkc": "clock"}, gate_edge=PRECHARGE_GATES)                           # M3
island(top, "pmos", 0.15, 1.0, 1, ["tail2", "rail"], ["clkc_b"], -0.87, SECOND_P_TOP, 1, VDD_LOGIC, "second",
       pad=1)                                                                         # M8
island(top, "pmos", 1.0, 0.13, 1, ["rail", "dec"], ["qb"], -0.405, LATCH_P_BOTTOM, -1, VDD_LOGIC, "latch")   # MD1
island(top, "nmos", 0.5, 0.13, 1, ["rail", "dec"], ["qb"], -0.405, LATCH_N_TOP, 1, VSS_LATCH, "latch")       # MD2

# dec runs straight down from the two drains to the lower edge
decs = [t for t in terminals if t[1] == "dec"]
terminals = [t for t in terminals if t[1] != "dec"]
DEC_X = decs[0][2]
vwire(top, "Metal2", DEC_X, max(t[3] for t in decs), 0.1)


# ------------------------------------------------------------------------------
# Core channels
# ------------------------------------------------------------------------------
# Links between channels run on Metal4 at these x (left net, mirrored on the
# right). A balanced link is as long as its mirror image's. clkc comes down
# the axis to its track under the precharge row. clkc_b runs on Metal5, off
# the axis beside clkc and then down the axis to the second stage.

LINKS = [
    # net    x      channels              balanced
    ("p1",   -3.0,  ["drain", "quad"],    True),
    ("intp", -5.0,  ["quad", "second"],   True),
    ("outn", -2.9,  ["second", "latch"],  True),
]
PIN_X = {"inp": -2.0, "inn": 2.0, "clkc": 0.0, "clkc_b": 1.2}
CLOCK_B_JOG = VDD_PRECHARGE + 0.7

# Stubs of one net closer than a via pitch share the first one's Via2.
spans = {}
for channel, net, x, y, balanced in terminals:
    target = track_y(channel, net)
    end = target
    if balanced:
        other = track_y(channel, mirrored(net))
        if abs(other - y) > abs(target - y):
            end = other
    short = 0.55 - abs(target - y)
    if short > 0:
        y += short if y > target else -short
    vwire(top, "Metal2", x, y, end)
    placed = spans.setdefault((channel, net), [])
    if all(abs(x - other_x) > 0.3 for other_x in placed):
        via2(top, x, target)
    placed.append(x)

for net, x, channels, balanced in LINKS:
    for side_net, side_x in ((net, x), (mirrored(net), -x)):
        heights = [track_y(channel, side_net) for channel in channels]
        if balanced:
            heights += [track_y(channel, mirrored(side_net)) for channel in channels]
        for channel in channels:
            spans.setdefault((channel, side_net), []).append(side_x)
            via3(top, side_x, track_y(channel, side_net))
        vwire(top, "Metal4", side_x, min(heights), max(heights))

# pins of the input pair and clkc on Metal4
for net, channel in (("inp", "gate"), ("inn", "gate"), ("clkc", "clock")):
    via3(top, PIN_X[net], track_y(channel, net))
    vwire(top, "Metal4", PIN_X[net], track_y(channel, net), TOP_EDGE - 0.1)
    spans.setdefault((channel, net), []).append(PIN_X[net])

# clkc_b on Metal5
clock_b_y = track_y("second", "clkc_b")
via3(top, 0, clock_b_y)
via4(top, 0, clock_b_y)
vwire(top, "Metal5", 0, clock_b_y, CLOCK_B_JOG)
hwire(top, "Metal5", CLOCK_B_JOG, 0, PIN_X["clkc_b"])
vwire(top, "Metal5", PIN_X["clkc_b"], CLOCK_B_JOG, TOP_EDGE - 0.1)
spans.setdefault(("second", "clkc_b"), []).append(0.0)

spans[("quad", "intp")].append(CONTACT_X)
spans[("quad", "intn")].append(-CONTACT_X)
for (channel, net), xs in spans.items():
    low, high = min(xs), max(xs)
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    hwire(top, "Metal3", track_y(channel, net), low, high)


# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# Two vss columns join every vss rail and two vdd columns every vdd rail. They
# run on Metal5, because on Metal4 beside the links they added about 0.9 fF to
# each of n1, p1, outn and outp. The stack on the precharge rail sits low on
# the rail, clear of the clkc track.

def stack(x, y):
    via1(top, x, y)
    via2(top, x, y)
    via3(top, x, y)
    via4(top, x, y)
    around(top, "Metal2", x, y, 0.38, 0.38)
    around(top, "Metal3", x, y, 0.38, 0.38)


VSS_COLUMN = 6.7
VDD_COLUMN = 4.0
for side in (-1, 1):
    for y in (VSS_DRIVER, VSS_LATCH, VSS_QUAD, VSS_QUAD_HIGH):
        stack(side * VSS_COLUMN, y)
    vwire(top, "Metal5", side * VSS_COLUMN, VSS_DRIVER, VSS_QUAD_HIGH)
    for y in (VDD_DRIVER, VDD_LOGIC, VDD_PRECHARGE - 0.35):
        stack(side * VDD_COLUMN, y)
    vwire(top, "Metal5", side * VDD_COLUMN, VDD_DRIVER, VDD_PRECHARGE - 0.35)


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

label("dec", "Metal2", DEC_X, 0.1)
for net in ("inp", "inn", "clkc"):
    label(net, "Metal4", PIN_X[net], TOP_EDGE - 0.1)
label("clkc_b", "Metal5", PIN_X["clkc_b"], TOP_EDGE - 0.1)
label("vdd", "Metal1", driver_left + 0.5, VDD_DRIVER)
label("vss", "Metal1", driver_left + 0.5, VSS_DRIVER)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
