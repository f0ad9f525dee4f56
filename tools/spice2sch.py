#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spice2sch.py    types out an xschem schematic from a cell subcircuit
# ---------------------------------------------------------------------------
"""Usage: spice2sch.py CELL.spice CELL.sch

The cell's hand-written subcircuit is the source. Each device becomes a kit
symbol whose pins carry net labels, placed in one column per comment group,
with the size reason from the source written beside it.
"""
import re
import sys

SYMBOLS = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos"),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos"),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos"),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos"),
    "rppd": ("sg13g2_pr/rppd.sym", "res"),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", "cap"),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", "cap"),
}

# pin offsets of each symbol kind, in netlist order
PINS = {
    "nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],
    "pmos": [(20, 30), (-20, 0), (20, -30), (20, 0)],
    "res": [(0, -30), (0, 30)],
    "cap": [(0, -30), (0, 30)],
}

COLUMN_PITCH = 900
ROW_PITCH = 140


class SourceError(Exception):
    pass


def parse(text):
    """Return (name, ports, groups); groups are [label, [device, ...]]."""
    name = None
    ports = []
    groups = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith(".subckt"):
            words = line.split()
            name, ports = words[1], words[2:]
            continue
        if line.startswith(".ends"):
            break
        if name is None:
            continue
        if line.startswith("*"):
            label = line.lstrip("* ").strip()
            if label and not set(label) <= set("-"):
                groups.append([label, []])
            continue
        body, _, reason = line.partition(";")
        words = body.split()
        model = next((w for w in words if w in SYMBOLS), None)
        if model is None or not words[0][0] in "Xx":
            raise SourceError("line %d: not a kit device: %s" % (number, raw))
        position = words.index(model)
        nets = words[1:position]
        params = dict(w.split("=", 1) for w in words[position + 1:])
        kind = SYMBOLS[model][1]
        wanted = {"nmos": 4, "pmos": 4, "res": 3, "cap": 2}[kind]
        if len(nets) != wanted:
            raise SourceError("line %d: %s needs %d nets" % (number, model, wanted))
        if not groups:
            groups.append(["devices", []])
        groups[-1][1].append({
            "name": words[0][1:],
            "model": model,
            "nets": nets,
            "params": params,
            "reason": reason.strip(),
        })
    if name is None:
        raise SourceError("no .subckt line")
    return name, ports, groups


def attributes(device):
    kind = SYMBOLS[device["model"]][1]
    p = dict(device["params"])
    if kind in ("nmos", "pmos"):
        keys = ["l", "w", "ng", "m"]
        text = " ".join("%s=%s" % (k, p[k]) for k in keys)
        return "name=%s %s model=%s spiceprefix=X" % (device["name"], text, device["model"])
    if kind == "res":
        return ("name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=%s m=%s"
                % (device["name"], p["w"], p["l"], device["nets"][2], p.get("b", "0"), p.get("m", "1")))
    if device["model"] == "cap_cmim":
        return "name=%s model=cap_cmim w=%s l=%s m=%s spiceprefix=X" % (
            device["name"], p["w"], p["l"], p.get("m", "1"))
    return "name=%s model=cparasitic C=%s spiceprefix=X" % (device["name"], p["C"])


def schematic(name, ports, groups, source):
    out = ["v {xschem version=3.4.7 file_version=1.2}",
           "G {}",
           "K {}",
           "V {}",
           "S {}",
           "E {}",
           "T {%s: typed out by tools/spice2sch.py from %s, edit the source} 0 -400 0 0 0.4 0.4 {}"
           % (name, source)]
    for index, port in enumerate(ports):
        out.append("C {iopin.sym} 0 %d 0 0 {name=p%d lab=%s}" % (-300 + 20 * index, index, port))
    label_count = 0
    for column, (label, devices) in enumerate(groups):
        x = 400 + column * COLUMN_PITCH
        out.append("T {%s} %d -120 0 0 0.5 0.5 {}" % (label, x - 60))
        for row, device in enumerate(devices):
            y = row * ROW_PITCH
            symbol, kind = SYMBOLS[device["model"]]
            out.append("C {%s} %d %d 0 0 {%s}" % (symbol, x, y, attributes(device)))
            for (dx, dy), net in zip(PINS[kind], device["nets"]):
                flip = 1 if dx > 0 else 0
                out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                           % (x + dx, y + dy, flip, label_count, net))
                label_count += 1
            if device["reason"]:
                out.append("T {%s} %d %d 0 0 0.25 0.25 {}" % (device["reason"], x + 120, y - 10))
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    try:
        text = open(argv[1]).read()
        name, ports, groups = parse(text)
    except (OSError, SourceError) as error:
        sys.stderr.write("spice2sch: %s\n" % error)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(schematic(name, ports, groups, argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
