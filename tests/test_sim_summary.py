# ---------------------------------------------------------------------------
# test_sim_summary.py    tests of the make sim row summary
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "sim_summary.py"
CASES = "tests/cases/sim_summary"


def run(log, benches=("alpha", "beta"), pending="pending", config="config.toml"):
    return subprocess.run([sys.executable, str(SCRIPT), f"{CASES}/{config}", f"{CASES}/{pending}",
                           f"{CASES}/{log}", *benches], cwd=ROOT, capture_output=True, text=True)


def test_met_and_stretch_pass():
    result = run("met.log")
    assert result.returncode == 0, result.stdout
    assert "3 rows: 2 met, 0 missed and pending, 1 stretch missed" in result.stdout


def test_pending_miss_passes():
    result = run("pending_miss.log")
    assert result.returncode == 0, result.stdout
    assert "1 missed and pending" in result.stdout


# a row pending under another configuration's name does not cover this one
def test_miss_not_pending_fails():
    result = run("miss.log")
    assert result.returncode == 1, result.stdout
    assert "1 missed and not pending" in result.stdout


@pytest.mark.parametrize("log", ["unmeasured.log", "absent.log", "garbled.log"])
def test_unmeasured_absent_or_garbled_fails(log):
    assert run(log).returncode == 2


# rows of benches left out of the run are not asked for
def test_only_named_benches():
    result = run("absent.log", benches=("alpha",))
    assert result.returncode == 0, result.stdout
    assert "2 rows:" in result.stdout


# the project's own rows count, under the included limits
def test_own_row_missing_fails():
    assert run("met.log", benches=("alpha", "beta", "gamma")).returncode == 2


def test_missing_log_fails():
    assert run("nothing.log").returncode == 2
