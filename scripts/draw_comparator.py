# ==============================================================================
# draw_comparator.py     layout of the comparator with its offset trim
# ==============================================================================
# Run with klayout -zz -r and KLAYOUT_PATH set to the kit's klayout folder.
# The left half (intp side) is drawn once as the cell comparator_half and
# placed twice, the second copy mirrored about x = 0, so intp and intn, the
# two trim arrays and every bit line pair are mirror images. The input pair,
# the cross-coupled pair, the tail switch, the latch tail, the reset logic
# and the dec driver are drawn in the top cell.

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

PIN_LAYERS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25), "Metal4": (50, 2, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
half = layout.create_cell("comparator_half")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# ------------------------------------------------------------------------------
# Shapes and cuts
# ------------------------------------------------------------------------------

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def around(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hwire(cell, layer, y, x1, x2, width=0.2):
    box(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=0.2):
    box(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


# Paired cuts sit 0.41 um apart, the via width plus its spacing.
CUT_PITCH = 0.41
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def cut_centres(x, y, count, along):
    offsets = [(number - (count - 1) / 2) * CUT_PITCH for number in range(count)]
    return [(x, y + o) if along == "y" else (x + o, y) for o in offsets]


def via(cell, level, x, y, count=1, along="y", patch=0.45):
    """Via between Metal(level) and Metal(level + 1) with its metal patches."""
    lower, upper = METALS[level - 1], METALS[level]
    if count == 1:
        around(cell, f"Via{level}", x, y, 0.19, 0.19)
        if level == 1:
            around(cell, lower, x, y, 0.21, patch)
        elif level == 4:
            around(cell, lower, x, y, 0.38, 0.38)
        elif level == 3:
            around(cell, lower, x, y, 0.29, 0.2)
        else:
            around(cell, lower, x, y, 0.2, 0.29)
        if level == 2:
            around(cell, upper, x, y, 0.29, 0.2)
        else:
            around(cell, upper, x, y, 0.2, 0.29)
        return
    length = (count - 1) * CUT_PITCH + 0.33
    side = 0.21 if level == 1 else 0.2
    if along == "y":
        around(cell, lower, x, y, side, length)
        around(cell, upper, x, y, 0.2, length)
    else:
        around(cell, lower, x, y, length, side)
        around(cell, upper, x, y, length, 0.2)
    for cx, cy in cut_centres(x, y, count, along):
        around(cell, f"Via{level}", cx, cy, 0.19, 0.19)


def pads(cell, x, y, levels):
    """Square pads that give the middle metals of a via stack their area."""
    for level in levels:
        around(cell, METALS[level - 1], x, y, 0.38, 0.38)


def gate_contact(cell, x, y, count=1, up=True):
    """Poly pad with its contacts along x, the Metal1 pad and Via1 to Metal2."""
    span = (count - 1) * CUT_PITCH
    around(cell, "GatPoly", x, y, span + 0.3, 0.3)
    pad_cuts(cell, x, y, count, up)


def pad_cuts(cell, x, y, count, up):
    """Metal1 pad with its contacts along x, and Via1 to Metal2 if up."""
    around(cell, "Metal1", x, y, (count - 1) * CUT_PITCH + 0.3, 0.3)
    for cx, cy in cut_centres(x, y, count, "x"):
        around(cell, "Cont", cx, cy, 0.16, 0.16)
    if up and count == 1:
        around(cell, "Via1", x, y, 0.19, 0.19)
        around(cell, "Metal2", x, y, 0.2, 0.29)
    elif up:
        via(cell, 1, x, y, count, "x")


def stack(cell, x, y, top_level=4, count=2):
    """Vias from Metal1 up to Metal(top_level + 1), paired along x."""
    for level in range(1, top_level + 1):
        via(cell, level, x, y, count, "x")
    for level in range(2, top_level + 1):
        around(cell, METALS[level - 1], x, y, 0.74, 0.38)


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

    def __init__(self, cell, kind, width, length, fingers, x, y):
        params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise SystemExit("SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))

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
        self.bottom, self.top = y + active.bottom, y + active.top
        self.middle = (self.bottom + self.top) / 2
        self.left, self.right = x + active.left, x + active.right


def ptap(cell, x1, x2, y):
    """Substrate tie strip from x1 to x2, centred on y."""
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1:.2f}u", "l": "0.78u"})
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x1, y - 0.39)))


def ntap(cell, x1, x2, y):
    """Well tie strip, 1 um tall, centred on y."""
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{x2 - x1:.2f}u", "l": "1u"})
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x1, y - 0.5)))


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

PAIRS = {"intp": "intn", "p1": "n1", "outn": "outp", "rst_n": "set_n", "qb": "q", "inn": "inp"}
PAIRS.update({right: left for left, right in PAIRS.items()})

# Every cut on these nets is doubled, and so is every supply stack.
DOUBLE = {"intp", "intn", "inp", "inn"}


def mirrored(net):
    """The net that the mirror image of a left-half terminal lands on."""
    return PAIRS.get(net, net)


def cuts(net):
    return 2 if net in DOUBLE else 1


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
VSS_DRIVER       = 0.9
N_TOP            = 3.0
GATE_Y           = 3.35
P_BOTTOM         = 3.7
VDD_DRIVER       = 7.1

# Metal4 tracks where the bit lines cross the axis, nested: bitk_n on the
# (5 - k)th track from the bottom and bitk on the (6 + k)th, so every track's
# neighbours are the mirror images of its partner's
CROSS_PITCH      = 0.46
CROSS_LOW        = {bit: round(7.6 + CROSS_PITCH * (5 - bit), 3) for bit in range(6)}
CROSS_HIGH       = {bit: round(7.6 + CROSS_PITCH * (6 + bit), 3) for bit in range(6)}

