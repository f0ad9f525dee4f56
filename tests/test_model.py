# ---------------------------------------------------------------------------
# test_model.py    tests of the filter model and its bench
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, conveyor, netlist  # noqa: E402
from model.distortion import Distortion, Follower  # noqa: E402
from model.network import BOLTZMANN, KELVIN, Network, from_network_run  # noqa: E402
from model.records import RecordError, check_log, read_table  # noqa: E402
from model.response import Response  # noqa: E402
from model.section import SOURCE_OHM, Filter, ideal_sallen_key, integrate_noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
NODES = ["x1", "n1", "n2", "x2", "out"]
PINS = [{"Y": "in", "X": "x1", "Z": "x1"},
        {"Y": "n2", "X": "x2", "Z": "n1"},
        {"Y": "n2", "X": "out", "Z": "out"}]


# ===========================================================================
# Synthetic section
# ===========================================================================

def rc_network(rin, r2, c1, c2, c1p, nodes=NODES):
    """Admittance of Rin, R2 and the three grounded capacitors."""
    def matrix(s):
        y = np.zeros((s.size, 5, 5), dtype=complex)
        for first, second, conductance in ((0, 1, 1 / rin), (1, 2, 1 / r2)):
            y[:, first, first] += conductance
            y[:, second, second] += conductance
            y[:, first, second] -= conductance
            y[:, second, first] -= conductance
        y[:, 1, 1] += s * c1
        y[:, 2, 2] += s * c2
        y[:, 3, 3] += s * c1p
        return y

    entries = [[Response.from_function(lambda s, i=i, j=j: matrix(s)[:, i, j], 1.0, 1e10, 1000)
                for j in range(5)] for i in range(5)]
    return Network(nodes, entries)


def section(rin, r2, c1, c2, c1p=None, beta=1.0):
    feedback = conveyor.ideal()
    feedback.beta = Response.constant(beta)
    conveyors = [conveyor.ideal(), feedback, conveyor.ideal()]
    return Filter(rc_network(rin, r2, c1, c2, c1 if c1p is None else c1p), conveyors, PINS)


def analytic(frequency, rin, r2, c1, c2, c1p=None, beta=1.0):
    c1p = c1 if c1p is None else c1p
    s = 2j * np.pi * np.asarray(frequency)
    first = r2 * c2 + rin * c2 + rin * c1 - beta * rin * c1p
    return 1 / (1 + s * first + s ** 2 * rin * r2 * c1 * c2)


FREQUENCIES = np.array([10e3, 300e3, 2e6, 7e6, 20e6, 80e6])


# ===========================================================================
# Known answers
# ===========================================================================

def test_ideal_section_follows_the_textbook():
    rin, r2, c1, c2 = 1.94e3, 7.25e3, 6e-12, 1.94e-12
    model = section(rin, r2, c1, c2)
    expected = analytic(FREQUENCIES, rin, r2, c1, c2)
    assert np.allclose(model.transfer(FREQUENCIES), expected, rtol=1e-5, atol=0)

    # f0 and Q of the architecture, section 1
    x = r2 / rin
    y = c1 / c2
    values = model.passives(1e6)
    assert values["f0"] == pytest.approx(1 / (2 * math.pi * math.sqrt(rin * r2 * c1 * c2)), rel=1e-6)
    assert values["q"] == pytest.approx(math.sqrt(x * y) / (1 + x), rel=1e-6)
    assert values["rin"] == pytest.approx(rin, rel=1e-6)
    assert values["r2"] == pytest.approx(r2, rel=1e-6)
    assert values["c1"] == pytest.approx(c1, rel=1e-6)
    assert values["c2"] == pytest.approx(c2, rel=1e-6)


