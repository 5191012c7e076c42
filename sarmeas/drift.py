# ==============================================================================
# drift.py               residual offset after calibrating cold, measured hot
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .ngspice_log import LogError, checked_values

CONFIG = "signoff/sar.toml"
HOLD_DECK = Path("benches/trim_hold.sp")
COLD_C = -40
HOT_C = 125
LIMIT_MV = 2.5
SIGMAS = 3
RUN_MINUTES = 30

SAMPLE_FOLDER = re.compile(r"sample_(\d+)$")
SEED_LINE = re.compile(r"^\.option\s+seed=(\d+)\b", re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)
TITLE_TEMP = re.compile(r"-?\d+(\.\d*)? C\b")
CELLS_LINE = re.compile(r"^\.include\s+\"?cells\.spice\"?\s*$", re.MULTILINE)
HOLD_LINE = re.compile(r"^\.param\s+hold_code=\S+\s*$", re.MULTILINE)


class DriftError(Exception):
    """A run of the drift measurement did not give its figures."""


@dataclass
class Sample:
    number: int
    seed: int
    folder: Path
    cold_code: int = 0
    cold_trip_mv: float = 0.0
    hot_trip_mv: float = 0.0
    fresh_code: int = 0
    fresh_trip_mv: float = 0.0
    span_c: float = HOT_C - COLD_C

    @property
    def drift_uv_per_c(self):
        return 1000 * (self.hot_trip_mv - self.cold_trip_mv) / self.span_c


# ------------------------------------------------------------------------------
# Logs and decks
# ------------------------------------------------------------------------------

def log_values(text, *names):
    """The named values of a finished ngspice log; an error line or a missing value raises DriftError."""
    try:
        return checked_values(text, *names)
    except LogError as error:
        raise DriftError(str(error)) from None


def whole_code(value, name):
    code = round(value)
    if abs(value - code) > 0.01 or not 0 <= code <= 63:
        raise DriftError(f"{name} = {value:g} is no trim code")
    return code


def calibration(text):
    """(trim code, signed trimmed trip point in mV) of a cal_offset log."""
    code, trimmed_v, _ = log_values(text, "trim_code", "trimmed_v", "cal_done_s")
    return whole_code(code, "trim_code"), 1000 * trimmed_v


def held_trip(text, code):
    """Signed trip point in mV of a trim_hold log, whose bits must read back as code."""
    held, trip_mv = log_values(text, "held_code", "trip_mv")
    if whole_code(held, "held_code") != code:
        raise DriftError(f"the comparator saw code {held:g}, not the held {code}")
    return trip_mv


def seed_of(deck):
    seeds = SEED_LINE.findall(deck)
    if len(seeds) != 1:
        raise DriftError(f"the deck has {len(seeds)} seed options, not one")
    return int(seeds[0])


def at_temperature(deck, celsius, cells):
    """A signoff run deck moved to another temperature, with its cells included from a whole path."""
    if len(TEMP_LINE.findall(deck)) != 1 or len(CELLS_LINE.findall(deck)) != 1:
        raise DriftError("the deck has no single .temp line and cells include")
    title, rest = deck.split("\n", 1)
    rest = CELLS_LINE.sub(f'.include "{cells}"', TEMP_LINE.sub(f".temp {celsius:g}", rest))
    return TITLE_TEMP.sub(f"{celsius:g} C", title) + "\n" + rest


