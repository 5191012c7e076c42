# ==============================================================================
# model_blocks.py        block parameters of the real-number model
# ==============================================================================

import subprocess
import sys
import time
from pathlib import Path

from .ngspice_log import LogError, checked_values
from .power import ROOT, command_environment, deck_text

BENCHES = ROOT / "benches"
BITS = tuple(range(9, -1, -1))
UNITS = 2 ** len(BITS) - 1
GROUPS = tuple(f"c{side}{bit}" for side in "pn" for bit in BITS)
CODES = {"trip_32": 32, "trip_0": 0, "trip_63": 63}
PARAMETERS = (*GROUPS, "ctop_p", "ctop_n", "leak_low_v", "leak_low_a", "leak_mid_v", "leak_mid_a",
              "leak_high_v", "leak_high_a", "trip_32", "trip_0", "trip_63", "noise_v", "tint_s")
RUN_MINUTES = 10

# model_trip.sp reaches about +-60 mV, so a search that ends beyond this
# stopped at its end of range, not at the trip point.
SEARCH_LIMIT_V = 0.055

RUNS = (
    ("caps", "model_caps.sp", GROUPS),
    ("dac_step", "model_dac_step.sp",
     ("step_p_v", "step_n_v", "swing_p_v", "swing_n_v", "plate_p_v", "plate_n_v", "leak_p_a", "leak_n_a",
      "plate_mid_p_v", "plate_mid_n_v", "leak_mid_p_a", "leak_mid_n_a")),
    ("trip", "model_trip.sp", ("code_32", "code_0", "code_63", "trip_32", "trip_0", "trip_63")),
    ("noise", "comparator_noise.sp", ("tint_ns", "input_noise_mv")),
)

class BlockError(Exception):
    """A block run failed, printed no figure, or printed one that cannot hold."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(folder, name, bench, header, netlist, names):
    """The named figures of one ngspice run of bench, and its wall seconds."""
    deck = Path(folder) / f"{name}.sp"
    log_path = Path(folder) / f"{name}.log"
    deck.write_text(deck_text(bench, [header, netlist]))
    started = time.monotonic()
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BlockError(f"the {name} run took longer than {RUN_MINUTES} minutes; see {log_path}") from None
    if done.returncode:
        raise BlockError(f"ngspice stopped with exit code {done.returncode} in the {name} run; see {log_path}")
    figures = figures_of(log_path.read_text(errors="replace"), names, name)
    return figures, time.monotonic() - started


def figures_of(text, names, run="block"):
    """{name: value} of a finished log; an error line or a missing or garbled figure raises BlockError."""
    try:
        return dict(zip(names, checked_values(text, *names)))
    except LogError as error:
        raise BlockError(f"the {run} run: {error}") from None


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def top_capacitance(group, swing, step):
    """Whole capacitance on a top plate whose group of capacitance group moved it by step
    when its bottom plate swung by swing."""
    if step == 0 or swing / step <= 0:
        raise BlockError(f"a bottom plate swing of {swing:g} V gave a top-plate step of {step:g} V")
    return group * swing / step


def mean_unit(groups):
    """Mean unit capacitance of one array from its ten groups."""
    return sum(groups) / UNITS


def attenuation(groups, ctop):
    """Share of a top plate's capacitance in its array, the dummy unit counted as a mean unit."""
    return (sum(groups) + mean_unit(groups)) / ctop


def plate_leakage(step):
    """(high v, high a, low v, low a) from the dac_step figures, the higher plate first."""
    plates = [(step["plate_p_v"], step["leak_p_a"]), (step["plate_n_v"], step["leak_n_a"])]
    (low_v, low_a), (high_v, high_a) = sorted(plates)
    if high_v - low_v < 0.5:
        raise BlockError(f"the plates held {low_v:g} V and {high_v:g} V, not a sample near each end of the range")
    return high_v, high_a, low_v, low_a


def mid_leakage(step, low_v, high_v):
    """(v, a) at mid level, the mean of both plates after the MSB step.

    The comparator's input pair draws a gate current that rises steeply with
    the plate voltage, so a line through the two ends alone would overstate
    it near the common mode, where the plates spend most of a conversion.
    """
    level = (step["plate_mid_p_v"] + step["plate_mid_n_v"]) / 2
    if not low_v + 0.2 < level < high_v - 0.2:
        raise BlockError(f"the plates sat at {level:g} V after the step, not between {low_v:g} V and {high_v:g} V")
    return level, (step["leak_mid_p_a"] + step["leak_mid_n_a"]) / 2


