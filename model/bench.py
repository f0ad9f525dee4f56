# ---------------------------------------------------------------------------
# bench.py    model bench: block runs, filter ac and the model's cutoff
# ---------------------------------------------------------------------------
import argparse
import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from . import conveyor as conveyor_module  # noqa: E402
from . import netlist, network as network_module  # noqa: E402
from .records import FIGURE, RecordError, check_log, read_figures  # noqa: E402
from .section import Filter, integrate_noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "aafilter.toml"
PORT_DECK = ROOT / "benches" / "model" / "ccii_port.sp"
AC_DECK = ROOT / "benches" / "ac.sp"
TOP = ROOT / "top" / "aafilter.spice"

# range key of the decks (fast = 1 is the 10 MHz range), its figure name
# and the ac bench's reference frequency, a hundredth of the cutoff
RANGES = (("1", "10", 100e3), ("0", "1", 10e3))
LEVELS = (("0", "low"), ("1", "mid"), ("2", "high"))
NOISE_BAND = (1e3, 100e6)


class BenchError(Exception):
    pass


# ===========================================================================
# Run folders
# ===========================================================================

def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def signoff_spice():
    with open(CONFIG, "rb") as handle:
        settings = tomllib.load(handle).get("spice", {})
    return settings.get("options", ""), settings.get("init", [])


def corner_lines(corner, noise, top=TOP):
    """Includes of a run: the sign-off's header and cells, or corner.py's."""
    options, _ = signoff_spice()
    if corner is None:
        header = os.environ.get("SIGNOFF_HEADER")
        cells = os.environ.get("SIGNOFF_NETLIST")
        if not header or not cells:
            raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
        for path in (header, cells):
            if not os.path.isfile(path):
                raise BenchError(f"no file {path}")
        text = f".include {header}\n.include {cells}\n.include {top}\n"
    else:
        extracted = ROOT / "build" / "pex" / "ccii.spice"
        if not extracted.is_file():
            raise BenchError(f"no {extracted}: run make layout")
        result = subprocess.run(
            [sys.executable, str(ROOT / "tools" / "corner.py"), corner, "--use", f"ccii={extracted}"],
            capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"corner.py: {result.stderr.strip()}")
        text = result.stdout + f".option {options}\n"
    return text + f".csparam noise_runs = {1 if noise else 0}\n"


def corner_value(corner, variable, column):
    """A corner's value from SIGNOFF_<VARIABLE>, or from tools/corner.py."""
    if corner is None:
        value = os.environ.get(f"SIGNOFF_{variable}")
        if value is None:
            raise BenchError(f"SIGNOFF_{variable} is not set")
        try:
            return float(value)
        except ValueError:
            raise BenchError(f"SIGNOFF_{variable} is {value}") from None
    spec = importlib.util.spec_from_file_location("corner_table", ROOT / "tools" / "corner.py")
    table = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(table)
    if corner not in table.CORNERS:
        raise BenchError(f"unknown corner {corner}")
    return float(table.CORNERS[corner][column])


def corner_temperature(corner):
    return corner_value(corner, "TEMP", 1)


def corner_supply(corner):
    return corner_value(corner, "VDD", 2)


def cell_text(corner):
    if corner is None:
        path = os.environ.get("SIGNOFF_NETLIST", "")
    else:
        path = str(ROOT / "build" / "pex" / "ccii.spice")
    if not os.path.isfile(path):
        raise BenchError(f"no cell netlist {path}")
    return Path(path).read_text(encoding="utf-8", errors="replace")


