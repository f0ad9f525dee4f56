#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netcheck.py    checks a cell netlist against its ports or a reference
# ---------------------------------------------------------------------------
"""Usage: netcheck.py --ports TABLE NETLIST.spice
       netcheck.py REFERENCE.spice NETLIST.spice

The first form checks the subcircuit name and port order against the row of
TABLE for that cell, and that every net carries a name. The second exits
non-zero unless both files hold the same subcircuit name, port order and
devices (names, nets, model and parameters).
"""
import re
import sys

# xschem names a net that carries no label net1, net2, ...
UNNAMED = re.compile(r"^net\d+$", re.IGNORECASE)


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


def read_ports(path):
    table = {}
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.split("#")[0].strip()
            if not line:
                continue
            words = line.split()
            if len(words) < 2 or words[0] in table:
                raise ValueError("%s:%d: bad row: %s" % (path, number, raw.strip()))
            table[words[0]] = words[1:]
    if not table:
        raise ValueError("%s: no rows" % path)
    return table


def compare(reference, netlist):
    problems = []
    name_a, ports_a, devices_a = reference
    name_b, ports_b, devices_b = netlist
    if name_a != name_b:
        problems.append("name %s against %s" % (name_a, name_b))
    if ports_a != ports_b:
        problems.append("ports %s against %s" % (ports_a, ports_b))
    for device in sorted(set(devices_a) | set(devices_b)):
        if devices_a.get(device) != devices_b.get(device):
            problems.append("%s: %s against %s" % (device, devices_a.get(device), devices_b.get(device)))
    return problems


def check_ports(table, netlist):
    name, ports, devices = netlist
    if name not in table:
        return ["no row for %s in the port table" % name]
    problems = []
    if ports != table[name]:
        problems.append("ports %s against the table's %s" % (ports, table[name]))
    for device in sorted(devices):
        nets, _ = devices[device]
        for net in nets:
            if UNNAMED.match(net):
                problems.append("%s: unnamed net %s, a pin is left open or a wire misses it" % (device, net))
    return problems


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "--ports":
            problems = check_ports(read_ports(argv[2]), read(argv[3]))
        elif len(argv) == 3 and not argv[1].startswith("-"):
            problems = compare(read(argv[1]), read(argv[2]))
        else:
            sys.stderr.write(__doc__)
            return 2
    except (OSError, ValueError) as error:
        sys.stderr.write("netcheck: %s\n" % error)
        return 1
    for problem in problems:
        sys.stderr.write("netcheck: %s\n" % problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