def parameters(caps, step, trip, noise):
    """The model's parameters (SI units) from the figures of the four runs."""
    params = {name: caps[name] for name in GROUPS}
    for name, value in params.items():
        if not value > 0:
            raise BlockError(f"group {name} reads {value:g} F")

    for side in "pn":
        groups = [caps[f"c{side}{bit}"] for bit in BITS]
        ctop = top_capacitance(caps[f"c{side}9"], step[f"swing_{side}_v"], step[f"step_{side}_v"])
        if ctop <= sum(groups):
            raise BlockError(f"ctop_{side} of {ctop:.6g} F is not above its array's {sum(groups):.6g} F")
        params[f"ctop_{side}"] = ctop

    high_v, high_a, low_v, low_a = plate_leakage(step)
    mid_v, mid_a = mid_leakage(step, low_v, high_v)
    params |= {"leak_low_v": low_v, "leak_low_a": low_a, "leak_mid_v": mid_v, "leak_mid_a": mid_a,
               "leak_high_v": high_v, "leak_high_a": high_a}

    for name, code in CODES.items():
        read = trip[name.replace("trip", "code")]
        if round(read) != code or abs(read - code) > 0.01:
            raise BlockError(f"the {name} search ran at trim code {read:g}, not {code}")
        if abs(trip[name]) > SEARCH_LIMIT_V:
            raise BlockError(f"{name} = {trip[name]:g} V lies at the end of the search range")
        params[name] = trip[name]
    if not trip["trip_63"] < trip["trip_0"]:
        raise BlockError("trip_63 is not below trip_0, so the trim acts the wrong way round")

    params["noise_v"] = noise["input_noise_mv"] * 1e-3
    params["tint_s"] = noise["tint_ns"] * 1e-9
    return params


def measure(folder, header, netlist, times=None):
    """Run the block decks in folder, one after the other, and return the model's
    parameters. times, if given, receives the wall seconds of each run."""
    figures = {}
    for name, deck, names in RUNS:
        figures[name], spent = run_deck(folder, name, BENCHES / deck, header, netlist, names)
        if times is not None:
            times[name] = spent
    return parameters(figures["caps"], figures["dac_step"], figures["trip"], figures["noise"])


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def report(params):
    """Lines 'name = value' in convenient units for a check run."""
    lines = []
    for side in "pn":
        groups = [params[f"c{side}{bit}"] for bit in BITS]
        unit = mean_unit(groups)
        lines.append(f"unit_{side}_ff = {unit * 1e15:.5f}")
        for bit, group in zip(BITS, groups):
            lines.append(f"c{side}{bit}_ff = {group * 1e15:.5f}")
            lines.append(f"c{side}{bit}_ratio = {group / (2 ** bit * unit):.5f}")
        ctop = params[f"ctop_{side}"]
        lines.append(f"ctop_{side}_ff = {ctop * 1e15:.3f}")
        lines.append(f"parasitic_{side}_pct = {100 * (ctop - sum(groups) - unit) / (sum(groups) + unit):.4f}")
        lines.append(f"attenuation_{side} = {attenuation(groups, ctop):.6f}")
    for level in ("high", "mid", "low"):
        lines.append(f"leak_{level}_v = {params[f'leak_{level}_v']:.4f}")
        lines.append(f"leak_{level}_pa = {params[f'leak_{level}_a'] * 1e12:.3f}")
    for name in CODES:
        lines.append(f"{name}_mv = {params[name] * 1e3:.4f}")
    lines.append(f"noise_mv = {params['noise_v'] * 1e3:.4f}")
    lines.append(f"tint_ns = {params['tint_s'] * 1e9:.4f}")
    return lines


def main():
    if not (environment := command_environment("model_blocks")):
        return 1
    folder, header, netlist = environment

    times = {}
    try:
        params = measure(folder, header, netlist, times)
    except BlockError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    for line in report(params):
        print(line)
    for name, wall in times.items():
        print(f"{name} run: {wall:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
