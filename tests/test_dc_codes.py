# ==============================================================================
# test_dc_codes.py       line fit and conversion checks of dc_codes
# ==============================================================================

import math

import pytest

from sarmeas import dc_codes

INPUTS = [-0.9, -0.642857, -0.385714, -0.128571, 0.128571, 0.385714, 0.642857, 0.9]


def ideal_codes(offset=0.0, gain=1.0):
    return [round(512 * gain * vin + 511 + offset) for vin in INPUTS]


def write_log(folder, lines):
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def log_lines(codes, inputs=INPUTS, cal_done=True):
    lines = ["cal_done_s = 8.1e-06" if cal_done else ".meas tran cal_done_s when v(done_level)=0.5 rise=1 failed!"]
    lines += [f"code{index} = {code}" for index, code in enumerate(codes, 1)]
    lines += [f"vin{index} = {vin}" for index, vin in enumerate(inputs, 1)]
    return lines


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_line_has_no_error():
    codes = [512 * vin + 511 for vin in INPUTS]
    result = dc_codes.figures(INPUTS, codes)
    assert result["fit_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["offset_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_offset_and_gain_keep_their_sign():
    codes = [512 * 1.02 * vin + 511 - 4 for vin in INPUTS]
    result = dc_codes.figures(INPUTS, codes)
    assert result["offset_error_lsb"] == pytest.approx(-4, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_one_bent_code_gives_its_distance():
    codes = [512 * vin + 511 for vin in INPUTS]
    codes[3] += 4
    residual = dc_codes.figures(INPUTS, codes)["fit_error_lsb"]
    # The fit moves towards the bent point by 1/8 of the step, plus its lever.
    assert 3.0 < residual < 3.6


def test_input_order_does_not_matter():
    codes = ideal_codes(offset=2)
    forward = dc_codes.figures(INPUTS, codes)
    backward = dc_codes.figures(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)
    assert dc_codes.why_not_converting(True, INPUTS[::-1], codes[::-1]) == ""


# ------------------------------------------------------------------------------
# Converters that do not convert
# ------------------------------------------------------------------------------

def test_flat_codes_are_no_conversion():
    assert "strictly increase" in dc_codes.why_not_converting(True, INPUTS, [0] * 8)


def test_seven_codes_are_no_conversion():
    codes = ideal_codes()[:7] + [math.nan]
    assert "7 of 8" in dc_codes.why_not_converting(True, INPUTS, codes)


def test_falling_codes_are_no_conversion():
    assert dc_codes.why_not_converting(True, INPUTS, ideal_codes()[::-1])


def test_half_slope_is_no_conversion():
    assert "slope" in dc_codes.why_not_converting(True, INPUTS, ideal_codes(gain=0.5))
    assert "slope" in dc_codes.why_not_converting(True, INPUTS, ideal_codes(gain=1.15))
    assert dc_codes.why_not_converting(True, INPUTS, ideal_codes(gain=1.05)) == ""


def test_no_calibration_is_no_conversion():
    assert "cal_done" in dc_codes.why_not_converting(False, INPUTS, ideal_codes())


# ------------------------------------------------------------------------------
# Command on a run folder
# ------------------------------------------------------------------------------

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, log_lines(ideal_codes(offset=1)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes.main() == 0
    printed = capsys.readouterr().out
    assert "fit_error_lsb = " in printed
    assert "offset_error_lsb = 1.0" in printed


def test_main_prints_no_figure_for_flat_codes(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, log_lines([511] * 8))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes.main() == 0
    assert "fit_error_lsb" not in capsys.readouterr().out


def test_main_prints_no_figure_without_calibration(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, log_lines(ideal_codes(), cal_done=False))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes.main() == 0
    assert "fit_error_lsb" not in capsys.readouterr().out


def test_main_fails_without_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes.main() == 1


def test_main_fails_on_garbled_input(tmp_path, monkeypatch):
    lines = [line for line in log_lines(ideal_codes()) if not line.startswith("vin5")]
    lines.append("vin5 = garbled")
    write_log(tmp_path, lines)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes.main() == 1