# output latch
VSS_LATCH        = 13.2
LATCH_N_TOP      = 14.5
LATCH_P_BOTTOM   = 18.5
VDD_LOGIC        = 20.5

# second stage and reset logic; clkc_b runs low over the P row, and the reset
# logic's N row hangs from a rail of its own 1.8 um over its P row
LOGIC_P_TOP      = 21.8
CLOCK_B_Y        = 21.25
RESET_N_BOTTOM   = 23.6
VSS_RESET        = 24.85
LOGIC_N_BOTTOM   = 27.0
CLKI_Y           = 27.8
VSS_MID          = 28.55

# int row, int channel, cross-coupled row, input pair
INT_N_BOTTOM     = 29.35
INT_P_BOTTOM     = 29.65
INT_NTAP         = 30.8
INT_TRACKS       = tracks(31.3, 0.8, "intp", "intn")
CROSS_BOTTOM     = 33.7
DRAIN_TRACKS     = tracks(CROSS_BOTTOM + 1.55, 0.5, "p1", "tail", "n1")
PAIR_BOTTOM      = DRAIN_TRACKS["n1"] + 0.9
GATE_TRACKS      = tracks(PAIR_BOTTOM + 2.0, 0.8, "inp", "inn")
TOP_EDGE         = GATE_TRACKS["inn"] + 0.8

CHANNELS = {
    "latch":  tracks(15.3, 0.8, "qb", "rst_n|set_n", "q", "outn|outp"),
    "logic":  {"tail2": 21.7, "clki_n": 22.3, "en": 23.1, "enf": 23.75, "outp": 25.3, "outn": 25.9},
    "clock":  {"clki": CLKI_Y},
    "int":    INT_TRACKS,
    "drain":  DRAIN_TRACKS,
    "gate":   GATE_TRACKS,
}


def track_y(channel, net):
    return CHANNELS[channel][net]


# ------------------------------------------------------------------------------
# Core devices
# ------------------------------------------------------------------------------
# Every core terminal ends in a Metal2 pad that faces a routing channel, and
# the top cell runs the stubs and the Metal3 tracks of both halves. Terminals
# of the left half are recorded and mirrored. A balanced stub runs on to the
# height of its mirror net's track, so both nets of a pair carry stubs of the
# same length.

terminals = []


def terminal(channel, net, x, y, balanced=False):
    terminals.append((channel, net, x, y, balanced))


def island(cell, kind, width, length, fingers, stripes, gates, left, edge, toward, rail, channel, pad=-1,
           route=None, balance=()):
    """A device whose active edge at y = edge faces a channel (toward = +1 above, -1 below).

    stripes: a net, "rail" (Metal1 to the rail at y = rail) or "" (no connection)
    per stripe; gates: a net per finger; route: nets whose stubs go to another
    channel."""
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
            via(cell, 1, x, y)
            terminal(route.get(net, channel), net, x, y, net in balance)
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
        gate_contact(cell, pad_x, pad_y)
        terminal(route.get(net, channel), net, pad_x, pad_y, net in balance)
    return device


def poly_contact(cell, device, finger, y, count=1, up=True):
    """Contacts on a long gate past the end of its channel at height y."""
    x1, x2 = device.fingers[finger]
    x = (x1 + x2) / 2
    edge = device.top if y > device.middle else device.bottom
    box(cell, "GatPoly", x1, edge, x2, y + (0.15 if y > edge else -0.15))
    pad_cuts(cell, x, y, count, up)
    return x


# ------------------------------------------------------------------------------
# Bit line drivers
# ------------------------------------------------------------------------------
# Stage b of bit k sits left of the axis (input bitk_n, output bitk) and its
# mirror image right of it is stage a (input trimk, output bitk_n). Each
# stage drives the array on the far side, so both lines of a pair cross the
# axis. Each stage is a stacked PMOS pull-up over a single NMOS with one poly
# gate.

DRIVER_N = [0.15, 0.15, 0.15, 0.3, 0.6, 1.2]
DRIVER_P = [2 * width for width in DRIVER_N]
STAGE_PITCH = 2.4
STAGE_INNER = 1.32

stage_gate = []
stage_out = []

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

    # output, up to its crossing track
    via(half, 1, out_x, pmos.bottom + 0.225)
    via(half, 1, out_x, nmos.middle)
    vwire(half, "Metal2", out_x, nmos.middle, CROSS_HIGH[bit])
    stage_out.append(out_x)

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

RAIL_LEFT = -6.9
box(half, "Metal1", RAIL_LEFT, VSS_LATCH - 0.3, 0, VSS_LATCH + 0.3)
ptap(half, RAIL_LEFT + 0.2, -0.2, VSS_LATCH)


# ------------------------------------------------------------------------------
# Second stage
# ------------------------------------------------------------------------------
# The P row stands on the vdd rail that it shares with the latch and the N
# row hangs from the vss rail that it shares with the int row. M8 and M8s sit
# on the axis, and the reset logic right of the second stage.

island(half, "nmos", 0.5, 0.13, 1, ["outn", "rail"], ["outp"], -4.0,
       LOGIC_N_BOTTOM, -1, VSS_MID, "logic", balance={"outn", "outp"})                # M12
island(half, "pmos", 0.4, 0.13, 1, ["outn", "tail2"], ["outp"], -4.0, LOGIC_P_TOP, 1, VDD_LOGIC, "logic",
       balance={"outn", "outp"})                                                      # M10

