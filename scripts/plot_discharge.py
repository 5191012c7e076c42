#!/usr/bin/env python3
# ==============================================================================
# plot_discharge.py      intP and intN over one comparator decision
# ==============================================================================
"""Plot the partial discharge of intP and intN from the decision_time bench.

Run the bench at typical first:
    signoff sim signoff/sar.toml decision_time --corner tt
then, from the repository root:
    python3 scripts/plot_discharge.py
"""

import argparse
import sys

import numpy as np

DEFAULT_DATA = "build/signoff/sar.sim.decision_time/spec/decision_time/tt/discharge.txt"
DEFAULT_IMAGE = "doc/img/comparator_discharge.png"

# second evaluation of the bench, +1 mV
WINDOW_NS = (574.0, 592.0)


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 10:
        raise ValueError(f"{path}: expected wrdata columns of clkc, intp and intn")
    time_ns = data[:, 0] * 1e9
    return time_ns, data[:, 1], data[:, 3], data[:, 5]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", nargs="?", default=DEFAULT_DATA)
    parser.add_argument("image", nargs="?", default=DEFAULT_IMAGE)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ns, clkc, intp, intn = load(args.data)
    shown = (time_ns >= WINDOW_NS[0]) & (time_ns <= WINDOW_NS[1])
    if shown.sum() < 10:
        raise ValueError(f"{args.data}: no samples between {WINDOW_NS[0]} and {WINDOW_NS[1]} ns")
    start = time_ns[shown][0]

    figure, axis = plt.subplots(figsize=(5.0, 2.8), dpi=100)
    axis.plot(time_ns[shown] - start, clkc[shown], color="0.6", lw=1.0, label="clkc")
    axis.plot(time_ns[shown] - start, intp[shown], lw=1.5, label="intP")
    axis.plot(time_ns[shown] - start, intn[shown], lw=1.5, label="intN")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Comparator first stage, extracted, +1 mV input, typical corner", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(args.image)
    print(f"wrote {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
