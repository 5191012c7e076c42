# ==============================================================================
# test_check_rules.py    LU.b and wide-metal spacing on small GDS cases
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.draw import LAYERS, base, facing, pads, tie, write

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
CASES = ROOT / "tests" / "cases"

# The kit's figures are written out here and not taken from the script, so
# that a wrong figure in the script fails a test.
#   rule       layer        width   run    space  neighbour (um)
WIDE_RULES = (
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22,  0.2),
    ("M1.f",   "Metal1",    10.0,   10.0,  0.60,  0.2),
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24,  0.2),
    ("M2.f",   "Metal2",    10.0,   10.0,  0.60,  0.2),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24,  0.2),
    ("M3.f",   "Metal3",    10.0,   10.0,  0.60,  0.2),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24,  0.2),
    ("M4.f",   "Metal4",    10.0,   10.0,  0.60,  0.2),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24,  0.2),
    ("M5.f",   "Metal5",    10.0,   10.0,  0.60,  0.2),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,  5.00,  2.0),
)
METAL_RULES = [rule[0] for rule in WIDE_RULES]

# past or short of a limit
STEP = 0.005


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = value.strip()
    return result, figures


def case(name, shapes, **options):
    return write(CASES / f"{name}.gds", shapes, **options)


def violations(figures, rule):
    count, noun = figures[rule].split()
    assert noun == ("violation" if count == "1" else "violations"), figures[rule]
    return int(count)


def assert_only(result, figures, failing):
    """failing maps each rule that must fail to its count, every other rule passes."""
    for rule in ["LU.b"] + METAL_RULES:
        if figures.get(rule, "").startswith("not measured"):
            assert rule not in failing
            continue
        assert violations(figures, rule) == failing.get(rule, 0), (rule, result.stdout)
    assert result.returncode == (1 if failing else 0), result.stdout + result.stderr
    assert figures["verdict"] == ("FAIL" if failing else "PASS")


def layer_line(layer, count):
    number, datatype = LAYERS[layer]
    return f"{count} polygons on {number}/{datatype}"


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------

def every_layer_at_limit():
    """Each wide rule at its space limit, and every marking layer drawn once."""
    shapes = base()
    for column, (_, layer, width, parallel, space, neighbour) in enumerate(WIDE_RULES):
        shapes += facing(layer, width + STEP, space, parallel + STEP, neighbour_width=neighbour,
                         x=40.0 * column, y=40.0)
    shapes += [("Activ",       (-30.0, 0.0, -26.0, 2.0)),
               ("nSD.block",   (-30.5, -0.5, -25.5, 2.5)),
               ("Activ",       (-30.0, 10.0, -26.0, 12.0)),
               ("PWell.block", (-31.0, 9.0, -25.0, 13.0)),
               ("DigiSub",     (-40.0, 20.0, -35.0, 25.0)),
               ("IND",         (-40.0, 30.0, -35.0, 35.0))]
    return shapes


def test_clean_layout_passes():
    result, figures = run(case("clean", every_layer_at_limit()))
    assert_only(result, figures, {})
    counts = {"Activ": 5, "nSD.block": 1, "Metal1": 5, "Metal2": 4, "pSD": 2, "IND": 1, "Metal3": 4,
              "NWell": 1, "PWell.block": 1, "Metal4": 4, "DigiSub": 1, "Metal5": 4, "TopMetal2": 2}
    assert counts.keys() == LAYERS.keys()
    for layer, count in counts.items():
        assert figures[layer] == layer_line(layer, count), layer
    assert float(figures["LU.b_nplus_um2"]) == pytest.approx(8.0)
    assert float(figures["LU.b_far_um2"]) == 0.0


def test_unused_metal_is_reported_and_passes():
    result, figures = run(case("no_upper_metal", base()))
    assert_only(result, figures, {})
    assert figures["Metal3"].startswith("not present in this layout")
    assert figures["M3.e"] == "not measured, no Metal3 in this layout"
    assert figures["TM2.bR"] == "not measured, no TopMetal2 in this layout"


def test_marker_database_is_written(tmp_path):
    report = tmp_path / "rules.lyrdb"
    shapes = base() + facing("Metal2", 0.395, 0.235, 5.0)
    result, figures = run(case("report", shapes), "--report", str(report))
    assert_only(result, figures, {"M2.e": 1})
    assert figures["M2.e_at"] == "0.395,50.000 0.630,55.000"
    assert "M2.e" in report.read_text()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def lone_tie(*nplus_boxes, extra=()):
    shapes = [("NWell", (-10.0, 0.0, -4.0, 6.0)), ("Activ", (-8.0, 2.0, -6.0, 4.0)), ("pSD", (-9.0, 1.0, -5.0, 5.0)),
              ("Metal1", (0.0, -10.0, 0.16, -5.0))]
    shapes += tie(0.0, 0.0, 2.0, 2.0)
    shapes += [("Activ", box) for box in nplus_boxes]
    return shapes + list(extra)


