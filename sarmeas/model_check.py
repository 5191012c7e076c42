# ==============================================================================
# model_check.py         model against transistors on the eight DC inputs
# ==============================================================================

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import dc_codes, model
from .model_blocks import BlockError, measure
from .model_sndr import model_params, model_seed
from .ngspice_log import LogError, checked_values
from .power import ROOT, RunError, command_environment, deck_text

POINTS = dc_codes.POINTS

# The deck brings the block files for the configurations that list one block.
# Here the sign-off netlist holds every block, extracted where drawn.
BLOCK_FILES = [ROOT / "circuits" / f"{name}.sp"
               for name in ("sample_switch", "cdac", "comparator", "offset_trim", "clock_buffer")]


def transistor_codes(folder, header, netlist):
    """Inputs, codes and trim code of the dc_codes deck run on transistors."""
    deck = folder / "dc_codes.sp"
    deck.write_text(deck_text(ROOT / "benches" / "dc_codes.sp", [header, netlist], BLOCK_FILES))
    with open(folder / "dc_codes.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    text = (folder / "dc_codes.log").read_text(errors="replace")
    if code:
        raise RunError(f"the dc_codes run exited with {code}")
    names = ([f"vin{index}" for index in range(1, POINTS + 1)]
             + [f"code{index}" for index in range(1, POINTS + 1)] + ["cal_done_s", "trim_code"])
    try:
        values = checked_values(text, *names)
    except LogError as error:
        raise RunError(f"the dc_codes run: {error}") from None
    inputs, codes = values[:POINTS], values[POINTS:2 * POINTS]
    if reason := dc_codes.why_not_converting(True, inputs, codes):
        raise RunError(f"the dc_codes run did not convert: {reason}")
    return inputs, [round(code) for code in codes], round(values[-1])


def code_error(transistor, modelled):
    """Largest code difference, in LSB."""
    if len(transistor) != len(modelled) or not transistor:
        raise ValueError("the two runs hold different numbers of codes")
    return max(abs(a - b) for a, b in zip(transistor, modelled))


def main():
    if not (environment := command_environment("model_check", "SIGNOFF_TEMP", "SIGNOFF_VREF")):
        return 1
    folder, header, netlist = environment

    # The eight-point run is the long one, so the block runs go beside it.
    # Devices are silent in a transient, so the model runs without its
    # thermal noise for the comparison.
    try:
        with ThreadPoolExecutor(2) as pool:
            eight_points = pool.submit(transistor_codes, folder, header, netlist)
            block_runs = pool.submit(measure, folder, header, netlist)
            inputs, transistor, transistor_trim = eight_points.result()
            blocks = block_runs.result()
        params = model_params(blocks, thermal_noise=False)
        model.write_params(folder / "params.txt", params)
        vvp = model.build(folder / "model")
        modelled, model_trim = model.convert(vvp, folder / "params.txt", inputs, model_seed(), folder, "dc")
        error = code_error(transistor, modelled)
    except (RunError, BlockError, model.ModelError, KeyError, ValueError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    for index, (vin, a, b) in enumerate(zip(inputs, transistor, modelled), 1):
        print(f"point{index}: vin {vin:+.6f} V, transistors {a}, model {b}")
    print(f"transistor_trim_code = {transistor_trim}")
    print(f"model_trim_code = {model_trim}")
    print(f"code_error_lsb = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
