# ==============================================================================
# sndr_record.py         tone and ramp record of the model, from model_sndr
# ==============================================================================

import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

from . import model
from .ngspice_log import LogError, need, read_values

CORNERS = ("tt", "ss_cold", "ff_hot")
SNDR_LIMIT = 56.0
SNDR_STRETCH = 59.0
RAMP_HITS = 32            # conversions a code on average
RAMP_OVERDRIVE = 1.02     # ramp ends beyond full scale, so both end codes fill
FIGURES = ["sndr_db", "enob", "sfdr_db", "attenuation", "comparator_noise_estimate_mv",
           "untrimmed_trip_mv", "trim_step_mv", "trim_code"]


class RecordError(Exception):
    """A run folder of model_sndr is missing or incomplete."""


def corner_of(label):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if label == corner or label.startswith(corner + "_"):
            return corner
    raise RecordError(f"run folder {label} names no corner")


def read_runs(out):
    """One entry a model_sndr run: its folder, corner and printed figures."""
    folders = sorted(Path(out).glob("spec/model_sndr/*/params.txt"))
    if not folders:
        raise RecordError(f"{out} holds no model_sndr run with a params.txt")
    runs = []
    for params in folders:
        folder = params.parent
        log = folder / "command.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing")
        try:
            values = dict(zip(FIGURES, need(read_values(log.read_text(errors="replace")), *FIGURES)))
        except LogError as error:
            raise RecordError(f"{log}: {error}") from None
        runs.append({"folder": folder, "label": folder.name, "corner": corner_of(folder.name)} | values)
    return sorted(runs, key=order)