def corner_at(dx, dy):
    """An N+ square whose far corner lies dx, dy from the tie's corner."""
    return (2.0 + dx - 1.0, 2.0 + dy - 1.0, 2.0 + dx, 2.0 + dy)


@pytest.mark.parametrize("name, nplus, failing", [
    ("lu_far_end",        (5.0, 0.0, 27.0, 2.0),   1),   # far end 25 um from the tie
    ("lu_edge_at_20",     (5.0, 0.0, 22.0, 2.0),   0),
    ("lu_edge_past_20",   (5.0, 0.0, 22.005, 2.0), 1),
    ("lu_diagonal_19_80", corner_at(14.0, 14.0),   0),   # 28 um in x plus y
    ("lu_diagonal_20_51", corner_at(14.5, 14.5),   1),   # 14.5 um in either axis
    ("lu_angle_20_50",    corner_at(18.94, 7.845), 1),   # inside an octagon of 20 um
    ("lu_angle_19_996",   corner_at(18.475, 7.65), 0),   # 4 nm inside, half-way between octagon corners
    ("lu_angle_20_003",   corner_at(18.48, 7.655), 1),   # 3 nm outside
    ("lu_angle_19_994",   corner_at(19.975, 0.875), 0),  # 6 nm inside, close to the x axis
])
def test_latchup_distance(name, nplus, failing):
    result, figures = run(case(name, lone_tie(nplus)))
    assert_only(result, figures, {"LU.b": 1} if failing else {})


def test_latchup_counts_each_nplus_area_once():
    result, figures = run(case("lu_two_areas", lone_tie((5.0, 0.0, 27.0, 2.0), (5.0, 4.0, 30.0, 6.0),
                                                        (5.0, 8.0, 9.0, 10.0))))
    assert_only(result, figures, {"LU.b": 2})
    assert float(figures["LU.b_far_um2"]) > 10.0


def test_latchup_ignores_nplus_in_nwell():
    extra = [("NWell", (30.0, 0.0, 40.0, 10.0)), ("Activ", (32.0, 2.0, 38.0, 8.0))]
    result, figures = run(case("lu_ntap", lone_tie(extra=extra)))
    assert_only(result, figures, {})


def test_latchup_tie_in_nwell_is_no_substrate_tie():
    shapes = [("NWell", (-10.0, 0.0, -2.0, 8.0)), *tie(-8.0, 2.0, -4.0, 4.0),
              ("Activ", (5.0, 0.0, 9.0, 2.0)), ("Metal1", (0.0, 20.0, 0.16, 30.0))]
    result, figures = run(case("lu_no_substrate_tie", shapes))
    assert_only(result, figures, {"LU.b": 1})


@pytest.mark.parametrize("name, size, failing", [
    ("lu_ring_50", 50.0, 1),
    ("lu_ring_40", 40.0, 0),
])
def test_latchup_guard_ring(name, size, failing):
    middle = size / 2
    ring = [("Activ", (0.0, 0.0, size, 1.0)), ("Activ", (0.0, size - 1.0, size, size)),
            ("Activ", (0.0, 0.0, 1.0, size)), ("Activ", (size - 1.0, 0.0, size, size)),
            ("pSD", (-0.5, -0.5, size + 0.5, 1.5)), ("pSD", (-0.5, size - 1.5, size + 0.5, size + 0.5)),
            ("pSD", (-0.5, -0.5, 1.5, size + 0.5)), ("pSD", (size - 1.5, -0.5, size + 0.5, size + 0.5))]
    shapes = ring + [("Activ", (middle - 1.0, middle - 1.0, middle + 1.0, middle + 1.0)),
                     ("NWell", (-20.0, 0.0, -10.0, 10.0)), ("Metal1", (-20.0, 20.0, -19.84, 30.0))]
    result, figures = run(case(name, shapes))
    assert_only(result, figures, {"LU.b": 1} if failing else {})



# ------------------------------------------------------------------------------
# Marking layers
# ------------------------------------------------------------------------------

