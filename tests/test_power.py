# ==============================================================================
# test_power.py          deck assembly and figures of the power bench
# ==============================================================================

import pytest

from sarmeas import power


def test_total_adds_every_consumer():
    figures = {"analog_uw": 2.5, "reference_uw": 0.75, "logic_uw": 4.0}
    assert power.total(figures) == pytest.approx(7.25)


def test_check_log_reads_figures():
    text = "analog_uw            =  2.500000e+00\nreference_uw = 7.5e-01\n"
    assert power.check_log(text, ["analog_uw", "reference_uw"]) == {"analog_uw": 2.5, "reference_uw": 0.75}


def test_check_log_fails_on_missing_figure():
    with pytest.raises(power.RunError):
        power.check_log("analog_uw = 2.5\n", ["analog_uw", "reference_uw"])


def test_check_log_fails_on_aborted_run():
    text = "analog_uw = 2.5\nreference_uw = 0.7\nError: Timestep too small\nsimulation(s) aborted\n"
    with pytest.raises(power.RunError):
        power.check_log(text, ["analog_uw", "reference_uw"])


def test_check_log_fails_on_unloaded_controller():
    text = ("Instance: a.xadc.xctrl.acontroller   Message: d_cosim failed to load simulation binary x.so.\n"
            "analog_uw = 0.65\nreference_uw = 1e-06\n")
    with pytest.raises(power.RunError):
        power.check_log(text, ["analog_uw", "reference_uw"])


def test_check_log_fails_on_failed_measure():
    text = ".meas tran second_valid_s when v(valid_level)=0.5 rise=2 td=1.155e-06 failed!\nanalog_uw = 0.65\n"
    with pytest.raises(power.RunError):
        power.check_log(text, ["second_valid_s", "analog_uw"])


def test_check_log_fails_on_garbled_figure():
    with pytest.raises(power.RunError):
        power.check_log("analog_uw = garbled\nreference_uw = 0.7\n", ["analog_uw", "reference_uw"])


def test_inline_reads_includes_and_root(tmp_path, monkeypatch):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "part.sp").write_text("rpart a b 1k\nxlib a b $ROOT/lib.so\n")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "x.model").write_text('.model m d_cosim (simulation="$ROOT/build/x.so")\n')
    (tmp_path / "top.sp").write_text("title\n.include sub/part.sp\n.include $KITDIR/models.lib\n"
                                      '.include "$ROOT/build/x.model"\n.end\n')
    monkeypatch.setenv("KITDIR", "/kit")
    text = power.inline(tmp_path / "top.sp", root=tmp_path)
    assert "rpart a b 1k" in text
    assert f"{tmp_path}/lib.so" in text
    assert ".include /kit/models.lib" in text
    assert f'simulation="{tmp_path}/build/x.so"' in text
    assert ".end" not in text.split("\n")


def test_inline_drops_listed_files_only(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "block.sp").write_text(".subckt block a b\nrblock a b 1k\n.ends block\n")
    (tmp_path / "sub" / "other.sp").write_text("rother a b 2k\n")
    (tmp_path / "top.sp").write_text("title\n.include sub/block.sp\n.include sub/other.sp\n.end\n")
    text = power.inline(tmp_path / "top.sp", root=tmp_path, drop=[tmp_path / "sub" / "block.sp"])
    assert "rblock" not in text and "block.sp" not in text
    assert "rother a b 2k" in text
    whole = power.inline(tmp_path / "top.sp", root=tmp_path)
    assert "rblock a b 1k" in whole


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert power.main() == 1
