# ==============================================================================
# test_model.py          model runner, tone and ramp figures
# ==============================================================================

import math

import numpy as np
import pytest

from sarmeas import model
from sarmeas.model_check import code_error


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_params_written_in_model_order(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, model.ideal_params())
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert names == model.PARAMETERS


def test_params_read_back(tmp_path):
    path = tmp_path / "params.txt"
    params = model.ideal_params(trip=0.0031, trim_step=0.00077)
    model.write_params(path, params)
    back = model.read_params(path)
    assert list(back) == model.PARAMETERS
    for name, value in params.items():
        assert back[name] == pytest.approx(value, rel=1e-9)


def test_garbled_or_reordered_params_fail(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, model.ideal_params())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:] + lines[:1]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)
    path.write_text("vref one volt\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_missing_or_unknown_parameter_fails(tmp_path):
    params = model.ideal_params()
    del params["ctop_n"]
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "p.txt", params)
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "p.txt", model.ideal_params() | {"gain": 1.0})
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "p.txt", model.ideal_params() | {"noise_v": math.nan})


def test_full_scale_shrinks_with_the_parasitic():
    ideal = model.full_scale(model.ideal_params())
    loaded = model.full_scale(model.ideal_params(parasitic=0.02 * 1024 * 2.2e-15))
    assert ideal == pytest.approx(1.0)
    assert loaded == pytest.approx(1 / 1.02)


# ------------------------------------------------------------------------------
# Tone and ramp
# ------------------------------------------------------------------------------

def test_ideal_quantised_tone_gives_ten_bits():
    inputs = model.tone_inputs(1.0 * 10 ** (-1 / 20), 4096, 2039)
    codes = np.clip(np.floor(512 * (1 + inputs)), 0, 1023)
    figures = model.spectrum_figures(codes, 2039)
    assert figures["sndr_db"] == pytest.approx(61.0, abs=0.5)
    assert figures["enob"] == pytest.approx(9.84, abs=0.1)


def test_known_noise_sets_the_sndr():
    rng = np.random.default_rng(3)
    tone = model.tone_inputs(100.0, 4096, 1021)
    noise = rng.normal(0, 100.0 / math.sqrt(2) / 100, 4096)  # 40 dB below the tone
    figures = model.spectrum_figures(tone + noise, 1021)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.3)


def test_harmonic_sets_the_sfdr():
    tone = model.tone_inputs(1.0, 4096, 101)
    third = 0.01 * np.sin(2 * np.pi * 303 * np.arange(4096) / 4096)
    figures = model.spectrum_figures(tone + third, 101)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.1)


def test_incoherent_tone_fails():
    with pytest.raises(ValueError):
        model.spectrum_figures(np.zeros(4096), 2048)
    with pytest.raises(ValueError):
        model.spectrum_figures(np.zeros(32), 7)


def test_wide_code_shows_in_dnl():
    codes = np.repeat(np.arange(1024), 20)
    codes = np.concatenate([codes, np.full(20, 300)])
    dnl, inl = model.linearity(codes)
    assert np.argmax(dnl) == 299  # code 300, end code 0 left out
    assert dnl.max() == pytest.approx(1.0, abs=0.01)
    assert abs(inl).max() < 1.0


def test_short_ramp_fails():
    with pytest.raises(ValueError):
        model.linearity(np.arange(1024))


def test_code_error_takes_the_largest_either_way():
    assert code_error([10, 20, 30], [11, 18, 30]) == 2
    assert code_error([11, 18, 30], [10, 20, 30]) == 2
    with pytest.raises(ValueError):
        code_error([1, 2], [1])


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_ideal_model_gives_ideal_codes(vvp, tmp_path):
    model.write_params(tmp_path / "p.txt", model.ideal_params(trim_step=0.001))
    inputs = [-1.5, -0.999, -0.5 + 1e-4, -0.5 - 1e-4, 0.0001, 0.7, 0.9981, 1.5]
    codes, trim = model.convert(vvp, tmp_path / "p.txt", inputs, 1, tmp_path)
    assert codes == [0, 0, 256, 255, 512, 870, 1023, 1023]
    assert trim in (31, 32)


def test_parasitic_scales_the_dac_and_not_the_input(vvp, tmp_path):
    model.write_params(tmp_path / "p.txt", model.ideal_params(parasitic=0.02 * 1024 * 2.2e-15))
    codes, _ = model.convert(vvp, tmp_path / "p.txt", [0.5], 1, tmp_path)
    assert codes == [math.floor(512 * (1 + 0.5 * 1.02))]


def test_planted_offset_is_trimmed(vvp, tmp_path):
    params = model.ideal_params(trip=0.010, trim_step=0.001)
    model.write_params(tmp_path / "p.txt", params)
    _, trim = model.convert(vvp, tmp_path / "p.txt", [0.0], 1, tmp_path)
    assert trim in (41, 42)


def test_garbled_parameter_file_stops_the_model(vvp, tmp_path):
    path = tmp_path / "p.txt"
    model.write_params(path, model.ideal_params())
    path.write_text(path.read_text().replace("ctop_p", "ctop_x"))
    with pytest.raises(model.ModelError):
        model.convert(vvp, path, [0.0], 1, tmp_path)
