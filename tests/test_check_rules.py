# ==============================================================================
# test_check_rules.py    LU.b and wide-metal spacing on small GDS cases
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.draw import base, facing, tie, write

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
CASES = ROOT / "tests" / "cases"

METAL_RULES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
LOWER_METALS = [("Metal2", "M2"), ("Metal3", "M3"), ("Metal4", "M4"), ("Metal5", "M5")]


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


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------

def every_layer_at_limit():
    """Each wide rule drawn at its exact limit, on every layer it covers."""
    shapes = base()
    shapes += facing("Metal1", 0.305, 0.22, 5.0, y=40.0)
    shapes += facing("Metal1", 10.005, 0.60, 10.005, x=20.0, y=40.0)
    for column, (layer, _) in enumerate(LOWER_METALS):
        y = 60.0 + 20.0 * column
        shapes += facing(layer, 0.395, 0.24, 5.0, y=y)
        shapes += facing(layer, 10.005, 0.60, 10.005, x=20.0, y=y)
    shapes += facing("TopMetal2", 5.005, 5.0, 50.005, neighbour_width=2.0, x=60.0, y=40.0)
    return shapes


def test_clean_layout_passes():
    result, figures = run(case("clean", every_layer_at_limit()))
    assert_only(result, figures, {})
    layers = {"Activ": "1/0", "pSD": "14/0", "NWell": "31/0", "Metal1": "8/0", "Metal2": "10/0",
              "Metal3": "30/0", "Metal4": "50/0", "Metal5": "67/0", "TopMetal2": "134/0"}
    for layer, number in layers.items():
        assert figures[layer].endswith(f"polygons on {number}")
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
    assert result.returncode == 1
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
# Metal1
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, geometry, failing", [
    ("m1e_space",            dict(width=0.305, gap=0.215, run=5.0),                   1),
    ("m1e_space_at_limit",   dict(width=0.305, gap=0.22, run=5.0),                    0),
    ("m1e_width_at_limit",   dict(width=0.30, gap=0.18, run=5.0),                     0),
    ("m1e_run_at_limit",     dict(width=0.305, gap=0.18, run=1.0, wide_length=5.0),   0),
    ("m1e_run_past_limit",   dict(width=0.305, gap=0.18, run=1.005, wide_length=5.0), 1),
])
def test_metal1_wide_spacing(name, geometry, failing):
    result, figures = run(case(name, base() + facing("Metal1", **geometry)))
    assert_only(result, figures, {"M1.e": 1} if failing else {})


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


def test_metal1_very_wide_line():
    shapes = base() + facing("Metal1", 10.005, 0.595, 10.005)
    result, figures = run(case("m1f_space", shapes))
    assert_only(result, figures, {"M1.f": 1})


# ------------------------------------------------------------------------------
# Metal2 to Metal5
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, prefix", LOWER_METALS)
@pytest.mark.parametrize("label, geometry, failing", [
    ("e_space",          dict(width=0.395, gap=0.235, run=5.0),                     ".e"),
    ("e_space_at_limit", dict(width=0.395, gap=0.24, run=5.0),                      None),
    ("e_width_at_limit", dict(width=0.39, gap=0.21, run=5.0),                       None),
    ("e_run_at_limit",   dict(width=0.395, gap=0.21, run=1.0, wide_length=5.0),     None),
    ("f_space",          dict(width=10.005, gap=0.595, run=10.005),                 ".f"),
    ("f_space_at_limit", dict(width=10.005, gap=0.60, run=10.005),                  None),
    ("f_width_at_limit", dict(width=10.0, gap=0.595, run=10.005),                   None),
    ("f_run_at_limit",   dict(width=10.005, gap=0.595, run=10.0, wide_length=20.0), None),
])
def test_lower_metal_wide_spacing(layer, prefix, label, geometry, failing):
    result, figures = run(case(f"{prefix.lower()}{label}", base() + facing(layer, **geometry)))
    assert_only(result, figures, {prefix + failing: 1} if failing else {})


# ------------------------------------------------------------------------------
# TopMetal2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, geometry, failing", [
    ("tm2_space",          dict(width=5.005, gap=4.995, run=50.005),                   1),
    ("tm2_space_at_limit", dict(width=5.005, gap=5.0, run=50.005),                     0),
    ("tm2_width_at_limit", dict(width=5.0, gap=4.995, run=50.005),                     0),
    ("tm2_run_at_limit",   dict(width=5.005, gap=4.995, run=50.0, wide_length=60.0),   0),
])
def test_topmetal2_wide_spacing(name, geometry, failing):
    result, figures = run(case(name, base() + facing("TopMetal2", neighbour_width=2.0, **geometry)))
    assert_only(result, figures, {"TM2.bR": 1} if failing else {})


def test_topmetal2_inductor_is_not_a_wide_line():
    shapes = base() + facing("TopMetal2", 5.005, 4.995, 50.005, neighbour_width=2.0)
    shapes.append(("IND", (-1.0, 45.0, 6.0, 105.0)))
    result, figures = run(case("tm2_inductor", shapes))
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
