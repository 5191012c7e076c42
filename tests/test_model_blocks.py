# ==============================================================================
# test_model_blocks.py   parameters of the model's block runs
# ==============================================================================

from pathlib import Path

import pytest

from sarmeas import model_blocks
from sarmeas.model_blocks import (BlockError, attenuation, figures_of, mid_leakage, parameters, plate_leakage,
                                  top_capacitance)

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 2.16775e-15


def logs():
    """The four runs' figures, read from the stored logs."""
    caps = figures_of((CASES / "model_caps.log").read_text(), model_blocks.RUNS[0][2])
    step = figures_of((CASES / "model_dac_step.log").read_text(), model_blocks.RUNS[1][2])
    trip = figures_of((CASES / "model_trip.log").read_text(), model_blocks.RUNS[2][2])
    noise = figures_of((CASES / "comparator_noise.log").read_text(), model_blocks.RUNS[3][2])
    return caps, step, trip, noise


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def test_top_capacitance_from_step():
    assert top_capacitance(1.1e-12, 1.0, 0.5) == pytest.approx(2.2e-12)
    assert top_capacitance(1.1e-12, -1.0, -0.5) == pytest.approx(2.2e-12)


def test_top_capacitance_refuses_a_step_against_the_swing():
    with pytest.raises(BlockError):
        top_capacitance(1.1e-12, 1.0, -0.5)
    with pytest.raises(BlockError):
        top_capacitance(1.1e-12, 1.0, 0.0)


def test_attenuation_counts_the_dummy_as_a_mean_unit():
    groups = [2 ** bit * UNIT for bit in range(9, -1, -1)]
    assert attenuation(groups, 1024 * UNIT) == pytest.approx(1.0)
    assert attenuation(groups, 1.02 * 1024 * UNIT) == pytest.approx(1 / 1.02)


def test_plate_leakage_puts_the_higher_plate_first():
    step = {"plate_p_v": 0.05, "leak_p_a": -2e-12, "plate_n_v": 0.95, "leak_n_a": -3.7e-10}
    assert plate_leakage(step) == (0.95, -3.7e-10, 0.05, -2e-12)
    swapped = {"plate_p_v": 0.95, "leak_p_a": -3.7e-10, "plate_n_v": 0.05, "leak_n_a": -2e-12}
    assert plate_leakage(swapped) == (0.95, -3.7e-10, 0.05, -2e-12)


def test_plate_leakage_refuses_plates_near_each_other():
    with pytest.raises(BlockError):
        plate_leakage({"plate_p_v": 0.45, "leak_p_a": 0.0, "plate_n_v": 0.55, "leak_n_a": 0.0})


def test_mid_leakage_is_the_mean_of_both_plates():
    step = {"plate_mid_p_v": 0.49, "plate_mid_n_v": 0.51, "leak_mid_p_a": -1e-11, "leak_mid_n_a": -3e-11}
    assert mid_leakage(step, 0.05, 0.95) == (pytest.approx(0.5), pytest.approx(-2e-11))


def test_mid_leakage_refuses_plates_near_an_end():
    step = {"plate_mid_p_v": 0.85, "plate_mid_n_v": 0.9, "leak_mid_p_a": 0.0, "leak_mid_n_a": 0.0}
    with pytest.raises(BlockError):
        mid_leakage(step, 0.05, 0.95)


def test_parameters_from_stored_logs():
    params = parameters(*logs())
    assert set(params) == set(model_blocks.PARAMETERS)
    assert params["cp9"] == pytest.approx(512 * UNIT, rel=1e-3)
    assert params["cn0"] == pytest.approx(UNIT, rel=1e-2)
    assert params["ctop_p"] == pytest.approx(params["cp9"] * 0.99999959518 / 0.49003815833)
    assert params["ctop_n"] == pytest.approx(params["cn9"] * 1.000000411 / 0.4902155949)
    assert params["leak_high_v"] == pytest.approx(0.9380053)
    assert params["leak_high_a"] == pytest.approx(-3.714424169e-10)
    assert params["leak_low_v"] == pytest.approx(0.04756768)
    assert params["leak_mid_v"] == pytest.approx((0.5330993 + 0.4522709) / 2)
    assert params["leak_mid_a"] == pytest.approx((-2.348638015e-11 - 1.193439309e-11) / 2)
    assert params["trip_0"] > params["trip_32"] > params["trip_63"]
    assert params["noise_v"] == pytest.approx(0.13339e-3)
    assert params["tint_s"] == pytest.approx(2.1675e-9)


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

def test_missing_figure_raises():
    text = (CASES / "model_caps.log").read_text().replace("cn3 = ", "cn3 ")
    with pytest.raises(BlockError):
        figures_of(text, model_blocks.RUNS[0][2])


def test_garbled_figure_raises():
    text = (CASES / "model_trip.log").read_text().replace("trip_63             =  -", "trip_63             =  ?")
    with pytest.raises(BlockError):
        figures_of(text, model_blocks.RUNS[2][2])


def test_error_line_raises():
    text = (CASES / "model_dac_step.log").read_text() + "Error: measure  plate_p_v  avg(TRIG) : bad syntax\n"
    with pytest.raises(BlockError):
        figures_of(text, model_blocks.RUNS[1][2])


def test_search_at_the_end_of_its_range_raises():
    caps, step, trip, noise = logs()
    with pytest.raises(BlockError):
        parameters(caps, step, trip | {"trip_0": 0.0595}, noise)


def test_wrong_trim_code_raises():
    caps, step, trip, noise = logs()
    with pytest.raises(BlockError):
        parameters(caps, step, trip | {"code_63": 31.0}, noise)


def test_doubled_step_raises():
    caps, step, trip, noise = logs()
    with pytest.raises(BlockError):
        parameters(caps, step | {"step_p_v": 2 * step["step_p_v"]}, trip, noise)


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_blocks.main() == 1
