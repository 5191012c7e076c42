# ==============================================================================
# test_drift.py          tests of the cold-calibration, hot-measure run
# ==============================================================================

from pathlib import Path

import pytest

from sarmeas.drift import (DriftError, Sample, at_temperature, calibration, held_trip, hold_deck, main, seed_of,
                           summary)

ROOT = Path(__file__).resolve().parents[1]

RUN_DECK = """* run at tt, 1.2 V, -40 C, res typ, cap typ, hbt typ
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.option seed=7 reltol=1e-4 method=gear
.temp -40
.param vdd=1.2
.param vref=1.0
.include cells.spice
vclock clk 0 pulse(0 1.2 0 1n 1n 191n 385n)
.end
"""

CAL_LOG = """Circuit: * run at tt
  Measurements for Transient Analysis

cal_done_s         =   2.54123e-05
trim_code           =  2.900000e+01
untrimmed_v         =  -3.086636e-03 from=  1.232000e-05 to=  1.732502e-05
trimmed_v           =  -1.250000e-03 from=  4.581500e-05 to=  5.082000e-05
residual_offset_mv  =  1.25000e+00
"""

HOLD_LOG = """held_code           =  2.900000e+01
trip_v              =  3.482172e-03 from=  2.002000e-05 to=  2.502500e-05
trip_mv             =  3.48217e+00
"""


def sample(number, cold_mv, hot_mv):
    return Sample(number, seed=number, folder=Path("."), cold_code=30, cold_trip_mv=cold_mv, hot_trip_mv=hot_mv)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_calibration_reads_code_and_signed_trip_in_mv():
    code, trip_mv = calibration(CAL_LOG)
    assert code == 29
    assert trip_mv == pytest.approx(-1.25)


def test_held_trip_in_mv():
    assert held_trip(HOLD_LOG, 29) == pytest.approx(3.48217)


def test_held_trip_fails_on_another_code():
    with pytest.raises(DriftError, match="code"):
        held_trip(HOLD_LOG, 30)


@pytest.mark.parametrize("text", [
    "",
    CAL_LOG.replace("trimmed_v", "trimmed"),
    CAL_LOG + "doAnalyses: TRAN:  Timestep too small; trouble with node \"vdd\"\n",
    CAL_LOG.replace("trim_code           =  2.900000e+01", "trim_code           =  2.940000e+01"),
    CAL_LOG.replace("cal_done_s         =   2.54123e-05", ".meas tran cal_done_s when v(done)=0.5 failed!"),
    "trim_code = 2.9e+01 trimmed_v = \x00\x01",
    CAL_LOG + "d_cosim: failed to load sar_ctrl_cosim.so\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(DriftError):
        calibration(text)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_seed_is_read_once():
    assert seed_of(RUN_DECK) == 7
    with pytest.raises(DriftError):
        seed_of(RUN_DECK + ".option seed=8\n")
    with pytest.raises(DriftError):
        seed_of(RUN_DECK.replace(".option seed=7", ".option"))


def test_deck_moves_to_hot_and_keeps_the_rest():
    deck = at_temperature(RUN_DECK, 125, Path("/cold/cells.spice"))
    lines = deck.split("\n")
    assert lines[0] == "* run at tt, 1.2 V, 125 C, res typ, cap typ, hbt typ"
    assert ".temp 125" in lines and ".temp -40" not in deck
    assert '.include "/cold/cells.spice"' in lines
    assert ".option seed=7 reltol=1e-4 method=gear" in lines
    with pytest.raises(DriftError):
        at_temperature(RUN_DECK.replace(".temp -40\n", ""), 125, Path("/cold/cells.spice"))


def test_hold_deck_has_header_title_and_code():
    hold_text = (ROOT / "benches" / "trim_hold.sp").read_text()
    deck = hold_deck(RUN_DECK, hold_text, 45, 125, Path("/cold/cells.spice"))
    lines = deck.split("\n")
    assert lines[0] == hold_text.split("\n")[0]
    assert lines.index(".temp 125") < lines.index('.include "/cold/cells.spice"') < lines.index(".param hold_code=45")
    assert ".param hold_code=32" not in deck
    assert "vclock clk 0" not in deck
    with pytest.raises(DriftError):
        hold_deck(RUN_DECK, hold_text.replace(".param hold_code=32", ""), 45, 125, Path("/cold/cells.spice"))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_summary_known_answer():
    figures = summary([sample(1, -0.5, 1.15), sample(2, 0.2, 3.0)])
    assert figures["worst_hot_residual_mv"] == pytest.approx(3.0)
    assert figures["worst_hot_seed"] == 2
    assert figures["samples_over_limit"] == 1
    assert figures["worst_drift_uv_per_c"] == pytest.approx(2800 / 165)
    # Sample 1 drifts 10 uV/C from 0.5 mV, sample 2 about 17 uV/C from 0.2 mV.
    assert figures["allowed_change_c"] == pytest.approx(min(2000 / 10, 2300 / (2800 / 165)))


def test_summary_picks_worst_in_either_order():
    low, high = sample(1, 0.1, -0.8), sample(2, -0.1, -2.9)
    for order in ([low, high], [high, low]):
        figures = summary(order)
        assert figures["worst_hot_residual_mv"] == pytest.approx(2.9)
        assert figures["worst_hot_seed"] == 2
        assert figures["worst_drift_uv_per_c"] == pytest.approx(2800 / 165)


def test_summary_projects_the_spread():
    # Rates of +10, -10 and +30 uV/C over a span of 100 C: mean 10, sigma 20.
    samples = [Sample(number, seed=number, folder=Path("."), cold_trip_mv=cold, hot_trip_mv=cold + rate / 10,
                      span_c=100)
               for number, cold, rate in [(1, 0.4, 10), (2, -0.2, -10), (3, 0.1, 30)]]
    for order in (samples, samples[::-1]):
        figures = summary(order)
        assert figures["mean_drift_uv_per_c"] == pytest.approx(10)
        assert figures["sigma_drift_uv_per_c"] == pytest.approx(20)
        assert figures["worst_cal_residual_mv"] == pytest.approx(0.4)
        # (2.5 - 0.4) mV over 10 + 3 x 20 uV/C
        assert figures["allowed_change_projected_c"] == pytest.approx(2100 / 70)
        # the worst sample is number 3: (2.5 - 0.1) mV over 30 uV/C
        assert figures["allowed_change_c"] == pytest.approx(2400 / 30)


def test_drift_rate_follows_the_span():
    assert Sample(1, seed=1, folder=Path("."), cold_trip_mv=0.2, hot_trip_mv=0.7, span_c=50).drift_uv_per_c == \
        pytest.approx(10)


@pytest.mark.parametrize("count", [0, 1])
def test_summary_without_a_spread_fails(count):
    with pytest.raises(DriftError):
        summary([sample(1, 0.1, 0.5)] * count)


def test_same_temperatures_fail(tmp_path):
    assert main(["--out", str(tmp_path), "--cal-temp", "27", "--measure-temp", "27"]) == 1


def test_hold_only_without_earlier_runs_fails(tmp_path):
    assert main(["--hold-only", "--out", str(tmp_path), "--samples", "2"]) == 1
