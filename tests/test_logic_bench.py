# ==============================================================================
# test_logic_bench.py    counts and runs of the controller bench
# ==============================================================================

import pytest

from sarmeas import logic_bench

RUN = """ideal start-up: cal_done 20.00 periods after the first clock edge, trim code 32, residual 0.000 mV
FAIL ideal: random inputs: 0.0906511 V gave code 559, not 558
checks = 2457
failures = 3
- Verilator: $finish at 12ms; walltime 0.032 s; speed 381.910 ms/s
"""


def fake_bench(folder, script):
    executable = folder / "logic_tb"
    executable.write_text("#!/bin/sh\n" + script)
    executable.chmod(0o755)
    return executable


def test_read_counts_finds_both_counts():
    assert logic_bench.read_counts(RUN) == (3, 2457)


def test_read_counts_fails_on_garbled_count():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts(RUN.replace("failures = 3", "failures = 3x"))


def test_read_counts_fails_on_negative_count():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts(RUN.replace("failures = 3", "failures = -3"))


def test_read_counts_fails_on_zero_checks():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts("checks = 0\nfailures = 0\n")


def test_read_counts_fails_on_missing_count():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts(RUN.replace("failures = 3\n", ""))


def test_read_counts_fails_on_repeated_count():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts(RUN + "failures = 0\n")


def test_read_counts_fails_on_more_failures_than_checks():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_counts("checks = 2\nfailures = 3\n")


def test_run_case_reads_counts_and_writes_parameters(tmp_path):
    executable = fake_bench(tmp_path, "echo 'checks = 10'\necho 'failures = 1'\n")
    assert logic_bench.run_case(executable, tmp_path, "ideal", 0.01) == (1, 10)
    assert "trip_32 1.000000000e-02" in (tmp_path / "ideal.params").read_text()


def test_run_case_with_noise_runs_the_votes(tmp_path):
    executable = fake_bench(tmp_path, "case \" $* \" in *' +votes '*) "
                                      "echo 'checks = 843'; echo 'failures = 2';; esac\n")
    assert logic_bench.run_case(executable, tmp_path, "votes", 0.0, 0.8e-3) == (2, 843)
    params = (tmp_path / "votes.params").read_text()
    assert "noise_v 8.000000000e-04" in params
    assert "thermal_noise 1.000000000e+00" in params


def test_run_case_without_noise_is_quiet(tmp_path):
    executable = fake_bench(tmp_path, "case \"$*\" in *+votes*) exit 3;; esac\n"
                                      "echo 'checks = 10'\necho 'failures = 0'\n")
    assert logic_bench.run_case(executable, tmp_path, "ideal", 0.0) == (0, 10)
    assert "thermal_noise 0.000000000e+00" in (tmp_path / "ideal.params").read_text()


def test_run_case_fails_on_crash(tmp_path):
    executable = fake_bench(tmp_path, "echo 'checks = 10'\necho 'failures = 0'\nexit 134\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_case(executable, tmp_path, "ideal", 0.0)


def test_run_case_fails_on_silent_run(tmp_path):
    executable = fake_bench(tmp_path, "exit 0\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_case(executable, tmp_path, "ideal", 0.0)


def test_build_fails_on_compile_error(tmp_path, monkeypatch):
    source = tmp_path / "logic_tb.sv"
    source.write_text("module logic_tb;\n    initial $display(\"no semicolon\")\nendmodule\n")
    monkeypatch.setattr(logic_bench, "SOURCES", [source])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.build(tmp_path)


def test_main_fails_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main() == 1