def hold_deck(run_deck, hold_text, code, celsius, cells):
    """trim_hold.sp under the models, seed and parameters of a signoff run deck, at celsius, holding code."""
    if len(HOLD_LINE.findall(hold_text)) != 1:
        raise DriftError("the hold deck has no single '.param hold_code=' line")
    lines = at_temperature(run_deck, celsius, cells).split("\n")
    end = next((index for index, line in enumerate(lines) if line.startswith(".include") and "cells.spice" in line), None)
    title, body = hold_text.split("\n", 1)
    body = HOLD_LINE.sub(f".param hold_code={code}", body)
    return "\n".join([title, *lines[1:end + 1], body])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(deck_text, folder, init_folder):
    """Run one deck in its own folder, one thread, and return the log's text."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init_folder), PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise DriftError(f"{deck} ran longer than {RUN_MINUTES} minutes") from None
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise DriftError(f"ngspice stopped with exit code {done.returncode} on {deck}")
    return text


def cold_runs(out, count, jobs, cal_c=COLD_C, span_c=HOT_C - COLD_C):
    """Calibrate at cal_c through signoff and return the samples, sorted by number."""
    folder = out / "cold"
    command = ["signoff", "sim", CONFIG, "cal_offset", "--corner", "tt", "--at", f"temp={cal_c:g}",
               "--samples", str(count), "-j", str(jobs), "--out", str(folder)]
    with open(out / "cold.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    return cold_samples(out, count, span_c)


def cold_samples(out, count, span_c=HOT_C - COLD_C):
    """The samples of a finished cold run, sorted by number."""
    samples = []
    for run in sorted((out / "cold" / "spec" / "cal_offset").glob("*sample_*")):
        match = SAMPLE_FOLDER.search(run.name)
        if not match or not (run / "run.log").is_file():
            continue
        sample = Sample(int(match[1]), seed_of((run / "run.sp").read_text()), run, span_c=span_c)
        try:
            sample.cold_code, sample.cold_trip_mv = calibration((run / "run.log").read_text(errors="replace"))
        except DriftError as error:
            raise DriftError(f"cold sample {sample.number}: {error}") from None
        samples.append(sample)
    if len(samples) != count:
        raise DriftError(f"{len(samples)} of {count} cold samples finished; see {out / 'cold.log'}")
    return sorted(samples, key=lambda sample: sample.number)


def hot_runs(out, samples, jobs, calibrate=True, measure_c=HOT_C):
    """The held-code and the fresh calibration run of every sample at measure_c, jobs at a time.
    Without calibrate, the fresh calibrations already in out are read instead of run."""
    init_folder = out / "cold" / "spice"
    hold_text = HOLD_DECK.read_text()

    def hold(sample):
        run_deck = (sample.folder / "run.sp").read_text()
        deck = hold_deck(run_deck, hold_text, sample.cold_code, measure_c, sample.folder / "cells.spice")
        text = ngspice(deck, out / "hot_hold" / f"sample_{sample.number}", init_folder)
        sample.hot_trip_mv = held_trip(text, sample.cold_code)

    def fresh(sample):
        run_deck = (sample.folder / "run.sp").read_text()
        deck = at_temperature(run_deck, measure_c, sample.folder / "cells.spice")
        text = ngspice(deck, out / "hot_cal" / f"sample_{sample.number}", init_folder)
        sample.fresh_code, sample.fresh_trip_mv = calibration(text)

    def earlier(sample):
        log = out / "hot_cal" / f"sample_{sample.number}" / "run.log"
        if not log.is_file():
            raise DriftError(f"{log} does not exist")
        sample.fresh_code, sample.fresh_trip_mv = calibration(log.read_text(errors="replace"))

    tasks = [(job, sample) for sample in samples for job in (hold, fresh if calibrate else earlier)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(job.__name__, sample, pool.submit(job, sample)) for job, sample in tasks]
        failures = []
        for name, sample, future in futures:
            try:
                future.result()
            except DriftError as error:
                failures.append(f"sample {sample.number}, {name} run: {error}")
    if failures:
        raise DriftError("; ".join(failures))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def summary(samples, limit_mv=LIMIT_MV, sigmas=SIGMAS):
    """Worst residual with the held code, count over the limit, the drift rates, and the
    temperature change allowed since cal_done, for the worst sample and for a drift rate
    of sigmas standard deviations beyond the mean after the worst calibration residual."""
    if len(samples) < 2:
        raise DriftError(f"{len(samples)} samples give no spread of the drift")
    worst = max(samples, key=lambda sample: abs(sample.hot_trip_mv))
    steepest = max(samples, key=lambda sample: abs(sample.drift_uv_per_c))
    allowed = min(((limit_mv - abs(sample.cold_trip_mv)) * 1000 / abs(sample.drift_uv_per_c)
                   for sample in samples if sample.drift_uv_per_c), default=float("inf"))
    rates = [sample.drift_uv_per_c for sample in samples]
    mean = sum(rates) / len(rates)
    sigma = math.sqrt(sum((rate - mean) ** 2 for rate in rates) / (len(rates) - 1))
    worst_cal_mv = max(abs(sample.cold_trip_mv) for sample in samples)
    projected = abs(mean) + sigmas * sigma
    return {
        "worst_hot_residual_mv": abs(worst.hot_trip_mv),
        "worst_hot_seed": worst.seed,
        "samples_over_limit": sum(abs(sample.hot_trip_mv) > limit_mv for sample in samples),
        "worst_drift_uv_per_c": abs(steepest.drift_uv_per_c),
        "mean_drift_uv_per_c": mean,
        "sigma_drift_uv_per_c": sigma,
        "worst_cal_residual_mv": worst_cal_mv,
        "allowed_change_c": allowed,
        "allowed_change_projected_c": (limit_mv - worst_cal_mv) * 1000 / projected if projected else float("inf"),
    }


def report(samples):
    lines = [f"{'sample':>6} {'seed':>5} {'cold code':>9} {'cold mV':>8} {'hot held mV':>11} "
             f"{'hot code':>8} {'hot cal mV':>10} {'drift uV/C':>10}"]
    for sample in samples:
        lines.append(f"{sample.number:>6} {sample.seed:>5} {sample.cold_code:>9} {abs(sample.cold_trip_mv):>8.3f} "
                     f"{abs(sample.hot_trip_mv):>11.3f} {sample.fresh_code:>8} {abs(sample.fresh_trip_mv):>10.3f} "
                     f"{sample.drift_uv_per_c:>10.2f}")
    for name, value in summary(samples).items():
        lines.append(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sarmeas.drift",
                                     description="Calibrate at one temperature, then measure the trip point at another.")
    parser.add_argument("--out", type=Path, default=Path("/tmp/drift/run"), help="run folder, emptied first")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--cal-temp", type=float, default=COLD_C, help="calibration temperature in C")
    parser.add_argument("--measure-temp", type=float, default=HOT_C, help="temperature of the held-code run in C")
    parser.add_argument("--hold-only", action="store_true",
                        help="keep the cold and fresh hot calibrations in --out and repeat only the held-code runs")
    options = parser.parse_args(arguments)
    span_c = options.measure_temp - options.cal_temp
    if span_c == 0:
        print("drift: the calibration and measurement temperatures are the same", file=sys.stderr)
        return 1

    if not options.hold_only:
        shutil.rmtree(options.out, ignore_errors=True)
        options.out.mkdir(parents=True)
    out = options.out.resolve()
    try:
        if options.hold_only:
            samples = cold_samples(out, options.samples, span_c)
        else:
            samples = cold_runs(out, options.samples, options.jobs, options.cal_temp, span_c)
        hot_runs(out, samples, options.jobs, calibrate=not options.hold_only, measure_c=options.measure_temp)
        print(report(samples))
    except (DriftError, OSError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
