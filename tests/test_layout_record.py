# ==============================================================================
# test_layout_record.py  centroids and net capacitances on small cases
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_record.py"

spec = importlib.util.spec_from_file_location("layout_record", SCRIPT)
layout_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_record)

INPUT_PAIR = [
    ("input pair", "common", ("M1", "nmos", "inp", {"n1", "tail"}), ("M2", "nmos", "inn", {"p1", "tail"})),
]
MIRRORED_PAIR = [
    ("input pair", "mirror", ("M1", "nmos", "inp", {"n1", "tail"}), ("M2", "nmos", "inn", {"p1", "tail"})),
]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=120)


# ------------------------------------------------------------------------------
# Small drawings
# ------------------------------------------------------------------------------
# Two NMOS fingers of 1 um by 0.13 um in one active, n1 | M1 | tail | M2 | p1,
# the gates centred 0.51 um apart about x = shift.

def draw_pair(path, shift=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comparator")

    def put(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1 + shift, y1, x2 + shift, y2))

    def text(name, x, y):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, x + shift, y))

    put((1, 0), -0.66, 0.0, 0.66, 1.0)
    for stripe, net in zip((-0.51, 0.0, 0.51), ("n1", "tail", "p1")):
        put((6, 0), stripe - 0.08, 0.42, stripe + 0.08, 0.58)
        put((8, 0), stripe - 0.08, 0.0, stripe + 0.08, 1.0)
        text(net, stripe, 0.5)
    for gate, net in zip((-0.255, 0.255), ("inp", "inn")):
        put((5, 0), gate - 0.065, -0.18, gate + 0.065, 1.35)
        put((5, 0), gate - 0.15, 1.35, gate + 0.15, 1.65)
        put((6, 0), gate - 0.08, 1.42, gate + 0.08, 1.58)
        put((8, 0), gate - 0.15, 1.35, gate + 0.15, 1.65)
        text(net, gate, 1.5)
    layout.write(str(path))
    return path


NETLIST = """* small extracted netlist
.subckt comparator inp inn n1 p1 tail vss
X0 n1 inp tail vss sg13_lv_nmos ad=0.15p pd=1.3u as=0.15p ps=1.3u w=1u l=0.13u
X1 p1 inn tail vss sg13_lv_nmos ad=0.15p pd=1.3u as=0.15p ps=1.3u w=1u l=0.13u
{capacitors}
.ends comparator
"""


def write_netlist(path, capacitors):
    path.write_text(NETLIST.format(capacitors="\n".join(capacitors)))
    return path


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

def test_centroids_of_a_drawn_pair(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds", shift=2.0)
    spice = write_netlist(tmp_path / "pair.spice", ["Cw0 inp vss 1f", "Cw1 inn vss 1f"])
    (row,), _ = layout_record.record(gds, spice, INPUT_PAIR, [("inp", "inn")])
    _, _, first, count1, x1, y1, second, count2, x2, y2, offset = row
    assert (first, count1, second, count2) == ("M1", 1, "M2", 1)
    assert (x1, y1) == pytest.approx((1.745, 0.5), abs=1e-6)
    assert (x2, y2) == pytest.approx((2.255, 0.5), abs=1e-6)
    assert offset == pytest.approx(0.51, abs=1e-6)


def test_mirror_offset_is_zero_about_the_axis(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds")
    spice = write_netlist(tmp_path / "pair.spice", ["Cw0 inp vss 1f", "Cw1 inn vss 1f"])
    (row,), _ = layout_record.record(gds, spice, MIRRORED_PAIR, [("inp", "inn")])
    assert row[4] == pytest.approx(-0.255, abs=1e-6)
    assert row[8] == pytest.approx(0.255, abs=1e-6)
    assert row[10] == pytest.approx(0.0, abs=1e-6)


def test_a_group_without_devices_fails(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds")
    spice = write_netlist(tmp_path / "pair.spice", ["Cw0 inp vss 1f", "Cw1 inn vss 1f"])
    wrong = [("cross pair", "common", ("M21", "nmos", "intp", {"intn", "n1"}),
              ("M22", "nmos", "intn", {"intp", "p1"}))]
    with pytest.raises(layout_record.RecordError, match="no nmos with gate intp"):
        layout_record.record(gds, spice, wrong, [("inp", "inn")])


# ------------------------------------------------------------------------------
# Net capacitance
# ------------------------------------------------------------------------------
# inp carries 2 fF to vss and inn 3 fF, and the 1 fF between them counts on
# both, so the totals are 3 fF and 4 fF.

@pytest.mark.parametrize("order, expected", [
    (("inp", "inn"), (3.0, 4.0, -100 / 3.5)),
    (("inn", "inp"), (4.0, 3.0, 100 / 3.5)),
])
def test_capacitance_of_a_pair_in_both_orders(tmp_path, order, expected):
    spice = write_netlist(tmp_path / "caps.spice", ["Cw0 inp vss 2e-15", "Cw1 inn vss 3f", "Cw2 inp inn 1f"])
    _, capacitance = layout_record.extracted_netlist(spice)
    (row,) = layout_record.capacitance_rows(capacitance, [order])
    assert row[:2] == order
    assert row[2:] == pytest.approx(expected, abs=1e-9)


def test_command_line_needs_every_group(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds")
    spice = write_netlist(tmp_path / "pair.spice", ["Cw0 inp vss 1f"])
    result = run(gds, spice)
    assert result.returncode == 2
    assert "no nmos with gate intp" in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    spice = write_netlist(tmp_path / "pair.spice", ["Cw0 inp vss 1f"])
    result = run(tmp_path / "absent.gds", spice)
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    spice = write_netlist(tmp_path / "pair.spice", ["Cw0 inp vss 1f"])
    result = run(gds, spice)
    assert result.returncode == 2
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds")
    result = run(gds, tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("capacitor", ["Cw0 inp vss two", "Cw0 inp vss", "Cw0 inp vss 1x"])
def test_garbled_capacitor_fails(tmp_path, capacitor):
    spice = write_netlist(tmp_path / "bad.spice", [capacitor])
    with pytest.raises(layout_record.RecordError):
        layout_record.extracted_netlist(spice)


def test_drawing_unlike_the_netlist_fails(tmp_path):
    gds = draw_pair(tmp_path / "pair.gds")
    spice = write_netlist(tmp_path / "pair.spice", ["X2 p1 inp tail vss sg13_lv_nmos w=1u l=0.13u",
                                                    "Cw0 inp vss 1f", "Cw1 inn vss 1f"])
    with pytest.raises(layout_record.RecordError, match="do not match"):
        layout_record.record(gds, spice, INPUT_PAIR, [("inp", "inn")])


def test_netlist_without_the_cell_fails(tmp_path):
    spice = tmp_path / "other.spice"
    spice.write_text("* other\n.subckt other a b\nX0 a b a b sg13_lv_nmos w=1u l=0.13u\n.ends other\n")
    with pytest.raises(layout_record.RecordError, match="expected .subckt comparator"):
        layout_record.extracted_netlist(spice)


def test_net_without_capacitance_fails(tmp_path):
    spice = write_netlist(tmp_path / "caps.spice", ["Cw0 inp vss 1f"])
    _, capacitance = layout_record.extracted_netlist(spice)
    with pytest.raises(layout_record.RecordError, match="net inn carries no extracted capacitance"):
        layout_record.capacitance_rows(capacitance, [("inp", "inn")])
