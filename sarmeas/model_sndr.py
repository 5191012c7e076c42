# ==============================================================================
# model_sndr.py          block runs, then a near-Nyquist tone on the model
# ==============================================================================

import os
import sys

from . import model
from .model_blocks import BlockError, measure
from .power import RunError, command_environment

TONE_COUNT = 4096
TONE_CYCLES = 2039        # prime, so every conversion lands on a new phase
TONE_LEVEL_DB = -1.0


def model_params(blocks, thermal_noise):
    """Model parameters from the block runs and the corner's settings."""
    params = {name: blocks[name] for name in model.PARAMETERS if name in blocks}
    params["vref"] = float(os.environ["SIGNOFF_VREF"])
    params["temp_c"] = float(os.environ["SIGNOFF_TEMP"])
    params["thermal_noise"] = 1.0 if thermal_noise else 0.0
    return params


def model_seed():
    return int(os.environ.get("SIGNOFF_SEED") or 0) + 1


def trim_step(params):
    """Mean trip-point change per trim code, in volts, magnitude."""
    return abs(params["trip_0"] - params["trip_63"]) / 63


def describe(params, blocks):
    """Lines naming the block figures that the model took."""
    return {
        "attenuation": model.full_scale(params) / params["vref"],
        "ctop_p_pf": params["ctop_p"] * 1e12,
        "ctop_n_pf": params["ctop_n"] * 1e12,
        "comparator_noise_estimate_mv": params["noise_v"] * 1e3,
        "tint_ns": blocks["tint_s"] * 1e9,
        "untrimmed_trip_mv": params["trip_32"] * 1e3,
        "trim_step_mv": trim_step(params) * 1e3,
        "leak_mid_na": params["leak_mid_a"] * 1e9,
        "leak_high_na": params["leak_high_a"] * 1e9,
    }


def main():
    if not (environment := command_environment("model_sndr", "SIGNOFF_TEMP", "SIGNOFF_VREF")):
        return 1
    folder, header, netlist = environment

    try:
        blocks = measure(folder, header, netlist)
        params = model_params(blocks, thermal_noise=True)
        model.write_params(folder / "params.txt", params)
        vvp = model.build(folder / "model")
        amplitude = model.full_scale(params) * 10 ** (TONE_LEVEL_DB / 20)
        inputs = model.tone_inputs(amplitude, TONE_COUNT, TONE_CYCLES)
        codes, trim_code = model.convert(vvp, folder / "params.txt", inputs, model_seed(), folder, "tone")
        figures = model.spectrum_figures(codes, TONE_CYCLES)
    except (RunError, BlockError, model.ModelError, KeyError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    for name, value in describe(params, blocks).items():
        print(f"{name} = {value:.6g}")
    print(f"trim_code = {trim_code}")
    print(f"tone_amplitude_v = {amplitude:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
