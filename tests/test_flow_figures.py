# ---------------------------------------------------------------------------
# test_flow_figures.py    tests of the flow's slack and DRC counts
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.tcl"
CASES = ROOT / "tests" / "cases"


def tcl(command, folder):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not installed"
    script = folder / "figure.tcl"
    script.write_text(f"source {{{FIGURES}}}\nputs [{command}]\n")
    return subprocess.run([tclsh, str(script)], capture_output=True, text=True)


def value(command, folder):
    result = tcl(command, folder)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


# DRC report

def test_drc_count_of_a_report_with_three(tmp_path):
    assert value(f"count_drc {{{CASES / 'check_drc_three.rpt'}}}", tmp_path) == "3"


def test_drc_count_of_an_empty_report(tmp_path):
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert value(f"count_drc {{{empty}}}", tmp_path) == "0"


def test_drc_count_of_a_missing_report_fails(tmp_path):
    assert tcl(f"count_drc {{{tmp_path / 'none.rpt'}}}", tmp_path).returncode != 0


# worst slack

@pytest.mark.parametrize("pairs", [
    "{{slow setup} 14.9} {{fast hold} -0.25}",
    "{{fast hold} -0.25} {{slow setup} 14.9}",
])
def test_worst_slack_in_either_order(pairs, tmp_path):
    assert float(value(f"worst_slack {{{pairs}}} 20.0", tmp_path)) == -0.25


def test_worst_slack_of_equal_magnitudes_keeps_the_sign(tmp_path):
    assert float(value("worst_slack {{a 0.5} {b -0.5}} 20.0", tmp_path)) == -0.5


@pytest.mark.parametrize("pairs", [
    "{{slow setup} 1e+30}",
    "{{slow setup} 20.0}",
    "{{slow setup} NaN}",
    "{{slow setup} garbled}",
    "{{slow setup}}",
    "",
])
def test_worst_slack_without_a_timed_path_fails(pairs, tmp_path):
    assert tcl(f"worst_slack {{{pairs}}} 20.0", tmp_path).returncode != 0
