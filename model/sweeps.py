# ---------------------------------------------------------------------------
# sweeps.py    long records of the model, outside the sign-off
# ---------------------------------------------------------------------------
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench
from .distortion import Distortion, follower_from_run
from .records import RecordError, read_figures, read_table
from .section import integrate_noise

FOLLOWER_DECK = bench.ROOT / "benches" / "model" / "ccii_follower.sp"
THD_DECK = bench.ROOT / "benches" / "model" / "thd_point.sp"
NOISE_DECK = bench.ROOT / "benches" / "model" / "noise_spectrum.sp"

AMPLITUDES = np.round(np.arange(0.1, 1.351, 0.05), 3)
TONE = 100e3
FREQUENCIES = {"10": np.logspace(4, np.log10(3e6), 25), "1": np.logspace(4, np.log10(300e3), 15)}

# transistor points: range, amplitude in V, frequency in Hz
POINTS = (("10", 0.3, 100e3), ("10", 0.6, 100e3), ("10", 1.2, 100e3),
          ("10", 1.2, 1e6), ("1", 1.2, 100e3))
SETTLE = 20e-6
PERIODS = 4
SAMPLES = 2000
MAX_STEP = 5e-9
LEVEL_STEP = 0.1
WORKERS = 2


# ===========================================================================
# Model runs
# ===========================================================================

def model_folder(out):
    return Path(out) / "model"


def run_model(out, corner):
    folder = model_folder(out)
    results = bench.evaluate(folder, corner, noise=True)
    currents = bench.bias_currents(read_figures(folder / "network" / "run.log"),
                                   bench.netlist.flatten(bench.TOP.read_text(),
                                                         bench.cell_text(corner)))
    includes = bench.corner_lines(corner, False)
    bench.prepare(folder / "follower", includes + bench.bias_lines(currents))
    bench.simulate(folder / "follower", FOLLOWER_DECK)
    bench.report(results)
    return results


def level_codes(corner):
    """Levels of the fine model in millivolts, 0.3 V to VDD - 0.3 V."""
    top = bench.corner_supply(corner) - 0.3
    return [int(round(value * 1000)) for value in np.arange(0.3, top + 1e-6, LEVEL_STEP)]


def run_levels(out, corner):
    """The network and port runs again at every level of the fine model."""
    folder = Path(out) / "levels"
    topology = bench.netlist.flatten(bench.TOP.read_text(), bench.cell_text(corner))
    currents = bench.bias_currents(read_figures(model_folder(out) / "network" / "run.log"),
                                   topology)
    codes = " ".join(str(code) for code in level_codes(corner))
    includes = bench.corner_lines(corner, False)

    text, _ = bench.netlist.network_deck(topology, source=bench.TOP.name,
                                         levels=level_codes(corner))
    bench.prepare(folder / "network", includes)
    (folder / "network" / "network.sp").write_text(text)
    bench.simulate(folder / "network", folder / "network" / "network.sp")

    deck = bench.PORT_DECK.read_text()
    if "  foreach lev 0 1 2\n" not in deck:
        raise RecordError(f"{bench.PORT_DECK} has no level loop to widen")
    bench.prepare(folder / "ports", includes + bench.bias_lines(currents))
    (folder / "ports" / "ccii_port.sp").write_text(deck.replace("  foreach lev 0 1 2\n",
                                                                f"  foreach lev {codes}\n"))
    bench.simulate(folder / "ports", folder / "ports" / "ccii_port.sp")
    print(f"levels: {len(level_codes(corner))} from 0.3 V, {LEVEL_STEP} V apart, in {folder}")


def distortion_models(out, corner):
    """Distortion of each range from the fine model's levels."""
    folder = Path(out) / "levels"
    topology = bench.netlist.flatten(bench.TOP.read_text(), bench.cell_text(corner))
    _, driven = bench.netlist.network_deck(topology)
    temperature = bench.corner_temperature(corner)
    centre = bench.corner_supply(corner) / 2
    models = {}
    for key, name, _ in bench.RANGES:
        filters = {code / 1000: bench.build_filter(folder, f"r{key}l{code}", topology, driven,
                                                   temperature)
                   for code in level_codes(corner)}
        follower = follower_from_run(model_folder(out) / "follower", key)
        models[name] = Distortion(filters, follower, centre)
    return models


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# ===========================================================================
# THD
# ===========================================================================

def model_thd(out, corner):
    models = distortion_models(out, corner)
    rows = []
    for name, model in models.items():
        for amplitude in AMPLITUDES:
            result = model.thd_db(amplitude, TONE)
            rows.append([name, f"{amplitude:.3f}", f"{TONE:.6g}", f"{result['total']:.2f}",
                         f"{result['static']:.2f}", f"{result['dynamic']:.2f}"])
        for frequency in FREQUENCIES[name]:
            result = model.thd_db(1.2, frequency)
            rows.append([name, "1.200", f"{frequency:.6g}", f"{result['total']:.2f}",
                         f"{result['static']:.2f}", f"{result['dynamic']:.2f}"])
    path = Path(out) / "thd_model.csv"
    write_csv(path, ["range_mhz", "amplitude_v", "frequency_hz", "thd_db", "static_db",
                     "dynamic_db"], rows)
    for row in rows:
        print(f"case range {row[0]} amplitude {row[1]} V frequency {float(row[2]):.4g} Hz")
        print(f"model_thd_db = {row[3]}")
        print(f"model_static_db = {row[4]}")
        print(f"model_dynamic_db = {row[5]}")
    return rows


def thd_point(out, corner, point):
    name, amplitude, frequency = point
    folder = Path(out) / "thd" / f"r{name}_a{amplitude:g}_f{frequency:g}"
    step = min(PERIODS / (frequency * SAMPLES), MAX_STEP)
    fast = 1 if name == "10" else 0
    lines = (f".param amp={amplitude} freq={frequency:g} fast={fast}\n"
             f".csparam tstep={step:g} tstart={SETTLE:g} tstop={SETTLE + PERIODS / frequency:g}\n")
    bench.prepare(folder, bench.corner_lines(corner, False) + lines)
    bench.simulate(folder, THD_DECK)
    result = subprocess.run([sys.executable, str(bench.ROOT / "tools" / "thd.py"),
                             str(folder / "thd.dat"), "--fundamental", f"{frequency:g}",
                             "--name", "thd_db"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"thd.py: {result.stderr.strip()}")
    value = result.stdout.strip().split("=")[-1]
    return float(value)


def check_thd(out, corner):
    models = distortion_models(out, corner)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        measured = list(pool.map(lambda point: thd_point(out, corner, point), POINTS))
    rows = []
    for (name, amplitude, frequency), value in zip(POINTS, measured):
        result = models[name].thd_db(amplitude, frequency)
        rows.append([name, f"{amplitude:.3f}", f"{frequency:.6g}", f"{value:.2f}",
                     f"{result['total']:.2f}", f"{result['static']:.2f}",
                     f"{result['dynamic']:.2f}"])
        print(f"case range {name} amplitude {amplitude} V frequency {frequency:.4g} Hz")
        print(f"ngspice_thd_db = {value:.2f}")
        print(f"model_thd_db = {result['total']:.2f}")
        print(f"model_static_db = {result['static']:.2f}")
        print(f"model_dynamic_db = {result['dynamic']:.2f}")
    write_csv(Path(out) / "thd_check.csv",
              ["range_mhz", "amplitude_v", "frequency_hz", "ngspice_thd_db", "model_thd_db",
               "static_db", "dynamic_db"], rows)
    return rows


# ===========================================================================
# Noise
# ===========================================================================

def check_noise(out, corner):
    folder = Path(out) / "noise"
    bench.prepare(folder, bench.corner_lines(corner, False))
    bench.simulate(folder, NOISE_DECK)
    figures = read_figures(folder / "run.log").get("mid", {})
    if "vn10_uv" not in figures:
        raise RecordError("the noise record printed no vn10_uv")
    frequency, record = read_table(folder / "noise.dat", ["onoise_spectrum"])
    measured = record["onoise_spectrum"] ** 2

    results = bench.load(model_folder(out), corner, noise=True)
    entry = next(item for item in results if item["range"] == "10" and item["level"] == "mid")
    model_frequency, density, shares = entry["noise"]
    keep = frequency <= model_frequency[-1] * (1 + 1e-9)
    frequency, measured = frequency[keep], measured[keep]
    index = [int(np.argmin(np.abs(model_frequency - value))) for value in frequency]
    if np.max(np.abs(model_frequency[index] / frequency - 1)) > 1e-6:
        raise RecordError("the model's noise grid does not hold the record's frequencies")
    names = sorted(shares)
    rows = []
    for number, value in enumerate(frequency):
        rows.append([f"{value:.6g}", f"{np.sqrt(measured[number]):.4e}",
                     f"{np.sqrt(density[index[number]]):.4e}"]
                    + [f"{np.sqrt(shares[name][index[number]]):.4e}" for name in names])
    write_csv(Path(out) / "noise.csv", ["frequency_hz", "ngspice_v_rthz", "model_v_rthz"]
              + [f"{name}_v_rthz" for name in names], rows)
    print("case 10 MHz range, VDD/2, 1 kHz to 100 MHz")
    print(f"ngspice_vn_uv = {figures['vn10_uv']:.2f}")
    print(f"ngspice_vn_integrated_uv = {integrate_noise(frequency, measured) * 1e6:.2f}")
    print(f"model_vn_uv = {integrate_noise(model_frequency, density) * 1e6:.2f}")
    for name in names:
        print(f"model_vn_{name}_uv = {integrate_noise(model_frequency, shares[name]) * 1e6:.2f}")
    return rows


# ===========================================================================
# Command line
# ===========================================================================

STEPS = {"model": run_model, "levels": run_levels, "thd": model_thd, "check": check_thd,
         "noise": check_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the filter model")
    parser.add_argument("step", choices=sorted(STEPS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(bench.ROOT / "build" / "model" / "records"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve() / arguments.corner
    try:
        STEPS[arguments.step](out, arguments.corner)
    except (bench.BenchError, RecordError, OSError, ValueError, KeyError, StopIteration) as error:
        print(f"sweeps: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    sys.exit(main())
