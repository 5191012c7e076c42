# ==============================================================================
# test_datasheet.py      figures that the datasheet picks from a run
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet.py"
SPEC = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def entries(*pairs):
    return [{"where": where, "value": value} for where, value in pairs]


def test_lone_max_takes_the_largest_either_way():
    row = {"max": 2.5}
    assert datasheet.worst_entry(row, entries(("tt", "0.4"), ("ff_hot", "1.2")))["where"] == "ff_hot"
    assert datasheet.worst_entry(row, entries(("ff_hot", "1.2"), ("tt", "0.4")))["where"] == "ff_hot"


def test_lone_min_takes_the_smallest_either_way():
    row = {"min": 56}
    assert datasheet.worst_entry(row, entries(("tt", "60.5"), ("ff_hot", "59.2")))["where"] == "ff_hot"
    assert datasheet.worst_entry(row, entries(("ff_hot", "59.2"), ("tt", "60.5")))["where"] == "ff_hot"


def test_two_sided_row_takes_the_farthest_from_its_middle():
    row = {"min": -2, "max": 2}
    assert datasheet.worst_entry(row, entries(("a", "0.1"), ("b", "-1.5")))["where"] == "b"
    assert datasheet.worst_entry(row, entries(("b", "-1.5"), ("a", "0.1")))["where"] == "b"


def test_reported_row_takes_the_largest_magnitude():
    row = {}
    assert datasheet.worst_entry(row, entries(("a", "-3.1"), ("b", "2.0")))["where"] == "a"


def test_row_without_figure_gives_none():
    assert datasheet.worst_entry({"max": 1}, entries(("tt", ""), ("ss_cold", "nan"))) is None


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(tmp_path)


def test_saturation_input_follows_the_gain_error():
    rows = datasheet.input_range_rows({"gain_error": entries(("tt", "2.0"), ("ss_cold", "1.0"))})
    assert rows[0][0] == "tt"
    assert rows[0][2] == "+-0.9804 V"
    assert rows[1][2] == "+-0.9901 V"


def test_stretch_status_judges_its_own_bound():
    assert datasheet.stretch_status({"min": 59}, 59.15) == "met"
    assert datasheet.stretch_status({"max": 250}, 260.0) == "missed"
    assert datasheet.stretch_status({}, 3.2) == "reported"