LOGIC_LEFT = -14.0
box(half, "Metal1", LOGIC_LEFT, VDD_LOGIC - 0.5, 0, VDD_LOGIC + 0.5)
ntap(half, LOGIC_LEFT + 0.2, -0.2, VDD_LOGIC)
box(half, "NWell", LOGIC_LEFT - 0.1, LATCH_P_BOTTOM - 0.31, 0, LOGIC_P_TOP + 0.31)
box(half, "Metal1", LOGIC_LEFT, VSS_MID - 0.3, 0, VSS_MID + 0.3)


# ------------------------------------------------------------------------------
# Int row
# ------------------------------------------------------------------------------
# M14 and the fixed load stand on the shared vss rail under the int channel,
# with their gate contacts on top. The drain of M14 drops to the outn track.
# The precharge PMOS M4 (two fingers, so that intp has two contacts) and M7
# share a well with their tie above them and their gates down to the clki
# track. The drain of M7 rises to the p1 track between two stubs of the input
# pair.

m14 = Device(half, "nmos", 1.0, 0.13, 2, -3.42, INT_N_BOTTOM)
for x in (m14.stripes[0], m14.stripes[2]):
    box(half, "Metal1", x - 0.08, VSS_MID, x + 0.08, m14.bottom + 0.1)
outn_y = m14.top - 0.225
via(half, 1, m14.stripes[1], outn_y)
terminal("logic", "outn", m14.stripes[1], outn_y, True)
bar_y = m14.top + 0.35
for x1, x2 in m14.fingers:
    box(half, "GatPoly", x1, m14.top, x2, bar_y)
box(half, "GatPoly", m14.fingers[0][0], bar_y - 0.15, m14.fingers[1][1], bar_y + 0.15)
gate_contact(half, m14.stripes[1], bar_y, 2)
terminal("int", "intp", m14.stripes[1], bar_y)

load = Device(half, "nmos", 1.0, 1.0, 1, -6.0, INT_N_BOTTOM)                         # CF1
for x in load.stripes:
    box(half, "Metal1", x - 0.08, VSS_MID, x + 0.08, load.bottom + 0.1)
load_x = poly_contact(half, load, 0, load.top + 0.35, 2)
terminal("int", "intp", load_x, load.top + 0.35)

m7 = Device(half, "pmos", 0.3, 0.13, 1, -7.82, INT_P_BOTTOM)
m4 = Device(half, "pmos", 0.5, 0.13, 2, -9.77, INT_P_BOTTOM)
NTAP_LEFT = -12.2
for x in (m7.stripes[1], m4.stripes[1]):
    box(half, "Metal1", x - 0.08, m4.top - 0.1, x + 0.08, INT_NTAP)
via(half, 1, m7.stripes[0], m7.middle)
terminal("drain", "p1", m7.stripes[0], m7.middle, True)
for x in (m4.stripes[0], m4.stripes[2]):
    via(half, 1, x, m4.middle)
    terminal("int", "intp", x, m4.middle)

# gates: one bar under both devices, its contact beside M7
clock_bar = m4.bottom - 0.33
clock_pad = m7.right + 0.45
box(half, "GatPoly", m4.fingers[0][0], clock_bar - 0.15, clock_pad, clock_bar + 0.15)
for x1, x2 in m4.fingers + m7.fingers:
    box(half, "GatPoly", x1, clock_bar, x2, m4.bottom)
gate_contact(half, clock_pad, clock_bar)
terminal("clock", "clki", clock_pad, clock_bar)

box(half, "pSD", m4.left - 0.18, m4.bottom - 0.3, m7.right + 0.18, m4.top + 0.3)
ntap(half, NTAP_LEFT, m7.right, INT_NTAP)
box(half, "NWell", NTAP_LEFT - 0.31, m4.bottom - 0.31, m7.right + 0.31, INT_NTAP + 0.74)
ptap(half, LOGIC_LEFT + 0.2, -0.2, VSS_MID)


# ------------------------------------------------------------------------------
# Trim array
# ------------------------------------------------------------------------------
# Each row of units is one multi-finger device on one bit line, so the units
# share diffusion and the poly columns are short. The columns run through
# every row into a poly bar under row 0, and the bar has two contacts beyond
# the array, between the int tracks. Row 0 holds bits 2, 1 and 0 with an
# empty column between them; rows 1 to 7 are bits 3, 4, 4 and 5 four times.
# Every bit line leaves the array at its outer edge, bits 1 and 0 by Metal3
# over rows 1 and 2.

UNIT_LENGTH = 0.26
UNIT_PITCH = UNIT_LENGTH + 0.44
ROW_PITCH = 0.52
ARRAY_OUTER = -14.8
COLUMNS = 8
ROW_BITS = [None, 3, 4, 4, 5, 5, 5, 5]
ROW_ZERO = [2, 2, 2, 2, None, 1, 1, None, 0]
BUS_X = {0: -2.75, 1: -2.3, 2: -0.5, 3: -0.95, 4: -1.4, 5: -1.85}   # from the outer edge
CONTACT_X = -6.9

contact_y = min(INT_TRACKS.values()) + 0.4
row_y = [max(INT_TRACKS.values()) + 0.355 + ROW_PITCH * row for row in range(len(ROW_BITS))]
bar_bottom, bar_top = row_y[0] - 0.265, row_y[0] - 0.105
EXIT_TRACK = {1: row_y[1] + 0.15, 0: row_y[2] + 0.15}


def column_x(column):
    return ARRAY_OUTER + UNIT_PITCH * column