def test_butterworth_cutoff_is_the_3db_point():
    rin = r2 = 10e3
    c2 = 4e-12
    c1 = 2 * c2
    f0 = 1 / (2 * math.pi * math.sqrt(rin * r2 * c1 * c2))
    model = section(rin, r2, c1, c2)
    assert ideal_sallen_key(rin, r2, c1, c2)["q"] == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    expected = f0 * (10 ** 0.3 - 1) ** 0.25
    assert model.cutoff(f0 / 100) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("beta", [0.5, 1.5])
def test_current_gain_and_unequal_c1p(beta):
    rin, r2, c1, c2, c1p = 2e3, 7e3, 6e-12, 2e-12, 4.5e-12
    model = section(rin, r2, c1, c2, c1p, beta)
    expected = analytic(FREQUENCIES, rin, r2, c1, c2, c1p, beta)
    assert np.allclose(model.transfer(FREQUENCIES), expected, rtol=1e-5, atol=0)

    assert model.passives(1e6)["c1"] == pytest.approx(beta * c1p, rel=1e-6)

    # a Z current of the wrong sign or twice the size gives another section
    for wrong in (-beta, 2 * beta):
        other = analytic(FREQUENCIES, rin, r2, c1, c2, c1p, wrong)
        assert not np.allclose(model.transfer(FREQUENCIES), other, rtol=1e-3, atol=0)


def test_ideal_formula_in_both_orders():
    first = ideal_sallen_key(1e3, 2e3, 3e-12, 1e-12)
    second = ideal_sallen_key(2e3, 1e3, 1e-12, 3e-12)
    assert first["f0"] == pytest.approx(second["f0"], rel=1e-12)
    assert first["q"] == pytest.approx(math.sqrt(6) / 3, rel=1e-12)
    assert second["q"] == pytest.approx(math.sqrt(1 / 6) / 1.5, rel=1e-12)


def test_rc_noise_integrates_to_the_closed_form():
    resistance, capacitance, temperature = 10e3, 15.9e-12, 27.0

    def matrix(s):
        y = np.zeros((s.size, 2, 2), dtype=complex)
        y[:, 0, 0] = 1 / resistance
        y[:, 0, 1] = y[:, 1, 0] = -1 / resistance
        y[:, 1, 1] = 1 / resistance + s * capacitance
        return y

    entries = [[Response.from_function(lambda s, i=i, j=j: matrix(s)[:, i, j], 1.0, 1e10, 1000)
                for j in range(2)] for i in range(2)]
    network = Network(["x1", "n1"], entries, temperature)
    followers = []
    for _ in range(2):
        item = conveyor.ideal()
        item.e_n = Response.constant(0.0)
        item.i_z = Response.constant(0.0)
        followers.append(item)
    pins = [{"Y": "in", "X": "x1", "Z": "x1"}, {"Y": "n1", "X": "out", "Z": "out"}]
    model = Filter(network, followers, pins)

    frequency = np.logspace(3, 8, 1001)
    density, shares = model.noise_density(frequency, temperature)
    kt = BOLTZMANN * (temperature + KELVIN)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    # Rin and the bench's 50 Ohm source both reach n1 through the same pole
    spread = math.atan(1e8 / pole) - math.atan(1e3 / pole)
    expected = 4 * kt * (resistance + SOURCE_OHM) * pole * spread
    assert integrate_noise(frequency, density) == pytest.approx(math.sqrt(expected), rel=1e-3)
    assert shares["network"].max() > 100 * shares["source"].max()


# ===========================================================================
# Distortion
# ===========================================================================

CENTRE = 1.65


def follower(curvature):
    level = np.linspace(0.2, 3.1, 300)
    return Follower(level, level + curvature * (level - CENTRE) ** 2)


def test_static_part_of_two_square_law_followers():
    # two followers in a row double the second harmonic of one: HD2 = k A
    filters = {level: section(10e3, 10e3, 8e-12, 4e-12) for level in (0.3, CENTRE, 3.0)}
    model = Distortion(filters, follower(1e-3), CENTRE)
    result = model.thd_db(1.0, 1e3)
    assert result["static"] == pytest.approx(20 * math.log10(1e-3), abs=0.05)
    assert result["dynamic"] < -150


