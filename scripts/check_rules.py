#!/usr/bin/env python3
# ==============================================================================
# check_rules.py         latch-up and wide-metal spacing of a layout
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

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

# Every comparator layout draws these, so their absence means a broken file.
REQUIRED = ("Activ", "pSD", "NWell", "Metal1")

OPTIONAL = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
MARK_LAYERS = ("nSD.block", "PWell.block", "DigiSub", "IND")

LATCHUP_REACH = 20.0  # um, LU.b

# A line wider than the width that faces another edge over a run longer than
# the run needs at least the space. M1.f is the kit's own rule with the figures
# of Metal2 to Metal5, so it is measured as well.
#   rule       layer        width   run    space (um)
WIDE_SPACING = (
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,   10.0,  0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,   10.0,  0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,   10.0,  0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,   10.0,  0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,   10.0,  0.60),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,  5.00),
)

# Sides of the polygon that stands in for the LU.b circle
CIRCLE_SIDES = 512

MARKERS_PRINTED = 10


class CheckError(Exception):
    pass


def out(name, value):
    print(f"{name:<22} = {value}")


def count_text(count):
    return f"{count} violation" if count == 1 else f"{count} violations"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_layout(path, top_name):
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    tops = list(layout.top_cells())
    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def flat_regions(layout, top):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(number, datatype))
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
            region.merge()
        regions[name] = region
    return regions


