# ==============================================================================
# test_model.py          model runner, tone and ramp figures
# ==============================================================================

import math
from statistics import NormalDist

import numpy as np
import pytest

from sarmeas import model
from sarmeas.model_check import code_error

PERIOD = 384.6e-9  # clock of model_tb
LSB = 1 / 512
KT = 1.380649e-23 * (27 + 273.15)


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


# ------------------------------------------------------------------------------
# Known answers of the model's equations
# ------------------------------------------------------------------------------

def plates(ctop_p, ctop_n, **changes):
    """Ideal parameters with each array scaled to its own top-plate capacitance."""
    params = model.ideal_params()
    for bit in range(model.BITS):
        params[f"cp{bit}"] = ctop_p * 2 ** bit / model.CODES
        params[f"cn{bit}"] = ctop_n * 2 ** bit / model.CODES
    return params | {"ctop_p": ctop_p, "ctop_n": ctop_n} | changes


def search(levels):
    """Code of the trial-and-revert search when decision k sees levels[k] volts."""
    code = 0
    for level, bit in zip(levels, range(model.BITS - 1, -1, -1)):
        trial = code + 2 ** bit
        if level / LSB > trial - 512:
            code = trial
    return code


def leaking(current, ctop_p=1e-12, ctop_n=4e-12, shape=(1.0, 1.0, 1.0)):
    """Plates of unequal capacitance, so one current moves their difference."""
    return plates(ctop_p, ctop_n, leak_low_v=0.05, leak_low_a=shape[0] * current,
                  leak_mid_v=0.5, leak_mid_a=shape[1] * current,
                  leak_high_v=0.95, leak_high_a=shape[2] * current)


# The first comparison comes half a period after sampling ends, when the
# difference has drifted by I * t * (1 / C_top,p - 1 / C_top,n). The MSB is
# kept when the input and the drift add up to more than zero, so inputs of 0.9
# and 1.1 times minus the drift fall on either side.
@pytest.mark.parametrize("current, shape", [(50e-9, (1.0, 1.0, 1.0)),
                                            (-50e-9, (1.0, 1.0, 1.0)),
                                            (50e-9, (0.2, 1.0, 3.0))])
def test_leakage_moves_the_held_plates(vvp, tmp_path, current, shape):
    model.write_params(tmp_path / "p.txt", leaking(current, shape=shape))
    drift = current * PERIOD / 2 * (1 / 1e-12 - 1 / 4e-12)
    inputs = [-0.9 * drift, -1.1 * drift]
    codes, _ = model.convert(vvp, tmp_path / "p.txt", inputs, 1, tmp_path)
    msb = [code >= 512 for code in codes]
    assert msb == ([True, False] if current > 0 else [False, True])


# Decision k sees the drift of (k + 1/2) periods of a constant current.
def test_leakage_integrates_over_the_conversion(vvp, tmp_path):
    current = 50e-9
    model.write_params(tmp_path / "p.txt", leaking(current))
    rate = current * (1 / 1e-12 - 1 / 4e-12)
    inputs = [-0.6, -0.2, -0.01, 0.013, 0.3, 0.77]
    codes, _ = model.convert(vvp, tmp_path / "p.txt", inputs, 1, tmp_path)
    expected = [search([vin + rate * PERIOD * (step + 0.5) for step in range(model.BITS)])
                for vin in inputs]
    assert codes == expected
    assert expected == [255, 447, 511, 559, 703, 959]


# kT/C of both plates at the end of sampling, sqrt(2 kT / C) in the
# difference, 3 and 6 LSB here, with the quantisation noise added.
@pytest.mark.parametrize("sigma_lsb", [3.0, 6.0])
def test_sampled_noise_is_kt_over_c(vvp, tmp_path, sigma_lsb):
    capacitance = 2 * KT / (sigma_lsb * LSB) ** 2
    model.write_params(tmp_path / "p.txt", plates(capacitance, capacitance, thermal_noise=1.0))
    codes, _ = model.convert(vvp, tmp_path / "p.txt", [0.3] * 2000, 1, tmp_path)
    expected = math.sqrt(sigma_lsb ** 2 + 1 / 12)
    assert np.std(codes) == pytest.approx(expected, rel=0.05)
    assert np.mean(codes) == pytest.approx(512 * 1.3 - 0.5, abs=0.5)


# With 1 nF plates the kT/C noise is under 3 uV. At one noise sigma above
# the MSB threshold the comparator keeps the MSB in 84.1 % of conversions,
# at one sigma below in 15.9 %.
def test_comparator_noise_sets_the_wrong_decisions(vvp, tmp_path):
    noise = 2e-3
    model.write_params(tmp_path / "p.txt",
                       plates(1e-9, 1e-9, thermal_noise=1.0, noise_v=noise))
    count = 1000
    inputs = [noise] * count + [-noise] * count
    codes, _ = model.convert(vvp, tmp_path / "p.txt", inputs, 1, tmp_path)
    kept = np.asarray(codes) >= 512
    above = NormalDist().cdf(1.0)
    assert kept[:count].mean() == pytest.approx(above, abs=0.04)
    assert kept[count:].mean() == pytest.approx(1 - above, abs=0.04)
