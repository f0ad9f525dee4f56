# ---------------------------------------------------------------------------
# test_thd.py    tests of the THD post-processor
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "thd.py"
FIGURE = re.compile(r"^thd10_db = (-?\d+\.\d+)$")


def write_record(path, harmonics, periods=4.0, fundamental=100e3, step=5e-9,
                 offset=1.65, phase=0.3, start=20e-6):
    count = int(round(periods / fundamental / step)) + 1
    time = start + step * np.arange(count)
    angle = 2 * np.pi * fundamental * time + phase
    value = offset + 1.2 * np.sin(angle)
    for order, relative in harmonics.items():
        value += 1.2 * relative * np.sin(order * angle + 0.7 * order)
    np.savetxt(path, np.column_stack([time, value]), fmt="%.12e")
    return path


def expected_db(harmonics):
    return 10 * math.log10(sum(level ** 2 for level in harmonics.values()))


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def figure(result):
    assert result.returncode == 0, result.stderr
    match = FIGURE.match(result.stdout.strip())
    assert match, result.stdout
    return float(match.group(1))


# known distortion
@pytest.mark.parametrize("harmonics", [
    {2: 0.008, 3: 0.006},
    {2: 0.0006, 3: 0.0008},
    {11: 10 ** (-50 / 20)},
])
def test_known_thd(tmp_path, harmonics):
    record = write_record(tmp_path / "thd.dat", harmonics)
    assert figure(run(record)) == pytest.approx(expected_db(harmonics), abs=0.5)


def test_twelfth_harmonic_is_left_out(tmp_path):
    record = write_record(tmp_path / "thd.dat", {2: 1e-4, 12: 0.01})
    assert figure(run(record)) == pytest.approx(-80, abs=0.5)


def test_given_fundamental(tmp_path):
    harmonics = {2: 0.008, 3: 0.006}
    record = write_record(tmp_path / "thd.dat", harmonics)
    result = run(record, "--fundamental", "100e3")
    assert figure(result) == pytest.approx(-40, abs=0.5)


# records that do not hold whole periods
@pytest.mark.parametrize("periods", [4.37, 5.8])
def test_non_integer_periods(tmp_path, periods):
    harmonics = {2: 0.0008, 3: 0.0006}
    record = write_record(tmp_path / "thd.dat", harmonics, periods=periods, phase=1.1)
    assert figure(run(record)) == pytest.approx(-60, abs=0.5)


def test_default_path_from_run_folder(tmp_path):
    write_record(tmp_path / "thd.dat", {3: 0.01})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figure(run(environment=environment)) == pytest.approx(-40, abs=0.5)


# bad input prints no figure
def check_refused(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "error" in result.stderr


def test_missing_file(tmp_path):
    check_refused(run(tmp_path / "absent.dat"))


def test_garbled_file(tmp_path):
    record = tmp_path / "thd.dat"
    record.write_text("Error: no such vector out\n 2.0e-05 1.65\n")
    check_refused(run(record))


def test_truncated_file(tmp_path):
    record = write_record(tmp_path / "thd.dat", {2: 0.01})
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:10]) + "\n")
    check_refused(run(record))


def test_empty_file(tmp_path):
    record = tmp_path / "thd.dat"
    record.write_text("")
    check_refused(run(record))


def test_no_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    check_refused(run(environment=environment))