# rows and their straps
for row in range(1, len(ROW_BITS)):
    Device(half, "nmos", 0.15 * COLUMNS, UNIT_LENGTH, COLUMNS, ARRAY_OUTER, row_y[row])
    bit = ROW_BITS[row]
    box(half, "Metal1", ARRAY_OUTER + BUS_X[bit] - 0.105, row_y[row] + 0.02,
        column_x(COLUMNS) + 0.23, row_y[row] + 0.28)
    via(half, 1, ARRAY_OUTER + BUS_X[bit], row_y[row] + 0.15, patch=0.29)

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
    unit = Device(half, "nmos", 0.15 * count, UNIT_LENGTH, count, column_x(first), row_y[0])
    x1 = ARRAY_OUTER + BUS_X[bit] - 0.105 if first == 0 else column_x(first) + 0.07
    box(half, "Metal1", x1, row_y[0] + 0.02, column_x(last + 1) + 0.23, row_y[0] + 0.28)
    if first == 0:
        via(half, 1, ARRAY_OUTER + BUS_X[bit], strap_y, patch=0.29)
    else:
        exit_x = unit.stripes[-1] if bit == 1 else unit.stripes[0]
        via(half, 1, exit_x, strap_y, patch=0.29)
        vwire(half, "Metal2", exit_x, strap_y, EXIT_TRACK[bit])
        via(half, 2, exit_x, EXIT_TRACK[bit])
        hwire(half, "Metal3", EXIT_TRACK[bit], exit_x, ARRAY_OUTER + BUS_X[bit])
        via(half, 2, ARRAY_OUTER + BUS_X[bit], EXIT_TRACK[bit])

# poly columns, bar and the int contact
poly_top = row_y[-1] + 0.405
for column in range(len(ROW_ZERO)):
    x = column_x(column)
    box(half, "GatPoly", x + 0.37, bar_bottom, x + 0.37 + UNIT_LENGTH,
        poly_top if column < COLUMNS else row_y[0] + 0.405)
box(half, "GatPoly", column_x(0) + 0.37, bar_bottom, CONTACT_X, bar_top)
box(half, "GatPoly", CONTACT_X - 0.355, contact_y - 0.15, CONTACT_X + 0.355, bar_top)
gate_contact(half, CONTACT_X, contact_y, 2)
via(half, 2, CONTACT_X, contact_y, 2)
vwire(half, "Metal3", CONTACT_X, min(INT_TRACKS.values()), max(INT_TRACKS.values()))

# buses at the outer edge down to the crossing tracks
bus_top = {0: EXIT_TRACK[0], 1: EXIT_TRACK[1], 2: strap_y, 3: row_y[1] + 0.15,
           4: row_y[3] + 0.15, 5: row_y[7] + 0.15}
bus_x = {bit: ARRAY_OUTER + offset for bit, offset in BUS_X.items()}
for bit, x in bus_x.items():
    vwire(half, "Metal2", x, bus_top[bit], CROSS_LOW[bit])


# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------

top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0, 0, 0)))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))
for channel, net, x, y, balanced in list(terminals):
    terminal(channel, mirrored(net), -x, y, balanced)


# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------
# One row of four islands in ABBA order, M21 outside and M22 inside. Each
# island is a device finger between two dummy fingers in shared diffusion, so
# every finger sees the same diffusion on both sides and the row ends in
# dummies. A dummy is tied to the stripes beside it. Sources face up to the
# drain channel, drains and gates face down to the int channel, and the
# islands right of the axis are mirror images of those left of it.

CROSS = [
    # device  left    source  drain   gate
    ("M21",   -4.46,  "n1",   "intn", "intp"),
    ("M22",   -2.13,  "p1",   "intp", "intn"),
    ("M22",    0.30,  "p1",   "intp", "intn"),
    ("M21",    2.63,  "n1",   "intn", "intp"),
]

for name, left, source, drain, gate in CROSS:
    island_device = Device(top, "nmos", 1.5, 0.13, 3, left, CROSS_BOTTOM)
    stripes = island_device.stripes
    fingers = island_device.fingers
    if left < 0:
        source_stripes, drain_stripes = stripes[2:], stripes[:2]
        source_dummy, drain_dummy = fingers[2], fingers[0]
    else:
        source_stripes, drain_stripes = stripes[:2], stripes[2:]
        source_dummy, drain_dummy = fingers[0], fingers[2]
    lower, upper = island_device.bottom, island_device.top

    # source strap with the source-side dummy tied in
    strap_y = upper + 0.33
    box(top, "Metal1", min(source_stripes) - 0.08, strap_y - 0.15, max(source_stripes) + 0.08, strap_y + 0.15)
    for x in source_stripes:
        box(top, "Metal1", x - 0.08, upper - 0.1, x + 0.08, strap_y)
    x = (source_dummy[0] + source_dummy[1]) / 2
    box(top, "GatPoly", source_dummy[0], upper, source_dummy[1], strap_y)
    around(top, "GatPoly", x, strap_y, 0.3, 0.3)
    around(top, "Cont", x, strap_y, 0.16, 0.16)
    via(top, 1, x, strap_y, patch=0.29)
    terminal("drain", source, x, strap_y, True)

    # drain strap with the drain-side dummy tied in, two Via1 on the outer stripe
    strap_y = lower - 0.33
    box(top, "Metal1", min(drain_stripes) - 0.08, strap_y - 0.15, max(drain_stripes) + 0.08, strap_y + 0.15)
    for x in drain_stripes:
        box(top, "Metal1", x - 0.08, strap_y, x + 0.08, lower + 0.1)
    x = (drain_dummy[0] + drain_dummy[1]) / 2
    box(top, "GatPoly", drain_dummy[0], strap_y, drain_dummy[1], lower)
    around(top, "GatPoly", x, strap_y, 0.3, 0.3)
    around(top, "Cont", x, strap_y, 0.16, 0.16)
    outer = drain_stripes[0] if left < 0 else drain_stripes[1]
    via(top, 1, outer, strap_y - 0.1, 2)
    terminal("int", drain, outer, strap_y - 0.1 - CUT_PITCH / 2)

    # device gate, two contacts under the drain strap
    x1, x2 = fingers[1]
    x = (x1 + x2) / 2
    pad_y = lower - 1.02
    box(top, "GatPoly", x1, pad_y, x2, lower)
    gate_contact(top, x, pad_y, 2)
    terminal("int", gate, x, pad_y)


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# One row of 16 fingers of 1 um in two-finger groups ABBABAAB, with a dummy
# finger at each end tied to tail. The order is common-centroid and its own
# mirror image with M1 and M2 exchanged, so inp and inn, n1 and p1 see the
# same wiring. Each group's gates carry two contacts a finger, joined in
# Metal1, and reach the gate channel through two Via1 and two Via2.

