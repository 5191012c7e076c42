# ==============================================================================
# test_logic_reset.py    summary parsing and runs of the reset test
# ==============================================================================

import pytest

from sarmeas import logic_reset

SUMMARY = "checks = 220\ncalibrations = 2\nconversions = 4\nunknown_outputs = {}\n"


def test_reads_the_counts():
    text = "unknown at 1497.5 ns: trim[3] data[0]\n" + SUMMARY.format(7)
    assert logic_reset.read_summary(text) == {"checks": 220, "calibrations": 2, "conversions": 4,
                                              "unknown_outputs": 7}


@pytest.mark.parametrize("count", ["x", "", "-1", "2.5", "3 of 46"])
def test_garbled_count_fails(count):
    with pytest.raises(logic_reset.ResetError, match="unknown_outputs"):
        logic_reset.read_summary(SUMMARY.format(count))


def test_missing_count_fails():
    text = SUMMARY.format(0).replace("unknown_outputs = 0\n", "")
    with pytest.raises(logic_reset.ResetError, match="unknown_outputs"):
        logic_reset.read_summary(text)


def test_repeated_count_fails():
    with pytest.raises(logic_reset.ResetError, match="2 times"):
        logic_reset.read_summary(SUMMARY.format(0) + "unknown_outputs = 0\n")


def test_short_run_fails():
    with pytest.raises(logic_reset.ResetError, match="conversions"):
        logic_reset.read_summary(SUMMARY.format(0).replace("conversions = 4", "conversions = 2"))


def test_no_checks_fails():
    with pytest.raises(logic_reset.ResetError, match="no outputs"):
        logic_reset.read_summary(SUMMARY.format(0).replace("checks = 220", "checks = 0"))


def test_models_lose_only_ifnone_paths():
    text = ("module sg13g2_dfrbpq_1 (Q, CLK, D);\nspecify\n"
            "\tif (B1 == 1'b0)\n\t\t(posedge A1 => (X : A1)) = (0.0,0.0);\n"
            "\tifnone \n\t\t(posedge A1 => (X : A1)) = (0.0,0.0);\nendspecify\nendmodule\n")
    models = logic_reset.functional_models(text)
    assert "ifnone" not in models
    assert "if (B1 == 1'b0)\n\t\t(posedge A1 => (X : A1)) = (0.0,0.0);" in models


def test_unknown_models_fail():
    with pytest.raises(logic_reset.ResetError):
        logic_reset.functional_models("module nokit_inv (Y, A);\nendmodule\n")


def test_controller_has_no_unknown_output(tmp_path):
    assert logic_reset.simulate(tmp_path, "rtl", [logic_reset.CONTROLLER])["unknown_outputs"] == 0


def test_trim_left_out_of_reset_is_caught(tmp_path):
    source = logic_reset.CONTROLLER.read_text()
    assert source.count("trim     <= MID_TRIM;") == 1
    planted = tmp_path / "sar_ctrl.sv"
    planted.write_text(source.replace("trim     <= MID_TRIM;", ""))
    assert logic_reset.simulate(tmp_path, "rtl", [planted])["unknown_outputs"] > 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "sar_ctrl.sv"
    broken.write_text("module sar_ctrl (input logic clk\nendmodule\n")
    with pytest.raises(logic_reset.ResetError, match="iverilog"):
        logic_reset.simulate(tmp_path, "rtl", [broken])


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_reset.main() == 1
