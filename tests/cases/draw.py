# ==============================================================================
# draw.py                small GDS cases for the rule check tests
# ==============================================================================

import klayout.db as db

LAYERS = {
    "Activ":       (1, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}


def write(path, shapes, child_shapes=(), top="rules_case", extra_top=None, dbu=0.001):
    """Writes shapes [(layer, (x1, y1, x2, y2)), ...] in um to a GDS file.

    child_shapes go into a subcell that is placed twice, the second copy
    rotated by 90 degrees and moved, so the check has to flatten."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))

    if child_shapes:
        child = layout.create_cell("rules_child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.0, 200.0)))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, 300.0, 200.0)))

    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Building blocks
# ------------------------------------------------------------------------------

def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5))]


def base():
    """A PMOS area in NWell, one N+ area 3 um from its tie, and one Metal1 line."""
    return [
        ("NWell",  (-10.0, 0.0, -2.0, 8.0)),
        ("Activ",  (-8.0, 2.0, -4.0, 4.0)),
        ("pSD",    (-8.5, 1.5, -3.5, 4.5)),
        *tie(0.0, 0.0, 2.0, 2.0),
        ("Activ",  (5.0, 0.0, 9.0, 2.0)),
        ("Metal1", (0.0, 20.0, 0.16, 30.0)),
    ]


def facing(layer, width, gap, run, wide_length=None, neighbour_width=0.2, x=0.0, y=50.0):
    """A wide line and a narrower neighbour beside it, facing over a run."""
    length = wide_length if wide_length is not None else run
    return [
        (layer, (x, y, x + width, y + length)),
        (layer, (x + width + gap, y, x + width + gap + neighbour_width, y + run)),
    ]


def pads(layer, x, centres, size=0.26):
    """Square pads centred on x, one at each y of centres."""
    half = size / 2
    return [(layer, (x - half, y - half, x + half, y + half)) for y in centres]