def test_dynamic_part_of_a_level_dependent_section():
    # Im H linear in the level: HD2 = A q1 / 2 against the fundamental
    filters = {0.3: section(9e3, 10e3, 8e-12, 4e-12),
               CENTRE: section(10e3, 10e3, 8e-12, 4e-12),
               3.0: section(11e3, 10e3, 8e-12, 4e-12)}
    model = Distortion(filters, follower(0.0), CENTRE)
    amplitude, tone = 1.2, 100e3
    quadrature = [np.imag(filters[level].transfer(tone)[0]) for level in (0.3, CENTRE, 3.0)]
    slope = np.polyfit([0.3, CENTRE, 3.0], quadrature, 2)
    q1 = np.polyval(np.polyder(slope), CENTRE)
    q2 = slope[0]
    fundamental = amplitude * abs(filters[CENTRE].transfer(tone)[0])
    second = amplitude ** 2 * abs(q1) / 2
    third = amplitude ** 3 * abs(q2) / 4
    expected = 10 * math.log10((second ** 2 + third ** 2) / fundamental ** 2)
    assert model.thd_db(amplitude, tone)["dynamic"] == pytest.approx(expected, abs=0.2)


def test_tone_beyond_the_modelled_levels_fails():
    filters = {level: section(10e3, 10e3, 8e-12, 4e-12) for level in (0.3, CENTRE, 3.0)}
    with pytest.raises(RecordError):
        Distortion(filters, follower(0.0), CENTRE).thd_db(1.5, 1e3)


# ===========================================================================
# Picks
# ===========================================================================

@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_in_either_order(values, expected):
    assert bench.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])


class Curve(Filter):
    """A filter whose gain is given directly, for the crossing search."""

    def __init__(self, gain):
        self.curve = gain

    def gain_db(self, frequency):
        return self.curve(np.atleast_1d(np.asarray(frequency, dtype=float)))


def rolloff(frequency, corner):
    return -10 * np.log10(1 + (frequency / corner) ** 4)


@pytest.mark.parametrize("dip, expected", [(1e6, 1e6), (None, 5e6)])
def test_cutoff_takes_the_first_crossing(dip, expected):
    def gain(frequency):
        value = rolloff(frequency, 5e6 / (10 ** 0.3 - 1) ** 0.25)
        if dip is not None:
            value = value - 6 * ((frequency > dip) & (frequency < 1.5 * dip))
        return value

    found = Curve(gain).cutoff(1e5)
    assert found == pytest.approx(expected, rel=1e-3 if dip is None else 1e-9)


def test_no_crossing_fails():
    with pytest.raises(RecordError):
        Curve(lambda frequency: np.zeros_like(frequency)).cutoff(1e5)


# ===========================================================================
# Netlist of the network
# ===========================================================================

CELLS = (CASES / "model_cells.spice").read_text()


def test_top_level_loses_its_conveyors():
    topology = netlist.flatten((ROOT / "top" / "aafilter.spice").read_text(), CELLS)
    pins = [item.pins for item in topology.conveyors]
    assert [(p["Y"], p["X"], p["Z"]) for p in pins] == [
        ("in", "x1", "x1"), ("xcore_n2", "x2", "n1"), ("xcore_n2", "out", "out")]
    assert all(model != "ccii" for _, _, model, _ in topology.elements)
    assert topology.x_nodes() == {"x1", "x2", "out"}


def test_untied_xs_fails():
    top = (CASES / "model_top.spice").read_text().replace(
        "X1 X1 X2 X2 OUT N1 N1 aafilter_core", "X1 XS1 X2 X2 OUT N1 N1 aafilter_core")
    with pytest.raises(RecordError, match="XS"):
        netlist.flatten(top, CELLS)