def test_nsd_block_makes_no_nplus():
    extra = [("Activ", (40.0, 0.0, 44.0, 2.0)), ("nSD.block", (39.5, -0.5, 44.5, 2.5))]
    result, figures = run(case("lu_nsd_block", lone_tie(extra=extra)))
    assert_only(result, figures, {})
    assert figures["nSD.block"] == layer_line("nSD.block", 1)
    assert float(figures["LU.b_nplus_um2"]) == 0.0


def test_pwell_block_holds_no_nplus():
    extra = [("Activ", (40.0, 0.0, 44.0, 2.0)), ("PWell.block", (39.0, -1.0, 45.0, 3.0))]
    result, figures = run(case("lu_pwell_block_nplus", lone_tie(extra=extra)))
    assert_only(result, figures, {})
    assert figures["PWell.block"] == layer_line("PWell.block", 1)
    assert float(figures["LU.b_nplus_um2"]) == 0.0


def test_tie_in_pwell_block_is_no_substrate_tie():
    extra = [("PWell.block", (-1.0, -1.0, 3.0, 3.0))]
    result, figures = run(case("lu_pwell_block_tie", lone_tie((5.0, 0.0, 9.0, 2.0), extra=extra)))
    assert_only(result, figures, {"LU.b": 1})
    assert float(figures["LU.b_tie_um2"]) == 0.0


def test_digisub_edge_parts_the_substrate():
    """The 1 nm gap at the DigiSub edge cuts the N+ strip in two, both out of reach."""
    extra = [("DigiSub", (25.0, -5.0, 45.0, 10.0))]
    result, figures = run(case("lu_digisub", lone_tie((5.0, 0.0, 35.0, 2.0), extra=extra)))
    assert_only(result, figures, {"LU.b": 2})
    assert figures["DigiSub"] == layer_line("DigiSub", 1)
    assert float(figures["LU.b_nplus_um2"]) == pytest.approx(59.998, abs=1e-6)


# ------------------------------------------------------------------------------
# Wide-metal spacing at the limits
# ------------------------------------------------------------------------------
# The failing case is past all three limits at once, and each passing case
# takes one figure back to its limit, so a threshold that is too large or too
# small fails one of the four.

@pytest.mark.parametrize("rule, layer, width, parallel, space, neighbour", WIDE_RULES, ids=METAL_RULES)
@pytest.mark.parametrize("label", ["past", "space_at_limit", "width_at_limit", "run_at_limit"])
def test_wide_spacing_limits(label, rule, layer, width, parallel, space, neighbour):
    past = dict(width=width + STEP, gap=space - STEP, run=parallel + STEP)
    geometry = {
        "past":           past,
        "space_at_limit": {**past, "gap": space},
        "width_at_limit": {**past, "width": width},
        "run_at_limit":   {**past, "run": parallel, "wide_length": parallel + 1.0},
    }[label]
    shapes = base() + facing(layer, neighbour_width=neighbour, **geometry)
    result, figures = run(case(f"{rule.replace('.', '').lower()}_{label}", shapes))
    assert_only(result, figures, {rule: 1} if label == "past" else {})


# ------------------------------------------------------------------------------
# Jogs and the parallel run
# ------------------------------------------------------------------------------
# A 0.5 um Metal1 line and a 0.2 um neighbour 0.21 um away. Pads of 0.26 um
# come 0.03 um closer and split the facing edges into pieces shorter than 1 um.

def wide_and_neighbour(wide_length, start, length):
    return [("Metal1", (0.0, 50.0, 0.5, 50.0 + wide_length)),
            ("Metal1", (0.71, start, 0.91, start + length))]


def test_jogged_neighbour_keeps_its_run():
    shapes = base() + wide_and_neighbour(5.0, 50.0, 5.0)
    shapes += pads("Metal1", 0.81, [50.5, 51.5, 52.5, 53.5, 54.5])
    result, figures = run(case("m1e_jogged", shapes))
    assert_only(result, figures, {"M1.e": 1})
    assert figures["M1.e_at"] == "0.500,50.000 0.710,55.000"


@pytest.mark.parametrize("name, length, failing", [
    ("m1e_jogged_run_at_limit",   1.0,   0),
    ("m1e_jogged_run_past_limit", 1.005, 1),
])
def test_jogged_neighbour_at_the_run_limit(name, length, failing):
    shapes = base() + wide_and_neighbour(3.0, 51.0, length) + pads("Metal1", 0.81, [51.0 + length / 2])
    result, figures = run(case(name, shapes))
    assert_only(result, figures, {"M1.e": 1} if failing else {})


