# ==============================================================================
# test_dc_codes.py       line fit and conversion checks of dc_codes
# ==============================================================================

import math

import pytest

from sarmeas import dc_codes

INPUTS = [-0.9, -0.642857, -0.385714, -0.128571, 0.128571, 0.385714, 0.642857, 0.9]

# Code 512 begins at 0 V, so the line through the step centres passes 511.5 there.
STEP_CENTRE = 511.5


def quantise(vin, offset=0.0, gain=1.0):
    """Trial-and-revert search of the controller on a perfect front end.

    offset in LSB moves every threshold down by that much.
    """
    code = 0
    for bit in range(9, -1, -1):
        trial = code + 2 ** bit

        # N array at the trial code, P array at its complement
        difference = 512 * gain * vin + offset - (trial - 512)
        if difference > 0:
            code = trial
    return code


def ideal_codes(offset=0.0, gain=1.0):
    return [quantise(vin, offset, gain) for vin in INPUTS]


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

def test_quantiser_steps_at_zero():
    assert quantise(-1e-9) == 511
    assert quantise(1e-9) == 512
    assert quantise(-1.5) == 0
    assert quantise(1.5) == 1023


def test_ideal_staircase_has_no_offset():
    result = dc_codes.figures(INPUTS, ideal_codes())
    assert result["offset_error_lsb"] == pytest.approx(0, abs=0.05)
    assert result["gain_error_pct"] == pytest.approx(0, abs=0.05)
    assert result["fit_error_lsb"] < 0.5


@pytest.mark.parametrize("offset", [1.0, -1.0])
def test_thresholds_moved_one_lsb_read_one_lsb(offset):
    result = dc_codes.figures(INPUTS, ideal_codes(offset=offset))
    assert result["offset_error_lsb"] == pytest.approx(offset, abs=0.05)


def test_reference_is_the_staircase_of_the_controller():
    levels = [step / 4096 for step in range(-4915, 4916)]
    assert [dc_codes.ideal_code(vin) for vin in levels] == [quantise(vin) for vin in levels]


def test_ideal_line_has_no_error():
    codes = [512 * vin + STEP_CENTRE for vin in INPUTS]
    result = dc_codes.figures(INPUTS, codes)
    assert result["fit_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["offset_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset, gain", [(-4, 1.02), (4, 0.98)])
def test_offset_and_gain_keep_their_sign(offset, gain):
    line = dc_codes.figures(INPUTS, [512 * gain * vin + STEP_CENTRE + offset for vin in INPUTS])
    assert line["offset_error_lsb"] == pytest.approx(offset, abs=1e-6)
    assert line["gain_error_pct"] == pytest.approx(100 * (gain - 1), abs=1e-6)

    staircase = dc_codes.figures(INPUTS, ideal_codes(offset, gain))
    assert staircase["offset_error_lsb"] == pytest.approx(offset, abs=0.05)
    assert staircase["gain_error_pct"] == pytest.approx(100 * (gain - 1), abs=0.1)


def test_one_bent_code_gives_its_distance():
    codes = [512 * vin + STEP_CENTRE for vin in INPUTS]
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