def test_missing_conveyor_cell_fails():
    cells = CELLS.replace(".subckt ccii ", ".subckt other ")
    with pytest.raises(RecordError, match="ccii"):
        netlist.flatten((CASES / "model_top.spice").read_text(), cells)


# ===========================================================================
# Whole bench on the behavioural section
# ===========================================================================

RIN, R2, C1, C2 = 10e3, 10e3, 8e-12, 4e-12


def run_bench(folder, beta=1.0):
    header = folder / "header.spice"
    header.write_text(
        ".param vdd=3.3 vddl=1.2\n"
        f".param rin={RIN} r2={R2} c1={C1} c1p={C1} c2={C2}\n"
        f".param ccii_rx=1m ccii_beta={beta} ccii_rz=1t\n")
    environment = {"SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(CASES / "model_cells.spice")}
    saved = {key: os.environ.get(key) for key in environment}
    os.environ.update(environment)
    try:
        return bench.evaluate(folder / "run", None, temperature=27.0,
                              top=CASES / "model_top.spice")
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, run_bench(folder)


def test_bench_matches_the_simulated_section(bench_run):
    _, results = bench_run
    expected = 1 / (2 * math.pi * math.sqrt(RIN * R2 * C1 * C2)) * (10 ** 0.3 - 1) ** 0.25
    assert len(results) == 6
    for entry in results:
        assert entry["model_fc"] == pytest.approx(expected, rel=1e-5)
        assert abs(entry["error_pct"]) < 0.02
        assert entry["section"]["rin"] == pytest.approx(RIN, rel=1e-6)
        assert entry["section"]["c2"] == pytest.approx(C2, rel=1e-6)
        assert entry["section"]["q"] == pytest.approx(1 / math.sqrt(2), rel=1e-5)


def test_bench_follows_a_halved_current_gain(tmp_path):
    results = run_bench(tmp_path, beta=0.5)

    def gain(frequency):
        return 20 * np.log10(np.abs(analytic(frequency, RIN, R2, C1, C2, beta=0.5)))

    for entry in results:
        reference = 100e3 if entry["range"] == "10" else 10e3
        target = gain(reference) - 3
        expected = brentq(lambda frequency: gain(frequency) - target, reference, 1000 * reference)
        assert entry["model_fc"] == pytest.approx(expected, rel=1e-5)
        assert abs(entry["error_pct"]) < 0.02


# ===========================================================================
# Missing and garbled block runs
# ===========================================================================

def copy_run(bench_run, tmp_path):
    folder, _ = bench_run
    target = tmp_path / "run"
    shutil.copytree(folder / "run", target)
    return target


def test_missing_port_record_fails(bench_run, tmp_path):
    run = copy_run(bench_run, tmp_path)
    (run / "ports" / "port_r1l1_x.dat").unlink()
    with pytest.raises(RecordError, match="no record"):
        conveyor.from_port_run(run / "ports", "r1l1")


def test_garbled_network_record_fails(bench_run, tmp_path):
    run = copy_run(bench_run, tmp_path)
    record = run / "network" / "net_r1l1_n1.dat"
    lines = record.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    record.write_text("\n".join(lines) + "\n")
    nodes = ["x1", "xcore_n2", "x2", "n1"]
    with pytest.raises(RecordError, match="text"):
        from_network_run(run / "network", "r1l1", nodes)


def test_missing_column_fails(tmp_path):
    record = tmp_path / "port.dat"
    record.write_text(" frequency  v(x)  v(x)\n 1e3 1 0\n 2e3 1 0\n 3e3 1 0\n")
    with pytest.raises(RecordError, match="i\\(vz\\)"):
        read_table(record, ["v(x)", "i(vz)"])


def test_transient_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(RecordError, match="transient"):
        check_log(log)


def test_bench_without_netlist_exits_nonzero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n")
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "cutoff_err_pct" not in result.stdout
    assert "error" in result.stderr