def test_neighbours_end_to_end_are_two_short_runs():
    shapes = base() + wide_and_neighbour(3.0, 50.5, 0.8) + [("Metal1", (0.71, 51.48, 0.91, 52.28))]
    result, figures = run(case("m1e_end_to_end", shapes))
    assert_only(result, figures, {})


def test_pads_on_the_wide_line_keep_its_run():
    shapes = base() + wide_and_neighbour(5.0, 50.0, 5.0)
    shapes += pads("Metal1", 0.4, [50.5, 51.5, 52.5, 53.5, 54.5])
    result, figures = run(case("m1e_wide_line_pads", shapes))
    assert_only(result, figures, {"M1.e": 1})


# ------------------------------------------------------------------------------
# Metal1 shapes
# ------------------------------------------------------------------------------

def test_metal1_two_wide_lines_are_one_violation():
    shapes = base() + facing("Metal1", 1.0, 0.2, 5.0, neighbour_width=1.0)
    result, figures = run(case("m1e_two_wide", shapes))
    assert_only(result, figures, {"M1.e": 1})


def test_metal1_notch_of_a_wide_line():
    shapes = base() + [("Metal1", (0.0, 50.0, 1.0, 55.0)), ("Metal1", (1.0, 54.8, 1.4, 55.0)),
                       ("Metal1", (1.2, 50.0, 1.4, 55.0))]
    result, figures = run(case("m1e_notch", shapes))
    assert_only(result, figures, {"M1.e": 1})


def test_metal1_in_placed_subcells():
    child = facing("Metal1", 0.305, 0.215, 5.0, y=0.0)
    result, figures = run(case("m1e_subcells", base(), child_shapes=child))
    assert_only(result, figures, {"M1.e": 2})


# ------------------------------------------------------------------------------
# TopMetal2 at an inductor
# ------------------------------------------------------------------------------

def test_topmetal2_inductor_is_not_a_wide_line():
    shapes = base() + facing("TopMetal2", 5.005, 4.995, 50.005, neighbour_width=2.0)
    shapes.append(("IND", (-1.0, 45.0, 6.0, 105.0)))
    result, figures = run(case("tm2_inductor", shapes))
    assert_only(result, figures, {})
    assert figures["IND"] == layer_line("IND", 1)


def test_topmetal2_cut_at_an_inductor_is_no_edge():
    """A plate runs into the inductor, where a strip lies 4 um from the cut and 2 um from the plate's end."""
    shapes = base() + [("TopMetal2", (0.0, 50.0, 60.0, 82.0)), ("TopMetal2", (0.0, 84.0, 60.0, 86.0)),
                       ("IND", (-1.0, 80.0, 61.0, 90.0))]
    result, figures = run(case("tm2_inductor_cut", shapes))
    assert_only(result, figures, {})


# ------------------------------------------------------------------------------
# Files that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_file_fails():
    result, figures = run(CASES / "no_such_layout.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert figures["verdict"] == "NOT RUN"


def test_unreadable_file_fails():
    path = CASES / "unreadable.gds"
    path.write_bytes(b"this is not a stream file\n" * 8)
    result, figures = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert figures["verdict"] == "NOT RUN"


def test_file_without_top_cell_fails():
    path = CASES / "no_cells.gds"
    db.Layout().write(str(path))
    result, _ = run(path)
    assert result.returncode == 2
    assert "no top cell" in result.stderr


def test_two_top_cells_need_a_name():
    path = case("two_tops", base(), extra_top="stray")
    result, _ = run(path)
    assert result.returncode == 2
    assert "--top" in result.stderr

    result, figures = run(path, "--top", "rules_case")
    assert_only(result, figures, {})


@pytest.mark.parametrize("layer", ["Activ", "pSD", "NWell", "Metal1"])
def test_missing_required_layer_fails(layer):
    shapes = [(name, box) for name, box in base() if name != layer]
    result, figures = run(case(f"without_{layer}", shapes))
    assert result.returncode == 2
    assert figures[layer].startswith("missing")
    assert "required layers missing" in result.stderr
    assert "LU.b" not in figures


def test_limit_off_the_database_grid_fails():
    """Half of the 0.39 um width of Metal2 is no whole step of a 10 nm grid."""
    shapes = base() + [("Metal2", (0.0, 50.0, 1.0, 55.0))]
    result, figures = run(case("coarse_grid", shapes, dbu=0.01))
    assert result.returncode == 2
    assert "not a whole number of database units" in result.stderr
    assert figures["verdict"] == "NOT RUN"