PAIR_FINGERS = 18
PAIR_GROUPS = "ABBABAAB"      # A is M1 (inp, n1), B is M2 (inn, p1)
PAIR_LENGTH = 0.8
pair_left = -(PAIR_FINGERS * (PAIR_LENGTH + 0.38) + 0.3) / 2
pair = Device(top, "nmos", 1.0 * PAIR_FINGERS, PAIR_LENGTH, PAIR_FINGERS, pair_left, PAIR_BOTTOM)
gate_y = pair.top + 0.35

for number, x in enumerate(pair.stripes):
    if number % 2 or number in (0, PAIR_FINGERS):
        net = "tail"
    else:
        net = "n1" if PAIR_GROUPS[number // 2 - 1] == "A" else "p1"
    y = pair.bottom + 0.225
    via(top, 1, x, y)
    terminal("drain", net, x, y, net != "tail")

for group, kind in enumerate(PAIR_GROUPS):
    net = "inp" if kind == "A" else "inn"
    first, second = 2 * group + 1, 2 * group + 2
    for finger in (first, second):
        poly_contact(top, pair, finger, gate_y, 2, up=False)
    box(top, "Metal1", pair.gates[first] - 0.285, gate_y - 0.15, pair.gates[second] + 0.285, gate_y + 0.15)
    x = pair.stripes[second]
    via(top, 1, x, gate_y, 2, "x")
    terminal("gate", net, x, gate_y, True)

for finger, stripe in ((0, 0), (PAIR_FINGERS - 1, PAIR_FINGERS)):
    x = poly_contact(top, pair, finger, gate_y, 1, up=False)
    stripe_x = pair.stripes[stripe]
    box(top, "Metal1", min(x, stripe_x) - 0.13, gate_y - 0.15, max(x, stripe_x) + 0.13, gate_y + 0.15)
    box(top, "Metal1", stripe_x - 0.08, pair.top - 0.1, stripe_x + 0.08, gate_y)


# ------------------------------------------------------------------------------
# Devices on the axis
# ------------------------------------------------------------------------------
# M3 stands between M14 and M13 with its gate contact on top; its tail
# leaves on Metal4 along the axis. M8s and M8 form the latch tail with tail1
# between them in Metal1.

m3 = Device(top, "nmos", 0.5, 1.0, 1, -0.84, INT_N_BOTTOM)
box(top, "Metal1", m3.stripes[1] - 0.08, VSS_MID, m3.stripes[1] + 0.08, m3.bottom + 0.1)
clock_x = poly_contact(top, m3, 0, m3.top + 0.33)
terminal("clock", "clki", clock_x, m3.top + 0.33)
tail_y = m3.top - 0.225
for level in (1, 2, 3):
    via(top, level, m3.stripes[0], tail_y)
pads(top, m3.stripes[0], tail_y, (2, 3))
hwire(top, "Metal4", tail_y, m3.stripes[0], 0)
vwire(top, "Metal4", 0, tail_y, track_y("drain", "tail"))
via(top, 3, 0, track_y("drain", "tail"))

island(top, "pmos", 0.3, 0.13, 1, ["tail2", ""], ["clki_n"], -1.75, LOGIC_P_TOP, 1, VDD_LOGIC, "logic")  # M8s
m8 = Device(top, "pmos", 0.15, 1.0, 1, -0.73, LOGIC_P_TOP - 0.3)
box(top, "Metal1", -1.17, m8.bottom + 0.05, m8.stripes[0] + 0.08, m8.bottom + 0.25)
box(top, "Metal1", m8.stripes[1] - 0.08, VDD_LOGIC, m8.stripes[1] + 0.08, m8.bottom + 0.1)
clock_b_x = poly_contact(top, m8, 0, m8.top + 0.35)
clock_b_y = m8.top + 0.35

# en pull-down in one diffusion: stripes enf, enn, en, enp and enf under the
# gates qb, outn, outp and q. The en stub leaves no room for pads under the
# inner gates, so outn and outp are contacted above the row and join the
# drains of M14 and M13 in Metal1. q and qb drop to the latch on Metal4,
# clear of the Metal2 stubs of the P row.
pull = Device(top, "nmos", 1.2, 0.13, 4, -1.17, LOGIC_N_BOTTOM)                     # MF4, ME4, ME3, MF3
for x, net in zip(pull.stripes, ["enf", "", "en", "", "enf"]):
    if net:
        via(top, 1, x, pull.middle)
        terminal("logic", net, x, pull.middle)
    else:
        # a bare stripe is short of the Metal1 minimum area
        box(top, "Metal1", x - 0.08, pull.bottom - 0.3, x + 0.08, pull.bottom + 0.1)

# q and qb at the ends of the row
PULL_PAD = pull.right + 0.45
pad_y = pull.bottom - 0.33
for finger, side, net in ((0, -1, "qb"), (3, 1, "q")):
    x1, x2 = pull.fingers[finger]
    pad_x = side * PULL_PAD
    box(top, "GatPoly", x1, pull.bottom - 0.18, x2, pull.bottom)
    box(top, "GatPoly", min(x1, pad_x - 0.15), pull.bottom - 0.48, max(x2, pad_x + 0.15), pull.bottom - 0.18)
    gate_contact(top, pad_x, pad_y)
    for level in (2, 3):
        via(top, level, pad_x, pad_y)
    pads(top, pad_x, pad_y, (2, 3))
    vwire(top, "Metal4", pad_x, pad_y, track_y("latch", net))
    via(top, 3, pad_x, track_y("latch", net))

# outn and outp above the row
top_y = pull.top + 0.45
for finger, drain_x in ((1, m14.stripes[1]), (2, -m14.stripes[1])):
    x = poly_contact(top, pull, finger, top_y, up=False)
    around(top, "GatPoly", x, top_y, 0.3, 0.3)
    hwire(top, "Metal1", top_y, x, drain_x)
    via(top, 1, drain_x, top_y)

island(top, "pmos", 1.0, 0.13, 1, ["rail", "dec"], ["qb"], -0.405, LATCH_P_BOTTOM, -1, VDD_LOGIC, "latch")   # MD1
island(top, "nmos", 0.5, 0.13, 1, ["rail", "dec"], ["qb"], -0.405, LATCH_N_TOP, 1, VSS_LATCH, "latch")       # MD2

# dec runs straight down from the two drains to the lower edge
decs = [t for t in terminals if t[1] == "dec"]
terminals = [t for t in terminals if t[1] != "dec"]
DEC_X = decs[0][2]
vwire(top, "Metal2", DEC_X, max(t[3] for t in decs), 0.1)


# ------------------------------------------------------------------------------
# Reset logic
# ------------------------------------------------------------------------------
# Right of the second stage, drawn like a row of standard cells: each P
# device stands on the logic vdd rail, its N partner hangs 1.8 um above it
# from a vss rail of its own, and a shared gate runs straight across the gap.
# Drains are joined in Metal1 across the gap and the few links between cells
# run in Metal2 at four heights. Each fF on en, en_b, clki_n and clki costs
# about 3 fJ a comparison at ff_hot, so these nets are kept short.

RESET_X = 5.35
GAP_EN_B, GAP_CLKI_N, GAP_CLKC, GAP_EN = 22.0, 22.3, 22.6, 23.1
P_FOOT = LOGIC_P_TOP - 0.3


def gate_column(device, finger, low, high):
    x1, x2 = device.fingers[finger]
    box(top, "GatPoly", x1, low, x2, high)
    return (x1 + x2) / 2


def pad_at(x, y, bar_from=None):
    """Single gate contact up to Metal2, with a poly bar from a gate column at x = bar_from."""
    if bar_from is not None:
        box(top, "GatPoly", min(x, bar_from) - 0.15, y - 0.15, max(x, bar_from) + 0.065, y + 0.15)
    gate_contact(top, x, y)


def to_rail(device, stripe, rail):
    x = device.stripes[stripe]
    box(top, "Metal1", x - 0.08, rail, x + 0.08, device.bottom + 0.1 if rail > device.top else device.top - 0.1)


def strap(x1, x2, low, high):
    box(top, "Metal1", min(x1, x2) - 0.08, low, max(x1, x2) + 0.08, high)


# clki driver: MK5 (two fingers) under MK6, drains joined in the gap
x0 = RESET_X
mk5 = Device(top, "pmos", 1.0, 0.13, 2, x0, LOGIC_P_TOP - 0.45)
mk6 = Device(top, "nmos", 0.5, 0.13, 1, x0 + 0.51, RESET_N_BOTTOM)
to_rail(mk5, 0, VDD_LOGIC)
to_rail(mk5, 2, VDD_LOGIC)
to_rail(mk6, 1, VSS_RESET)
strap(mk5.stripes[1], mk5.stripes[1], mk5.top - 0.1, mk6.bottom + 0.1)
gate_column(mk5, 0, mk5.top, GAP_CLKI_N + 0.15)
gate_column(mk5, 1, mk5.top, mk6.bottom)
pad_at(x0 - 0.2, GAP_CLKI_N, mk5.fingers[1][1] - 0.065)
clki_y = mk6.middle
via(top, 1, mk6.stripes[0], clki_y)
terminal("clock", "clki", mk6.stripes[0], clki_y)

# NAND of en and clkc: MK2, MK1 under MK4, MK3
x1 = x0 + 1.62
nand_p = Device(top, "pmos", 0.6, 0.13, 2, x1, P_FOOT)
nand_n = Device(top, "nmos", 0.6, 0.13, 2, x1, RESET_N_BOTTOM)
to_rail(nand_p, 1, VDD_LOGIC)
to_rail(nand_n, 0, VSS_RESET)
strap(nand_p.stripes[2], nand_p.stripes[2], nand_p.top - 0.1, nand_n.bottom + 0.1)
for x in (nand_p.stripes[0], nand_p.stripes[2]):
    via(top, 1, x, nand_p.middle)
hwire(top, "Metal2", nand_p.middle, nand_p.stripes[0], nand_p.stripes[2])
via(top, 1, nand_p.stripes[2], GAP_CLKI_N)
hwire(top, "Metal2", GAP_CLKI_N, x0 - 0.2, nand_p.stripes[2])
en_x = gate_column(nand_p, 0, nand_p.top, nand_n.bottom)
gate_column(nand_p, 1, nand_p.top, nand_n.bottom)
pad_at(en_x, GAP_EN)
nand_clkc_x = nand_p.stripes[2] + 0.48
x = nand_n.stripes[1]
box(top, "Metal1", x - 0.08, nand_n.bottom, x + 0.08, nand_n.top + 0.3)
pad_at(nand_clkc_x, GAP_CLKC, nand_p.fingers[1][0] + 0.065)

# en_b inverter: ME7 under ME8
x2 = x1 + 2.2
me7 = Device(top, "pmos", 0.3, 0.13, 1, x2, P_FOOT)
me8 = Device(top, "nmos", 0.15, 0.13, 1, x2 - 0.03, RESET_N_BOTTOM)
to_rail(me7, 0, VDD_LOGIC)
to_rail(me8, 0, VSS_RESET)
box(top, "Metal1", me7.stripes[1] - 0.08, me7.top - 0.1, me8.stripes[1] + 0.08, me8.bottom + 0.1)
gate_column(me7, 0, me7.top, me8.bottom)
pad_at(x2 - 0.1, GAP_EN, me7.fingers[0][1] - 0.065)
via(top, 1, me7.stripes[1], GAP_EN_B)

# en precharge ME1 under the footer ME6, keeper ME2 under ME5
x3 = x2 + 1.25
me1 = Device(top, "pmos", 0.3, 0.13, 1, x3, P_FOOT)
me6 = Device(top, "nmos", 0.3, 0.13, 1, x3, RESET_N_BOTTOM)
to_rail(me1, 0, VDD_LOGIC)
to_rail(me6, 0, VSS_RESET)
gate_column(me1, 0, me1.top, me6.bottom)
pad_at(x3 - 0.1, GAP_CLKC, me1.fingers[0][1] - 0.065)
x4 = x3 + 1.02
me2 = Device(top, "pmos", 0.15, 0.5, 1, x4, P_FOOT)
me5 = Device(top, "nmos", 0.15, 0.13, 1, x4 + 0.18, RESET_N_BOTTOM)
to_rail(me2, 1, VDD_LOGIC)
en_b_x = x4 + 1.15
# the long keeper gate narrows to the width of the ME5 gate before its drain
box(top, "GatPoly", me2.fingers[0][0], me2.top, me2.fingers[0][1], me5.bottom - 0.3)
box(top, "GatPoly", me5.fingers[0][0], me5.bottom - 0.3, me5.fingers[0][1], me5.bottom)
pad_at(en_b_x, GAP_EN, me2.fingers[0][1] - 0.065)

# en: ME1 and ME2 drains in Metal1 under the gap, up to the ME5 drain
en_low = me1.top + 0.25
box(top, "Metal1", me1.stripes[1] - 0.08, me1.top - 0.1, me1.stripes[1] + 0.08, en_low + 0.1)
box(top, "Metal1", me2.stripes[0] - 0.08, me2.top - 0.1, me2.stripes[0] + 0.08, en_low + 0.1)
box(top, "Metal1", me1.stripes[1] - 0.08, en_low - 0.1, me5.stripes[0] + 0.08, en_low + 0.1)
strap(me5.stripes[0], me5.stripes[0], en_low, me5.bottom + 0.1)
via(top, 1, me5.stripes[0], GAP_EN)
hwire(top, "Metal2", GAP_EN, en_x, me5.stripes[0])

# en_b from the inverter to the keepers' gate
hwire(top, "Metal2", GAP_EN_B, me7.stripes[1], en_b_x)
vwire(top, "Metal2", en_b_x, GAP_EN_B, GAP_EN)

# clkc across the cells to the pin at the right edge
hwire(top, "Metal2", GAP_CLKC, nand_clkc_x, x3 - 0.1)
via(top, 2, x3 - 0.1, GAP_CLKC)

# enf between the footer and ME5, on Metal2 over the N row
for x in (me6.stripes[1], me5.stripes[1]):
    via(top, 1, x, me6.middle)
hwire(top, "Metal2", me6.middle, me6.stripes[1], me5.stripes[1])

# links to the en pull-down and M8s on the axis
via(top, 2, x0 - 0.2, GAP_CLKI_N)
via(top, 2, en_x, GAP_EN)
via(top, 2, me6.stripes[1], me6.middle)

# the reset rail and its tie, joined to the vss column on Metal5
RESET_LEFT, RESET_RIGHT = x0 - 0.4, x4 + 1.6
box(top, "Metal1", RESET_LEFT, VSS_RESET - 0.3, RESET_RIGHT, VSS_RESET + 0.3)
ptap(top, RESET_LEFT + 0.2, RESET_RIGHT - 0.2, VSS_RESET)
box(top, "NWell", RESET_LEFT, LOGIC_P_TOP, RESET_RIGHT, LOGIC_P_TOP + 0.41)
box(top, "pSD", mk5.left - 0.18, P_FOOT - 0.3, me2.right + 0.18, mk5.top + 0.3)


# ------------------------------------------------------------------------------
# Core channels
# ------------------------------------------------------------------------------
# Stubs of one net closer than a via pitch share the first one's Via2. Links
# between channels run on Metal4 at these x (left net, mirrored on the right).

LINKS = [
    # net    x      channels
    ("outn", -2.9,  ["logic", "latch"]),
]

spans = {}
landings = {}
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
    spans.setdefault((channel, net), []).append(x)
    landings.setdefault((channel, net), []).append(x)

# Stubs of one net closer than a pair of cuts share one Via2 pair, with a
# Metal2 bar between them on the track.
for (channel, net), xs in landings.items():
    reach = 0.3 if cuts(net) == 1 else 0.95
    groups = []
    for x in sorted(xs):
        if groups and x - groups[-1][-1] < reach:
            groups[-1].append(x)
        else:
            groups.append([x])
    y = track_y(channel, net)
    for group in groups:
        if cuts(net) == 1:
            via(top, 2, group[0], y)
            continue
        if len(group) > 1:
            hwire(top, "Metal2", y, group[0], group[-1])
        via(top, 2, round((group[0] + group[-1]) / 2, 2), y, 2, "x")

for net, x, channels in LINKS:
    for side_net, side_x in ((net, x), (mirrored(net), -x)):
        heights = [track_y(channel, side_net) for channel in channels]
        for channel in channels:
            spans.setdefault((channel, side_net), []).append(side_x)
            via(top, 3, side_x, track_y(channel, side_net))
        vwire(top, "Metal4", side_x, min(heights), max(heights))

spans[("int", "intp")].append(CONTACT_X)
spans[("logic", "clki_n")].append(RESET_X - 0.2)
spans[("logic", "en")].append(en_x)
spans[("logic", "enf")].append(me6.stripes[1])
spans[("int", "intn")].append(-CONTACT_X)
spans[("drain", "tail")].append(0.0)
spans[("latch", "qb")].append(-PULL_PAD)
spans[("latch", "q")].append(PULL_PAD)


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# The inputs leave on Metal4 at the top edge, one either side of the axis.
# The clocks enter on Metal3 at the right edge, at the height of their loads,
# so no clock comes near the two top-plate lines.

PIN_X = {"inp": -1.88, "inn": 1.88}
RIGHT_EDGE = -(ARRAY_OUTER + min(BUS_X.values())) + 0.37

low = min(GATE_TRACKS.values())
for net in ("inp", "inn"):
    x = PIN_X[net]
    via(top, 3, x, track_y("gate", net), 2, "x")
    vwire(top, "Metal4", x, low, TOP_EDGE - 0.1)
    spans[("gate", net)].append(x)
    label(net, "Metal4", x, TOP_EDGE - 0.1)

hwire(top, "Metal3", GAP_CLKC, x3 - 0.1, RIGHT_EDGE - 0.1)
label("clkc", "Metal3", RIGHT_EDGE - 0.1, GAP_CLKC)
vwire(top, "Metal2", clock_b_x, clock_b_y, CLOCK_B_Y)
via(top, 2, clock_b_x, CLOCK_B_Y)
hwire(top, "Metal3", CLOCK_B_Y, clock_b_x, RIGHT_EDGE - 0.1)
label("clkc_b", "Metal3", RIGHT_EDGE - 0.1, CLOCK_B_Y)

label("dec", "Metal2", DEC_X, 0.1)
label("vdd", "Metal1", driver_left + 0.5, VDD_DRIVER)
label("vss", "Metal1", driver_left + 0.5, VSS_DRIVER)

for (channel, net), xs in spans.items():
    low, high = min(xs), max(xs)
    if high - low < 0.6:
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    hwire(top, "Metal3", track_y(channel, net), low, high)


# ------------------------------------------------------------------------------
# Bit lines
# ------------------------------------------------------------------------------
# bitk_n runs from stage a across the axis to the left array on its Metal4
# track, with a tap down to the gate of stage b; bitk runs from stage b to
# the right array on its own track. bitk carries an open tap of the same
# length over the gate of stage a, so the two lines of a pair are mirror
# images but for the track heights, whose neighbours are mirror images too.

def landing(x, y):
    via(top, 2, x, y)
    around(top, "Metal3", x, y, 0.74, 0.2)
    around(top, "Via3", x, y, 0.19, 0.19)
    around(top, "Metal4", x, y, 0.29, 0.2)


for bit in range(6):
    gate_x, out_x, bus = stage_gate[bit], stage_out[bit], bus_x[bit]
    low, high = CROSS_LOW[bit], CROSS_HIGH[bit]

    vwire(top, "Metal2", -gate_x, GATE_Y, 0.1)
    label(f"trim{bit}", "Metal2", -gate_x, 0.1)

    hwire(top, "Metal4", low, bus, -out_x)
    vwire(top, "Metal2", gate_x, GATE_Y, low)
    for x in (bus, -out_x, gate_x):
        landing(x, low)

    # The open tap starts above trimk and ends on the high track.
    hwire(top, "Metal4", high, out_x, -bus)
    vwire(top, "Metal2", -gate_x, high - (low - GATE_Y), high)
    for x in (out_x, -bus, -gate_x):
        landing(x, high)


# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# Metal5 columns join the rails, with two cuts at every level of every stack.
# The vdd columns reach the well tie of the precharge devices, and a Metal5
# jog joins the reset rail to the vss column.

VSS_COLUMN = 3.625
RESET_STACK = 7.2
VDD_COLUMN = 10.825
for side in (-1, 1):
    for y in (VSS_DRIVER, VSS_LATCH, VSS_MID):
        stack(top, side * VSS_COLUMN, y)
    vwire(top, "Metal5", side * VSS_COLUMN, VSS_DRIVER, VSS_MID, 0.8)
    for y in (VDD_DRIVER, VDD_LOGIC, INT_NTAP):
        stack(top, side * VDD_COLUMN, y)
    vwire(top, "Metal5", side * VDD_COLUMN, VDD_DRIVER, INT_NTAP, 0.8)
stack(top, RESET_STACK, VSS_RESET)
hwire(top, "Metal5", VSS_RESET, VSS_COLUMN, RESET_STACK, 0.8)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
