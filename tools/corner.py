#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corner.py    model and supply header of a block run
# ---------------------------------------------------------------------------
"""Usage: corner.py CORNER [--mismatch] [--seed N] [--vdd V] [--use CELL=PATH] > corner.spice

Writes the .lib lines, temperature, supplies, cell netlists and the top level
that a block deck includes as corner.spice. The locked corners are repeated here because a
block run does not go through the sign-off configuration. The crossing
corners put the supply or the passives at the opposite extreme.
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# name: process, temperature, vdd, vddl, passives
CORNERS = {
    "tt":          ("tt", 27,  3.3, 1.2,  "typ"),
    "ss_cold":     ("ss", -40, 3.0, 1.08, "wcs"),
    "ss_hot":      ("ss", 85,  3.0, 1.08, "wcs"),
    "ff_cold":     ("ff", -40, 3.6, 1.32, "bcs"),
    "ff_hot":      ("ff", 85,  3.6, 1.32, "bcs"),
    "ss_cold_hv":  ("ss", -40, 3.6, 1.08, "wcs"),
    "ff_hot_lv":   ("ff", 85,  3.0, 1.32, "bcs"),
    "ss_cold_pbc": ("ss", -40, 3.0, 1.08, "bcs"),
    "ff_hot_pwc":  ("ff", 85,  3.6, 1.32, "wcs"),
}

CELLS = ["ccii", "servo", "bias", "bias_ok", "lvlshift", "rbank_in", "rbank_r2", "cbank"]


def header(name, mismatch=False, vdd=None, use=(), seed=None):
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name}")
    process, temp, supply, logic, passive = CORNERS[name]
    if vdd is not None:
        supply = vdd
    # With mismatch every device kind takes its mismatch model, as in the
    # sign-off's samples, so that seed N here draws sample N of its runs.
    tail = "_mismatch" if mismatch else ""
    lines = [
        f"* corner {name}{' with mismatch' if mismatch else ''}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{passive}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}{tail}",
        f".temp {temp}",
        f".param vdd={supply} vddl={logic}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    paths = {cell: ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS}
    for entry in use:
        cell, _, path = entry.partition("=")
        if cell not in paths or not path:
            raise KeyError(f"bad --use {entry}")
        paths[cell] = pathlib.Path(path).resolve()
    for cell in CELLS:
        lines.append(f".include {paths[cell]}")
    lines.append(f".include {ROOT / 'top' / 'aafilter.spice'}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--use", action="append", default=[])
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(header(args.corner, args.mismatch, args.vdd, args.use, args.seed))
    except KeyError as error:
        print(f"corner.py: {error.args[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
