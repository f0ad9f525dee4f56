#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netcheck.py    compares a cell netlist with its source subcircuit
# ---------------------------------------------------------------------------
"""Usage: netcheck.py SOURCE.spice NETLIST.spice

Exits non-zero unless both hold the same subcircuit name, port order and
devices (names, nets, model and parameters).
"""
import sys


def read(path):
    name = None
    ports = None
    devices = {}
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name, ports = words[1], words[2:]
            elif words[0].lower().startswith(".ends"):
                break
            elif name is not None and words[0][0] in "Xx":
                nets = [w for w in words[1:] if "=" not in w]
                params = sorted(w for w in words[1:] if "=" in w)
                devices[words[0].upper()] = (nets, params)
    if name is None:
        raise ValueError("%s: no .subckt" % path)
    if not devices:
        raise ValueError("%s: no devices" % path)
    return name, ports, devices


def compare(source, netlist):
    problems = []
    name_a, ports_a, devices_a = source
    name_b, ports_b, devices_b = netlist
    if name_a != name_b:
        problems.append("name %s against %s" % (name_a, name_b))
    if ports_a != ports_b:
        problems.append("ports %s against %s" % (ports_a, ports_b))
    for device in sorted(set(devices_a) | set(devices_b)):
        if devices_a.get(device) != devices_b.get(device):
            problems.append("%s: %s against %s" % (device, devices_a.get(device), devices_b.get(device)))
    return problems


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    try:
        problems = compare(read(argv[1]), read(argv[2]))
    except (OSError, ValueError) as error:
        sys.stderr.write("netcheck: %s\n" % error)
        return 1
    for problem in problems:
        sys.stderr.write("netcheck: %s\n" % problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