def prepare(folder, includes):
    """A run folder with the kit's and the sign-off's .spiceinit, and no old records."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.dat")) + list(folder.glob("run.log")):
        stale.unlink()
    _, init = signoff_spice()
    kit = kit_folder() / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BenchError(f"no {kit}")
    text = kit.read_text() + "\nset num_threads=1\n" + "".join(f"{line}\n" for line in init)
    (folder / ".spiceinit").write_text(text)
    (folder / "corner.spice").write_text(includes)


def simulate(folder, deck):
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode})")
    check_log(folder / "run.log")


# ===========================================================================
# Runs
# ===========================================================================

def run_network(folder, includes, corner, top=TOP, noise=False):
    topology = netlist.flatten(Path(top).read_text(), cell_text(corner))
    text, driven = netlist.network_deck(topology, source=Path(top).name, noise=noise)
    prepare(folder, includes)
    (folder / "network.sp").write_text(text)
    simulate(folder, folder / "network.sp")
    return topology, driven, read_figures(folder / "run.log")


def bias_currents(figures, topology):
    """Mean IB of the conveyors in each range, from the network run at mid level."""
    currents = {}
    for key, name, _ in RANGES:
        values = []
        case = figures.get(f"r{key}l1", {})
        for node in topology.bias_nodes():
            value = case.get(f"ib_{node}_ua")
            if value is None:
                raise BenchError(f"the network run printed no IB at {node} in range {name}")
            values.append(value)
        mean = sum(values) / len(values)
        if not mean > 0 or max(abs(value - mean) for value in values) > 0.01 * mean:
            raise BenchError(f"the conveyors' IB in range {name} spread beyond 1 %: {values}")
        currents[name] = mean
    return currents


def bias_lines(currents):
    """The conveyors' IB of each range as the .params of the ports run."""
    return "".join(f".param ib_r{name} = {value:.6g}u\n" for name, value in currents.items())


def run_ports(folder, includes, currents):
    prepare(folder, includes + bias_lines(currents))
    simulate(folder, PORT_DECK)
    return read_figures(folder / "run.log")


def run_ac(folder, includes):
    """benches/ac.sp on the same includes; its cutoffs by range and level."""
    prepare(folder, includes)
    deck = AC_DECK.read_text()
    pattern = re.compile(r"^\.include \$ROOT/top/aafilter\.spice$", re.MULTILINE)
    if not pattern.search(deck):
        raise BenchError(f"{AC_DECK} does not include the top level as expected")
    deck = pattern.sub(".include corner.spice", deck).replace("$ROOT", str(ROOT))
    (folder / "ac.sp").write_text(deck)
    simulate(folder, folder / "ac.sp")
    return read_ac(folder)


def read_ac(folder):
    check_log(folder / "run.log")
    found = {"fc10_mhz": [], "fc1_mhz": []}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(float(match.group(2)))
    cutoffs = {}
    for key, name, _ in RANGES:
        values = found[f"fc{name}_mhz"]
        if len(values) != len(LEVELS):
            raise BenchError(f"ac printed {len(values)} values of fc{name}_mhz, not {len(LEVELS)}")
        for (level, _), value in zip(LEVELS, values):
            if not value > 0:
                raise BenchError(f"ac found no cutoff in range {name} at level {level}")
            cutoffs[f"r{key}l{level}"] = value * 1e6
    return cutoffs


# ===========================================================================
# Model
# ===========================================================================

def build_filter(folder, case, topology, driven, temperature, noise=False):
    net = network_module.from_network_run(folder / "network", case, driven, temperature, noise)
    conveyors = []
    pins = []
    for number, item in enumerate(topology.conveyors, start=1):
        conveyors.append(conveyor_module.from_port_run(folder / "ports", case, f"ccii{number}", noise))
        pins.append(item.pins)
    return Filter(net, conveyors, pins, input_node="in", output_node="out")


def error_pct(model, measured):
    return 100 * (model - measured) / measured


