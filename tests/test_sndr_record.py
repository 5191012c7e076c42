# ==============================================================================
# test_sndr_record.py    run folders of model_sndr read for the record
# ==============================================================================

import pytest

from sarmeas import model, sndr_record


def make_run(out, label, sndr, log=True):
    folder = out / "spec" / "model_sndr" / label
    folder.mkdir(parents=True)
    model.write_params(folder / "params.txt", model.ideal_params())
    if log:
        figures = {"sndr_db": sndr, "enob": (sndr - 1.76) / 6.02, "sfdr_db": 75.0, "attenuation": 0.98,
                   "comparator_noise_estimate_mv": 0.13, "untrimmed_trip_mv": 1.0, "trim_step_mv": 0.8,
                   "trim_code": 31}
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_runs_come_in_corner_and_sample_order(tmp_path):
    for label, sndr in (("ff_hot_sample_10", 59.1), ("tt_sample_2", 60.4), ("tt_sample_10", 60.0),
                        ("ss_cold_sample_1", 60.6)):
        make_run(tmp_path, label, sndr)
    runs = sndr_record.read_runs(tmp_path)
    assert [run["label"] for run in runs] == ["tt_sample_2", "tt_sample_10", "ss_cold_sample_1", "ff_hot_sample_10"]
    assert [run["corner"] for run in runs] == ["tt", "tt", "ss_cold", "ff_hot"]
    assert runs[0]["sndr_db"] == pytest.approx(60.4)


def test_verdict_marks_a_miss_and_the_stretch():
    assert sndr_record.verdict(55.9) == "missed"
    assert sndr_record.verdict(58.0) == "met, stretch missed"
    assert sndr_record.verdict(59.2) == "met"


def test_missing_log_or_figure_fails(tmp_path):
    make_run(tmp_path, "tt_sample_1", 60.0, log=False)
    with pytest.raises(sndr_record.RecordError):
        sndr_record.read_runs(tmp_path)


def test_garbled_log_fails(tmp_path):
    make_run(tmp_path, "tt_sample_1", 60.0)
    log = tmp_path / "spec" / "model_sndr" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("sndr_db = 60.0", "sndr_db = sixty"))
    with pytest.raises(sndr_record.RecordError):
        sndr_record.read_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(sndr_record.RecordError):
        sndr_record.read_runs(tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(sndr_record.RecordError):
        sndr_record.corner_of("hot_sample_1")


def test_record_names_the_worst_run_of_each_corner_either_way(tmp_path):
    for order, (first, second) in enumerate(((59.2, 60.1), (60.1, 59.2))):
        out = tmp_path / str(order)
        make_run(out, "ff_hot_sample_1", first)
        make_run(out, "ff_hot_sample_2", second)
        text = sndr_record.record(sndr_record.read_runs(out), {}, "test")
        worst = "ff_hot_sample_1" if first < second else "ff_hot_sample_2"
        assert any(line.startswith("ff_hot ") and worst in line and "59.20" in line for line in text.splitlines())
