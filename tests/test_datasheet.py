# ---------------------------------------------------------------------------
# test_datasheet.py    tests of the characteristics table
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "datasheet.py"
CASES = ROOT / "tests" / "cases" / "datasheet"


def run(values, tmp_path):
    page = tmp_path / "page.md"
    shutil.copy(CASES / "page.md", page)
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "limits.toml"), str(CASES / values),
                             "the test run", str(page)], capture_output=True, text=True)
    return result, page.read_text()


def row(text, parameter):
    line = next(line for line in text.splitlines() if line.startswith(f"| {parameter} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


# the worst value is the one nearest its limit, in either order of the values
@pytest.mark.parametrize("values", ["rising.csv", "falling.csv"])
def test_worst_and_margin(values, tmp_path):
    result, text = run(values, tmp_path)
    assert result.returncode == 0, result.stderr
    window = row(text, "level window")
    assert window[3:7] == ["-4", "-13", "ff_hot", "2"]
    ceiling = row(text, "time ceiling")
    assert ceiling[3:7] == ["200", "310", "ss_cold", "-10"]
    assert "old table" not in text
    assert "the test run" in text


@pytest.mark.parametrize("values", ["garbled.csv", "noheader.csv", "absent.csv"])
def test_bad_values_fail(values, tmp_path):
    result, text = run(values, tmp_path)
    assert result.returncode == 2
    assert "old table" in text