def worst(values):
    """The value of largest magnitude; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick the worst of")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def evaluate(folder, corner, noise=False, temperature=None, top=TOP):
    """Simulate at one corner and compare the model with the transistors."""
    folder = Path(folder).resolve()
    includes = corner_lines(corner, noise, top)
    if temperature is None:
        temperature = corner_temperature(corner)

    topology, driven, network_figures = run_network(folder / "network", includes, corner, top, noise)
    port_figures = run_ports(folder / "ports", includes, bias_currents(network_figures, topology))
    cutoffs = run_ac(folder / "ac", includes)
    for key, _, _ in RANGES:
        for level, _ in LEVELS:
            if "ib_ua" not in port_figures.get(f"r{key}l{level}", {}):
                raise BenchError(f"the port run printed nothing for r{key}l{level}")
    return compare(folder, topology, driven, cutoffs, temperature, noise)


def load(folder, corner, noise=False, top=TOP):
    """The same comparison from the runs already in a folder of evaluate()."""
    folder = Path(folder).resolve()
    topology = netlist.flatten(Path(top).read_text(), cell_text(corner))
    _, driven = netlist.network_deck(topology)
    cutoffs = read_ac(folder / "ac")
    return compare(folder, topology, driven, cutoffs, corner_temperature(corner), noise)


def compare(folder, topology, driven, cutoffs, temperature, noise):
    results = []
    for key, name, reference in RANGES:
        for level, label in LEVELS:
            case = f"r{key}l{level}"
            model = build_filter(folder, case, topology, driven, temperature,
                                 noise and key == "1")
            cutoff = model.cutoff(reference)
            section = model.passives(10 * reference)
            entry = {
                "case": case, "range": name, "level": label,
                "ccii": model.conveyors[0].summary(reference, 10 * reference),
                "model_fc": cutoff, "ngspice_fc": cutoffs[case],
                "error_pct": error_pct(cutoff, cutoffs[case]),
                "q": section["q"], "f0": section["f0"], "section": section,
                "peaking_db": model.peaking_db(reference, cutoff),
                "gain": float(abs(model.transfer(reference)[0])),
                "filter": model,
            }
            if noise and key == "1":
                frequency = model.conveyors[0].e_n.frequency
                density, shares = model.noise_density(frequency, temperature)
                entry["noise_uv"] = integrate_noise(frequency, density, *NOISE_BAND) * 1e6
                entry["noise"] = (frequency, density, shares)
            results.append(entry)
    return results


# ===========================================================================
# Report
# ===========================================================================

def report(results, stream=sys.stdout):
    names = (("f0", "f0_mhz", 1e-6), ("q", "q", 1), ("rin", "rin_kohm", 1e-3),
             ("r2", "r2_kohm", 1e-3), ("c1", "c1_pf", 1e12), ("c2", "c2_pf", 1e12),
             ("cn1", "cn1_pf", 1e12))
    for entry in results:
        suffix = f"{entry['range']}_{entry['level']}"
        print(f"case {entry['range']} MHz range, {entry['level']} level", file=stream)
        print(f"model_fc{suffix}_mhz = {entry['model_fc'] / 1e6:.5f}", file=stream)
        print(f"ngspice_fc{suffix}_mhz = {entry['ngspice_fc'] / 1e6:.5f}", file=stream)
        print(f"model_gain{suffix} = {entry['gain']:.6f}", file=stream)
        print(f"model_peaking{suffix}_db = {entry['peaking_db']:.3f}", file=stream)
        for key, name, scale in names:
            print(f"section{suffix}_{name} = {entry['section'][key] * scale:.4f}", file=stream)
        for key, value in entry["ccii"].items():
            print(f"ccii{suffix}_{key} = {value:.6g}", file=stream)
        if "noise_uv" in entry:
            print(f"model_vn{suffix}_uv = {entry['noise_uv']:.2f}", file=stream)
        print(f"cutoff_err_pct = {entry['error_pct']:.3f}", file=stream)
    print(f"cutoff_err_worst_pct = {worst(e['error_pct'] for e in results):.3f}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistor cutoff at one corner")
    parser.add_argument("--corner", help="a corner of tools/corner.py, outside signoff")
    parser.add_argument("--out", help="run folder, outside signoff")
    parser.add_argument("--noise", action="store_true", help="also the model's output noise")
    arguments = parser.parse_args(argv)

    if arguments.corner is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("model: error: SIGNOFF_DIR is not set and no --corner given", file=sys.stderr)
            return 2
    else:
        folder = arguments.out or str(ROOT / "build" / "model" / arguments.corner)
    try:
        results = evaluate(folder, arguments.corner, arguments.noise)
    except (BenchError, RecordError, OSError, ValueError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
