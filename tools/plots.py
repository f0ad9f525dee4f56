#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet curves from the response record
# ---------------------------------------------------------------------------
"""Usage: plots.py RECORD OUTDIR

Reads the frequency and step responses that benches/records/response.sp
wrote under RECORD/CORNER/ and draws doc/response.png and doc/step.png.
Every corner of the record must be there.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = {"ten": "10 MHz range", "one": "1 MHz range"}
SPANS = {"ten": (0.9, 1.6), "one": (0.8, 4.0)}


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise ValueError(f"{path}: expected two columns of data")
    return data[:, 0], data[:, 1]


def response(record, outdir):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (name, title) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            frequency, gain = load(record / corner / f"response_{name}.dat")
            axis.semilogx(frequency, gain, label=corner, linewidth=1)
        axis.axhline(-3, color="grey", linewidth=0.5, linestyle=":")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Frequency (Hz)", fontsize=8)
        axis.set_ylim(-60, 3)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Gain (dB)", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(outdir / "response.png", dpi=100)


def step(record, outdir):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, (name, title) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            time, level = load(record / corner / f"step_{name}.dat")
            axis.plot(time * 1e6, level - level[0], label=corner, linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlim(*SPANS[name])
        axis.set_xlabel("Time (us), 1 V step at 1 us", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("OUT change (V)", fontsize=8)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(outdir / "step.png", dpi=100)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    record, outdir = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    try:
        response(record, outdir)
        step(record, outdir)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