def to_dbu(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError(f"{value} um is not a whole number of database units ({dbu} um)")
    return round(steps)


def box_text(box, dbu):
    return (f"{box.left * dbu:.3f},{box.bottom * dbu:.3f} "
            f"{box.right * dbu:.3f},{box.top * dbu:.3f}")


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# Distance is Euclidean. The circle of the reach is a polygon with its vertices
# on or just inside the circle (rounded towards the centre), so an N+ point
# farther than the reach is always found, while a point up to 3 nm inside it
# off the axes can be found as well. Along the axes the reach is exact.
# Every N+ area with a part out of reach counts as one violation, and the
# parts themselves are the markers.

def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(regions, top, dbu):
    activ = regions["Activ"]
    psd = regions["pSD"]
    digisub = regions["DigiSub"]

    # pwell, nact_fet and ptap as the kit's deck derives them
    digisub_gap = db.Region()
    if not digisub.is_empty():
        digisub_gap = digisub - digisub.sized(-to_dbu(0.001, dbu))
    pwell = db.Region(top.bbox()) - regions["PWell.block"] - regions["NWell"] - digisub_gap
    nplus = (activ - (psd + regions["nSD.block"])) & pwell
    tie = activ & psd & pwell

    disc = circle(to_dbu(LATCHUP_REACH, dbu))
    reach = db.Region()
    for polygon in tie.each():
        reach.insert(polygon.minkowski_sum(disc, False))
    reach.merge()

    far = (nplus - reach).merged()
    offenders = nplus.interacting(far)
    return {
        "nplus_um2": nplus.area() * dbu * dbu,
        "tie_um2": tie.area() * dbu * dbu,
        "far_um2": far.area() * dbu * dbu,
        "violations": offenders.count(),
        "markers": far,
    }


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
# The wide part of a layer is what a square of the width fits into. A line of
# exactly the width shrinks to nothing and drops out, so only wider lines stay.
# Every edge of the wide part is checked against every edge of the layer, also
# where it runs on under a small pad of the wide line, as in the kit's deck.
# This finds two wide lines facing each other and a notch inside one polygon as
# well. Where TopMetal2 is cut at an inductor, the cut is no edge of a line and
# is left out.
#
# The run is taken on the wide edge. The parts of it that face metal closer
# than the space are merged along the edge, and the run is the length of each
# merged part, so small jogs on either line do not split it. Markers of one gap
# found from both sides are merged to one.

def wide_spacing(metal, inductor, width, run, space, dbu):
    steps = to_dbu(width, dbu)
    if steps % 2:
        raise CheckError(f"half of {width} um is not a whole number of database units")
    half = steps // 2

    wide = (metal - inductor).sized(-half).sized(half)
    outline = wide.edges() - (inductor.edges() - metal.edges())
    pairs = outline.separation_check(metal.edges(), to_dbu(space, dbu), False, db.Metrics.Projection,
                                     None, None, None)

    # facing parts merged along each wide edge
    facing = pairs.first_edges().merged()

    # Pass all three arguments, because with two with_length keeps one exact length.
    runs = facing.with_length(to_dbu(run, dbu) + 1, None, False)

    markers = db.Region()
    for pair in pairs.each():
        if any(edge.contains(pair.first.p1) and edge.contains(pair.first.p2) for edge in runs.each()):
            markers.insert(pair.polygon(0))
    markers.merge()
    return markers


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_markers(rule, markers, dbu):
    for polygon in list(markers.each())[:MARKERS_PRINTED]:
        out(f"{rule}_at", box_text(polygon.bbox(), dbu))
    if markers.count() > MARKERS_PRINTED:
        out(f"{rule}_not_printed", markers.count() - MARKERS_PRINTED)


def write_report(path, top, dbu, found):
    import klayout.rdb as rdb

    database = rdb.ReportDatabase("check_rules")
    database.top_cell_name = top.name
    cell = database.create_cell(top.name)
    for rule, markers in found.items():
        category = database.create_category(rule)
        database.create_items(cell.rdb_id(), category.rdb_id(), db.CplxTrans(dbu), markers)
    path.parent.mkdir(parents=True, exist_ok=True)
    database.save(str(path))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def check(path, top_name=None, report=None):
    layout, top = read_layout(path, top_name)
    dbu = layout.dbu
    regions = flat_regions(layout, top)

    out("layout", path)
    out("top_cell", top.name)
    out("dbu_um", f"{dbu:g}")

    missing = []
    for name in REQUIRED + OPTIONAL:
        count = regions[name].count()
        number, datatype = LAYERS[name]
        if count:
            out(name, f"{count} polygons on {number}/{datatype}")
        elif name in REQUIRED:
            out(name, f"missing on {number}/{datatype}, required")
            missing.append(name)
        else:
            out(name, f"not present in this layout ({number}/{datatype})")
    for name in MARK_LAYERS:
        if regions[name].count():
            number, datatype = LAYERS[name]
            out(name, f"{regions[name].count()} polygons on {number}/{datatype}")
    if missing:
        raise CheckError(f"required layers missing: {' '.join(missing)}")

    found = {}
    failed = False

    lu = latchup(regions, top, dbu)
    out("LU.b_nplus_um2", f"{lu['nplus_um2']:.3f}")
    out("LU.b_tie_um2", f"{lu['tie_um2']:.3f}")
    out("LU.b_far_um2", f"{lu['far_um2']:.6f}")
    out("LU.b", count_text(lu["violations"]))
    if lu["violations"]:
        print_markers("LU.b", lu["markers"], dbu)
        found["LU.b"] = lu["markers"]
        failed = True

    for rule, layer, width, run, space in WIDE_SPACING:
        metal = regions[layer]
        if metal.is_empty():
            out(rule, f"not measured, no {layer} in this layout")
            continue
        markers = wide_spacing(metal, regions["IND"] if layer == "TopMetal2" else db.Region(),
                               width, run, space, dbu)
        out(rule, count_text(markers.count()))
        if markers.count():
            print_markers(rule, markers, dbu)
            found[rule] = markers
            failed = True

    if report:
        write_report(report, top, dbu, found)
        out("report", report)
    out("verdict", "FAIL" if failed else "PASS")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a layout")
    parser.add_argument("layout", type=Path)
    parser.add_argument("--top", help="top cell, when the file holds more than one")
    parser.add_argument("--report", type=Path, help="KLayout marker database to write")
    args = parser.parse_args(argv)

    try:
        return check(args.layout, args.top, args.report)
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        out("verdict", "NOT RUN")
        return 2


if __name__ == "__main__":
    sys.exit(main())
