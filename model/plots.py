# ---------------------------------------------------------------------------
# plots.py    pictures of the model's long records
# ---------------------------------------------------------------------------
# Both pictures are model output, drawn from the records that
# `make model-records` writes under build/model/records/tt with the
# extracted ccii. Their transistor points come from the same records
# (thd_point.sp and noise_spectrum.sp on the whole filter).
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "model" / "records" / "tt"
TONE = 100e3


def read_rows(path):
    if not path.is_file():
        raise FileNotFoundError(f"no {path}: run make model-records first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def figure():
    plot, axes = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return plot, axes


def thd_plot(records, target):
    rows = read_rows(records / "thd_model.csv")
    checks = read_rows(records / "thd_check.csv")
    plot, axes = figure()
    for name, colour in (("10", "tab:blue"), ("1", "tab:orange")):
        points = [row for row in rows if row["range_mhz"] == name
                  and abs(float(row["frequency_hz"]) - TONE) < 1]
        amplitude = [2 * float(row["amplitude_v"]) for row in points]
        axes.plot(amplitude, [float(row["thd_db"]) for row in points], color=colour,
                  label=f"model, {name} MHz range")
        axes.plot(amplitude, [float(row["static_db"]) for row in points], color=colour,
                  linestyle=":", label=f"model, followers' DC part, {name} MHz range")
        measured = [row for row in checks if row["range_mhz"] == name
                    and abs(float(row["frequency_hz"]) - TONE) < 1]
        axes.plot([2 * float(row["amplitude_v"]) for row in measured],
                  [float(row["ngspice_thd_db"]) for row in measured], "o", color=colour,
                  markersize=4, label=f"transistors, {name} MHz range")
    axes.set_xlabel("input, Vpp (100 kHz about VDD/2)")
    axes.set_ylabel("THD, dB")
    axes.set_title("THD against amplitude, tt, model output", fontsize=10)
    axes.legend(fontsize=6, loc="lower right")
    plot.tight_layout()
    plot.savefig(target)
    plt.close(plot)


def noise_plot(records, target):
    rows = read_rows(records / "noise.csv")
    frequency = [float(row["frequency_hz"]) for row in rows]
    plot, axes = figure()
    axes.loglog(frequency, [float(row["ngspice_v_rthz"]) * 1e9 for row in rows],
                color="black", linewidth=2.0, alpha=0.4, label="transistors (.noise)")
    axes.loglog(frequency, [float(row["model_v_rthz"]) * 1e9 for row in rows],
                color="tab:blue", label="model, total")
    for name, colour in (("ccii3_voltage", "tab:green"), ("ccii2_current", "tab:red"),
                         ("network", "tab:purple")):
        axes.loglog(frequency, [float(row[f"{name}_v_rthz"]) * 1e9 for row in rows],
                    color=colour, linestyle="--", linewidth=0.8,
                    label=f"model, {name.replace('_', ' ')}")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("output noise, nV/rtHz")
    axes.set_title("Output noise, 10 MHz range, VDD/2, tt, model output", fontsize=10)
    axes.legend(fontsize=6, loc="lower left")
    plot.tight_layout()
    plot.savefig(target)
    plt.close(plot)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pictures of the model's records")
    parser.add_argument("--records", default=str(RECORDS))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    records = Path(arguments.records)
    doc = Path(arguments.doc)
    try:
        thd_plot(records, doc / "model_thd.png")
        noise_plot(records, doc / "model_noise.png")
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
