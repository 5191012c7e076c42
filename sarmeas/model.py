# ==============================================================================
# model.py               runs the real-number model and reads its codes
# ==============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "sar_adc_model.sv",
           ROOT / "model" / "model_tb.sv"]

BITS = 10
CODES = 1 << BITS
SAMPLE_RATE = 2.6e6 / 13

# order of the parameter file, which the model checks name by name
PARAMETERS = (["vref", "temp_c"]
              + [f"cp{bit}" for bit in range(BITS)]
              + [f"cn{bit}" for bit in range(BITS)]
              + ["ctop_p", "ctop_n", "leak_low_v", "leak_low_a", "leak_mid_v", "leak_mid_a",
                 "leak_high_v", "leak_high_a",
                 "trip_0", "trip_32", "trip_63", "noise_v", "thermal_noise"])


class ModelError(Exception):
    """The model could not be built or run, or printed no codes."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def write_params(path, params):
    """Write the parameters in the model's order; a missing or extra one raises."""
    missing = [name for name in PARAMETERS if name not in params]
    extra = sorted(set(params) - set(PARAMETERS))
    if missing or extra:
        raise ModelError(f"parameters missing {missing} or unknown {extra}")
    for name in PARAMETERS:
        if not math.isfinite(params[name]):
            raise ModelError(f"parameter {name} is {params[name]}")
    Path(path).write_text("".join(f"{name} {params[name]:.9e}\n" for name in PARAMETERS))


def read_params(path):
    """{name: value} of a file from write_params; a garbled or reordered one raises."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            params[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise ModelError(f"{path}, line {number}: '{line}' is no 'name value' line") from None
    if list(params) != PARAMETERS:
        raise ModelError(f"{path} does not hold the model's parameters in order")
    return params


def ideal_params(vref=1.0, temp_c=27.0, unit=2.2e-15, parasitic=0.0, trip=0.0, trim_step=0.0):
    """An ideal converter: exact binary groups, no leakage and no noise.

    trip is the comparator's trip point at trim code 32, and each code above
    32 lowers it by trim_step, as a raised code acts as a positive input.
    """
    params = {"vref": vref, "temp_c": temp_c}
    for side in "pn":
        for bit in range(BITS):
            params[f"c{side}{bit}"] = unit * 2 ** bit
    top = unit * CODES + parasitic
    params |= {"ctop_p": top, "ctop_n": top,
               "leak_low_v": 0.0, "leak_low_a": 0.0, "leak_mid_v": 0.5, "leak_mid_a": 0.0,
               "leak_high_v": 1.0, "leak_high_a": 0.0,
               "trip_0": trip + 32 * trim_step, "trip_32": trip, "trip_63": trip - 31 * trim_step,
               "noise_v": 0.0, "thermal_noise": 0.0}
    return params


def full_scale(params):
    """Differential input at which the codes reach their ends, in volts.

    The DAC moves each floating plate by vref * C_k / C_top, and the sampled
    input is not scaled, so the range shrinks by the array's share of the
    whole top-plate capacitance. The groups hold 1023 units of the 1024 LSB.
    """
    share_p = sum(params[f"cp{bit}"] for bit in range(BITS)) / params["ctop_p"]
    share_n = sum(params[f"cn{bit}"] for bit in range(BITS)) / params["ctop_n"]
    return params["vref"] * (share_p + share_n) / 2 * CODES / (CODES - 1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def build(folder):
    """Compile the model with its controller in Icarus; returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode or not target.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def convert(vvp, params_path, inputs, seed, folder, name="model"):
    """Codes of the differential inputs, one conversion each, and the trim code."""
    folder = Path(folder)
    inputs_path = folder / f"{name}_inputs.txt"
    codes_path = folder / f"{name}_codes.txt"
    inputs_path.write_text("".join(f"{level:.9e}\n" for level in inputs))
    codes_path.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}", f"+seed={seed}",
                             f"+inputs={inputs_path}", f"+codes={codes_path}"],
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    printed = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
    if result.returncode or "FATAL" in result.stdout or "conversions" not in printed:
        raise ModelError(f"the model run failed; see {folder / (name + '.log')}")
    codes = [int(line) for line in codes_path.read_text().split()]
    if len(codes) != len(inputs) or int(printed["conversions"]) != len(inputs):
        raise ModelError(f"{len(codes)} codes for {len(inputs)} inputs")
    return codes, int(printed["trim_code"])


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def tone_inputs(amplitude, count, cycles):
    """A coherent sine of `cycles` periods over `count` conversions."""
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count + 0.1)


def spectrum_figures(codes, cycles):
    """sndr_db, sfdr_db and enob of a coherent tone, with no window.

    The signal is the single bin of the tone. Noise and distortion are every
    other bin but DC, so the figure includes the harmonics.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 64 or not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles over {count} samples is no coherent tone")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the spectrum has no tone or no noise")
    sndr = 10 * math.log10(signal / rest.sum())
    return {"sndr_db": sndr,
            "sfdr_db": 10 * math.log10(signal / rest.max()),
            "enob": (sndr - 1.76) / 6.02}


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def linearity(codes):
    """Worst DNL and INL in LSB from a ramp histogram, end codes left out.

    INL is the running sum of DNL with its end-point line removed.
    """
    histogram = np.bincount(np.asarray(codes), minlength=CODES)[1:-1].astype(float)
    if histogram.sum() < 16 * len(histogram):
        raise ValueError("fewer than 16 hits a code on average")
    dnl = histogram / histogram.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl
