#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py    THD of a sine record written by wrdata
# ---------------------------------------------------------------------------
"""Print the THD of a sampled sine as "thd10_db = dB".

Reads the given wrdata record (time, value), or thd.dat in $SIGNOFF_DIR.
"""

import argparse
import math
import os
import sys

# One BLAS thread: the fits are small and sign-off runs many decks at once.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

MIN_SAMPLES = 64


class RecordError(Exception):
    pass


def read_record(path):
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    times = []
    values = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise RecordError(f"{path}:{number}: expected time and value")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number") from None
    time = np.asarray(times)
    value = np.asarray(values)
    if time.size < MIN_SAMPLES:
        raise RecordError(f"{path}: {time.size} samples, at least {MIN_SAMPLES} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError(f"{path}: record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, value


def fit(time, value, frequency, harmonics):
    """Least-squares amplitudes of DC and harmonics 1..harmonics."""
    phase = 2 * np.pi * frequency * (time - time[0])
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        columns.append(np.cos(order * phase))
        columns.append(np.sin(order * phase))
    basis = np.column_stack(columns)
    coefficients = np.linalg.solve(basis.T @ basis, basis.T @ value)
    residual = value - basis @ coefficients
    amplitude = np.hypot(coefficients[1::2], coefficients[2::2])
    return amplitude, float(residual @ residual)


def golden_search(cost, low, high, iterations=40):
    ratio = (math.sqrt(5) - 1) / 2
    inner_low = high - ratio * (high - low)
    inner_high = low + ratio * (high - low)
    cost_low = cost(inner_low)
    cost_high = cost(inner_high)
    for _ in range(iterations):
        if cost_low < cost_high:
            high, inner_high, cost_high = inner_high, inner_low, cost_low
            inner_low = high - ratio * (high - low)
            cost_low = cost(inner_low)
        else:
            low, inner_low, cost_low = inner_low, inner_high, cost_high
            inner_high = low + ratio * (high - low)
            cost_high = cost(inner_high)
    return (low + high) / 2


def fit_order(fundamental, step, harmonics):
    """Harmonics fitted: twice those summed, up to the Nyquist frequency."""
    return max(harmonics, min(2 * harmonics, int(0.5 / (step * fundamental))))


def find_fundamental(time, value, harmonics):
    span = time[-1] - time[0]
    step = span / (time.size - 1)

    # peak of a zero-padded, windowed spectrum
    signal = (value - value.mean()) * np.hanning(value.size)
    padded = 8 * value.size
    spectrum = np.abs(np.fft.rfft(signal, padded))
    spectrum[0] = 0.0
    coarse = np.argmax(spectrum) / (padded * step)
    if coarse * span < 0.5:
        raise RecordError("no fundamental in the record")

    # single tone within one bin
    single = golden_search(lambda frequency: fit(time, value, frequency, 1)[1],
                           max(coarse - 1 / span, 0.5 / span), coarse + 1 / span)

    # Refine with every harmonic in the model, because a strong harmonic left
    # out of the fit pulls the single-tone estimate off by parts per million.
    order = fit_order(single, step, harmonics)
    width = 0.5 / (span * order)
    return golden_search(lambda frequency: fit(time, value, frequency, order)[1],
                         single - width, single + width)


def thd_db(time, value, fundamental=None, harmonics=11):
    step = (time[-1] - time[0]) / (time.size - 1)
    if fundamental is None:
        fundamental = find_fundamental(time, value, harmonics)
    if harmonics * fundamental > 0.5 / step:
        raise RecordError(f"harmonic {harmonics} lies above the Nyquist frequency")

    # last whole number of periods, without the sample that repeats the first
    periods = math.floor((time[-1] - time[0]) * fundamental * (1 + 1e-9))
    if periods < 1:
        raise RecordError("record is shorter than one period")
    keep = time > time[-1] - periods / fundamental + 0.5 * step
    time, value = time[keep], value[keep]

    amplitude, _ = fit(time, value, fundamental, fit_order(fundamental, step, harmonics))
    if amplitude[0] <= 0:
        raise RecordError("fundamental has no amplitude")
    distortion = np.sum(amplitude[1:harmonics] ** 2)
    if distortion <= 0:
        return -400.0
    return 10 * math.log10(distortion / amplitude[0] ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of a wrdata sine record")
    parser.add_argument("record", nargs="?", help="default: $SIGNOFF_DIR/thd.dat")
    parser.add_argument("--fundamental", type=float, help="Hz; found from the record if left out")
    parser.add_argument("--harmonics", type=int, default=11, help="highest harmonic (default 11)")
    parser.add_argument("--name", default="thd10_db", help="figure name (default thd10_db)")
    arguments = parser.parse_args(argv)

    path = arguments.record
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("thd.py: error: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "thd.dat")
    if arguments.harmonics < 2:
        print("thd.py: error: --harmonics must be 2 or more", file=sys.stderr)
        return 2

    try:
        time, value = read_record(path)
        result = thd_db(time, value, arguments.fundamental, arguments.harmonics)
    except (RecordError, OSError, np.linalg.LinAlgError) as error:
        print(f"thd.py: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