def order(run):
    """Corners in table order, samples by number."""
    digits = "".join(character for character in run["label"].rsplit("_", 1)[-1] if character.isdigit())
    return CORNERS.index(run["corner"]), int(digits or 0), run["label"]


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def ramp(run, work):
    """DNL and INL of one run's parameters from a slow ramp on the model."""
    params = model.read_params(run["folder"] / "params.txt")
    work = Path(work) / run["label"]
    work.mkdir(parents=True, exist_ok=True)
    vvp = model.build(work)
    span = model.full_scale(params) * RAMP_OVERDRIVE
    inputs = np.linspace(-span, span, RAMP_HITS * model.CODES)
    codes, _ = model.convert(vvp, run["folder"] / "params.txt", inputs, 1, work, "ramp")
    return model.linearity(codes)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_spectrum(run, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.loadtxt(run["folder"] / "tone_codes.txt")
    count = len(codes)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale_power = (model.CODES / 2) ** 2 * count ** 2 / 4
    level = 10 * np.log10(np.maximum(spectrum, 1e-12) / full_scale_power)
    frequency = np.arange(len(spectrum)) * model.SAMPLE_RATE / count / 1e3

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frequency[1:], level[1:], linewidth=0.6)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model output spectrum, {run['corner']} ({run['label']}), "
                   f"SNDR {run['sndr_db']:.1f} dB", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_linearity(run, dnl, inl, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(1, model.CODES - 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 3.6), dpi=100, sharex=True)
    upper.plot(codes, dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    upper.set_title(f"Model ramp histogram, {run['corner']} ({run['label']})", fontsize=9)
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def verdict(sndr):
    if sndr < SNDR_LIMIT:
        return "missed"
    return "met" if sndr >= SNDR_STRETCH else "met, stretch missed"


def record(runs, linearity, command):
    lines = [
        ".. =============================================================================",
        ".. model_sndr.rst         tone and ramp record of the model, generated",
        ".. =============================================================================",
        "",
        "===============================",
        "Model SNDR and linearity record",
        "===============================",
        "",
        "Generated by sarmeas/sndr_record.py from the model_sndr runs of `make sndr`.",
        f"Written on {datetime.date.today().isoformat()} by `{command}`, with mismatch samples",
        "1 to 10 of the sign-off's fixed seeds at each corner.",
        "",
        "Every run measures its blocks on transistors at its corner and mismatch sample (group",
        "capacitances of both arrays, top-plate attenuation from one DAC step, hold leakage,",
        "comparator trip points at trim codes 0, 32 and 63, and the comparator noise as an",
        "estimate from .noise), then runs the model with sar_ctrl on a coherent tone of 2039",
        "cycles in 4096 conversions (99.6 kHz at 200 kS/s) at -1 dBFS of the measured range.",
        f"The specification asks for {SNDR_LIMIT:g} dB and {SNDR_STRETCH:g} dB as a stretch.",
        "",
        "1. Tone",
        "=======",
        "",
        "The runs are listed in the following table. A missed row is kept and marked.",
        "",
    ]
    header = ["Run", "SNDR (dB)", "ENOB", "SFDR (dB)", "Attenuation", "Noise est. (mV)",
              "Trip at 32 (mV)", "Trim step (mV)", "Trim code", "Verdict"]
    table = [[run["label"], f"{run['sndr_db']:.2f}", f"{run['enob']:.2f}", f"{run['sfdr_db']:.1f}",
              f"{run['attenuation']:.4f}", f"{run['comparator_noise_estimate_mv']:.3f}",
              f"{run['untrimmed_trip_mv']:+.2f}", f"{run['trim_step_mv']:.3f}",
              f"{run['trim_code']:.0f}", verdict(run["sndr_db"])] for run in runs]
    lines += rst_table(header, table)

    lines += ["", "The worst run of each corner is given in the following table.", ""]
    worst = []
    for corner in CORNERS:
        mine = [run for run in runs if run["corner"] == corner]
        if mine:
            low = min(mine, key=lambda run: run["sndr_db"])
            worst.append([corner, str(len(mine)), f"{low['sndr_db']:.2f}", low["label"],
                          verdict(low["sndr_db"])])
    lines += rst_table(["Corner", "Runs", "Worst SNDR (dB)", "Run", "Verdict"], worst)

    lines += ["", "2. Ramp", "=======", "",
              f"A ramp of {RAMP_HITS} conversions a code from {RAMP_OVERDRIVE:g} times the negative",
              "full scale to the positive one ran on the parameters of the worst run of each",
              "corner. DNL and INL come from its histogram with the end codes left out, and INL",
              "is taken about its end-point line. The ramp includes the thermal noise of the model.",
              "", "The results are given in the following table.", ""]
    rows = [[label, f"{abs(dnl).max():.3f}", f"{abs(inl).max():.3f}", str(int((dnl <= -0.999).sum()))]
            for label, (dnl, inl) in linearity.items()]
    lines += rst_table(["Run", "Worst DNL (LSB)", "Worst INL (LSB)", "Missing codes"], rows)
    return "\n".join(lines) + "\n"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def main():
    parser = argparse.ArgumentParser(description="record the model_sndr runs and a ramp per corner")
    parser.add_argument("out", help="signoff sim output folder of model_sndr")
    parser.add_argument("--record", default="doc/runs/model_sndr.rst")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--command", default="make sndr")
    args = parser.parse_args()

    try:
        runs = read_runs(args.out)
        linearity = {}
        worst = {}
        for corner in CORNERS:
            mine = [run for run in runs if run["corner"] == corner]
            if mine:
                worst[corner] = min(mine, key=lambda run: run["sndr_db"])
                linearity[worst[corner]["label"]] = ramp(worst[corner], Path(args.out) / "ramp")
    except (RecordError, model.ModelError, ValueError, OSError) as error:
        print(f"sndr_record: {error}", file=sys.stderr)
        return 1

    Path(args.record).write_text(record(runs, linearity, args.command))
    overall = min(worst.values(), key=lambda run: run["sndr_db"])
    images = Path(args.images)
    plot_spectrum(overall, images / "model_spectrum.png")
    dnl, inl = linearity[overall["label"]]
    plot_linearity(overall, dnl, inl, images / "model_linearity.png")
    print(f"wrote {args.record}, {images / 'model_spectrum.png'} and {images / 'model_linearity.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
