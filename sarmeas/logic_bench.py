# ==============================================================================
# logic_bench.py         builds and runs the controller's self-checking bench
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "sar_adc_model.sv",
           ROOT / "model" / "logic_tb.sv"]
BUILD_JOBS = 2
SEED       = 1
TRIM_STEP  = 0.8e-3    # V a trim code

# trip point planted at trim code 32, V
CASES = {
    "ideal":             0.0,
    "offset_plus_10mv":  10e-3,
    "offset_minus_10mv": -10e-3,
    "offset_plus_3mv":   3e-3,
    "offset_minus_25mv": -25e-3,
}

# Comparator noise on and a trip point close to a trim decision level, so that
# the three votes of a trim bit can disagree. Each entry holds the trip point
# at code 32 and the rms noise, in V.
VOTE_CASES = {
    "votes_on_msb_level": (0.0,              1.0 * TRIM_STEP),
    "votes_near_code_36": (4.05 * TRIM_STEP, 0.5 * TRIM_STEP),
}

COUNT = re.compile(r"^(failures|checks) = (.*)$")


class BenchError(Exception):
    """The bench did not build, did not finish, or printed no usable count."""


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def read_counts(text):
    """failures and checks from one run's output.

    Each must be printed exactly once as a whole number, at least one check
    must have run, and failures can't exceed checks.
    """
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"unreadable count: {line.strip()!r}")
        found[name] = int(value)
    for name in ("failures", "checks"):
        if name not in found:
            raise BenchError(f"no {name} count in the output")
    if found["checks"] == 0:
        raise BenchError("the bench ran no check")
    if found["failures"] > found["checks"]:
        raise BenchError(f"{found['failures']} failures of {found['checks']} checks")
    return found["failures"], found["checks"]


# ------------------------------------------------------------------------------
# Build and runs
# ------------------------------------------------------------------------------

def build(folder):
    """Compile the bench with Verilator into folder; returns the executable."""
    objects = folder / "logic_obj"
    target = objects / "logic_tb"
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps",
               "-j", str(BUILD_JOBS), "--Mdir", str(objects), "--top-module", "logic_tb",
               "-o", "logic_tb", *map(str, SOURCES)]

    # Clear OBJCACHE so that nothing compiles through a cache, and the make
    # flags of a calling make so that its jobs don't override -j.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["OBJCACHE"] = ""
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "verilator.log").write_text(log)
    if result.returncode or not target.is_file():
        raise BenchError(f"Verilator failed; see {folder / 'verilator.log'}")
    if "-march=native" in log:
        raise BenchError("the bench was compiled with -march=native")
    return target


def run_case(executable, folder, name, trip, noise=0.0):
    """One run of the bench on an ideal converter with a planted trip point.

    A noise above zero switches the comparator noise on and makes it a run
    of the trim votes.
    """
    params = folder / f"{name}.params"
    values = model.ideal_params(trip=trip, trim_step=TRIM_STEP)
    arguments = [str(executable), f"+params={params}", f"+seed={SEED}", f"+case={name}"]
    if noise > 0:
        values |= {"noise_v": noise, "thermal_noise": 1.0}
        arguments.append("+votes")
    model.write_params(params, values)
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"the {name} run exited with {result.returncode}; see {log}")
    try:
        failures, checks = read_counts(result.stdout)
    except BenchError as error:
        raise BenchError(f"the {name} run: {error}; see {log}") from None
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return failures, checks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        print("logic_bench: SIGNOFF_DIR must name a folder", file=sys.stderr)
        return 1
    folder = folder.resolve()

    failures = checks = 0
    try:
        executable = build(folder)
        for name, trip in CASES.items():
            case_failures, case_checks = run_case(executable, folder, name, trip)
            failures += case_failures
            checks += case_checks
        for name, (trip, noise) in VOTE_CASES.items():
            case_failures, case_checks = run_case(executable, folder, name, trip, noise)
            failures += case_failures
            checks += case_checks
    except (BenchError, model.ModelError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
