# ---------------------------------------------------------------------------
# netlist.py    filter network without its conveyors, from the top level
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from .records import RecordError

CONVEYOR = "ccii"
TOP = "aafilter"
PINS = ("Y", "X", "XS", "Z", "IB")


@dataclass
class Subckt:
    name: str
    ports: list
    body: list = field(default_factory=list)


@dataclass
class Conveyor:
    name: str
    pins: dict


@dataclass
class Topology:
    elements: list
    conveyors: list
    ports: list

    def signal_nodes(self):
        """Y, X and Z nodes of every conveyor, in order of first use."""
        nodes = []
        for conveyor in self.conveyors:
            for pin in ("Y", "X", "Z"):
                node = conveyor.pins[pin]
                if node not in nodes:
                    nodes.append(node)
        return nodes

    def x_nodes(self):
        return {conveyor.pins["X"] for conveyor in self.conveyors}

    def bias_nodes(self):
        return [conveyor.pins["IB"] for conveyor in self.conveyors]

    def touched(self, node):
        return any(node in nodes for _, nodes, _, _ in self.elements)


# ===========================================================================
# Reading
# ===========================================================================

def logical_lines(text):
    """Lines with comments dropped and + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise RecordError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise RecordError(f"nested .subckt {tokens[1]}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1].lower(), [port.lower() for port in ports])
        elif keyword == ".ends":
            if current is None:
                raise RecordError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise RecordError(f".subckt {current.name} has no .ends")
    return subckts


def split_instance(line):
    tokens = line.split()
    name = tokens[0].lower()
    if not name.startswith("x"):
        raise RecordError(f"element {tokens[0]} is not a subcircuit instance")
    params = [token for token in tokens[1:] if "=" in token]
    plain = [token.lower() for token in tokens[1:] if "=" not in token]
    if len(plain) < 2:
        raise RecordError(f"instance {tokens[0]} has no nodes")
    return name, plain[:-1], plain[-1], params


# ===========================================================================
# Flattening
# ===========================================================================

def flatten(top_text, cell_text, top=TOP, conveyor=CONVEYOR):
    """Elements of the top level with every conveyor taken out.

    The subcircuits of the top level are expanded, the cell instances are
    kept, and the conveyor instances are returned with their pins instead.
    """
    local = read_subckts(top_text)
    cells = read_subckts(cell_text)
    if top not in local:
        raise RecordError(f"no .subckt {top} in the top level")
    if conveyor not in cells:
        raise RecordError(f"no .subckt {conveyor} in the cell netlist")
    conveyor_ports = cells[conveyor].ports
    missing = [pin for pin in PINS if pin.lower() not in conveyor_ports]
    if missing:
        raise RecordError(f"{conveyor} has no pin {', '.join(missing)}")

    elements = []
    conveyors = []

    def expand(subckt, mapping, prefix, depth):
        if depth > 8:
            raise RecordError(f"{subckt.name} nests too deep")
        for line in subckt.body:
            if line.startswith("."):
                raise RecordError(f"{subckt.name}: unexpected line {line.split()[0]}")
            name, nodes, model, params = split_instance(line)
            nodes = [mapping.get(node, prefix + node) for node in nodes]
            path = prefix + name
            if model in local:
                child = local[model]
                if len(nodes) != len(child.ports):
                    raise RecordError(f"{name}: {len(nodes)} nodes for {model}")
                expand(child, dict(zip(child.ports, nodes)), path + "_", depth + 1)
            elif model == conveyor:
                if len(nodes) != len(conveyor_ports):
                    raise RecordError(f"{name}: {len(nodes)} nodes for {conveyor}")
                pins = dict(zip(conveyor_ports, nodes))
                conveyors.append(Conveyor(path, {pin: pins[pin.lower()] for pin in PINS}))
            else:
                elements.append((path, nodes, model, params))

    root = local[top]
    expand(root, {port: port for port in root.ports}, "", 0)
    if not conveyors:
        raise RecordError(f"{top} holds no {conveyor}")
    for item in conveyors:
        if item.pins["XS"] != item.pins["X"]:
            raise RecordError(f"{item.name}: XS is not tied to X")
    return Topology(elements, conveyors, list(root.ports))


# ===========================================================================
# Network deck
# ===========================================================================

DECK = """\
model block run of the filter network without its conveyors
* ---------------------------------------------------------------------------
* network.sp    written by model/netlist.py from {source}
* ---------------------------------------------------------------------------

.include corner.spice

.param fast   = 1
.param level  = 1
.param vin_dc = {{level == 0 ? 0.3 : (level == 1 ? vdd/2 : (level == 2 ? vdd - 0.3 : level/1000))}}

vvdd   vdd   0     {{vdd}}
vvddl  vddl  0     {{vddl}}
iref   vdd   iref  pwl(0 10u 1 10u)
rref   vdd   iref  10meg
vrange rsel  0     {{fast*vddl}}
rrange rsel  range 1k

* Conveyor pins: a node that an X pin drives is held at the level, and the
* others, whose level the network sets, are driven through 1 uF. The
* admittance comes from the node voltages and currents of all the runs, so
* the coupling capacitors drop out. Bias outputs sit near a conveyor's IB
* level.
{holds}

* network
{elements}

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach sel 1 0
  alterparam fast = $sel
  foreach lev {levels}
    alterparam level = $lev
    reset
    set case = r{{$sel}}l{{$lev}}
    echo "case $case"
    if $lev = 1
      op
{bias_echo}
      destroy all
    end
{sweeps}
  end
end
.endc

.end
"""

SWEEP = """\
    alter @{source}[acmag] = 1
    ac dec 50 1k 1g
    wrdata net_{{$case}}_{node}.dat {currents}
    alter @{source}[acmag] = 0
    destroy all
"""

NOISE = """\
    if $sel = 1
      noise v({sense}) {source} dec 25 1k 1g
      setplot noise1
      wrdata net_{{$case}}_{node}_noise.dat onoise_spectrum
      destroy all
    end
"""


def deck_node(node):
    return "0" if node == "vss" else node


def network_deck(network, source="top/aafilter.spice", noise=False, levels=(0, 1, 2)):
    """The network deck and the nodes that it drives, in column order."""
    driven = [node for node in network.signal_nodes() if network.touched(node)]
    bias = []
    for node in network.bias_nodes():
        if node not in bias:
            bias.append(node)

    holds = []
    held = network.x_nodes()
    for node in driven:
        if node in held:
            holds.append(f"vp_{node} {deck_node(node)} 0 dc {{vin_dc}} ac 0")
        else:
            holds.append(f"vp_{node} ac_{node} 0 dc {{vin_dc}} ac 0")
            holds.append(f"cp_{node} ac_{node} {deck_node(node)} 1u")
        holds.append(f"hn_{node} sn_{node} 0 vp_{node} 1")
    for node in bias:
        holds.append(f"vb_{node} {deck_node(node)} 0 1")

    lines = []
    for name, nodes, model, params in network.elements:
        lines.append(" ".join([name] + [deck_node(node) for node in nodes] + [model] + params))

    echo = []
    for node in bias:
        echo.append(f"      let ib = i(vb_{node})*1e6")
        echo.append(f'      echo "ib_{node}_ua = $&ib"')

    currents = " ".join([f"i(vp_{node})" for node in driven]
                        + [f"v({deck_node(node)})" for node in driven])
    sweeps = ""
    for node in driven:
        fields = dict(source=f"vp_{node}", node=node, sense=f"sn_{node}", currents=currents)
        sweeps += SWEEP.format(**fields)
        if noise:
            sweeps += NOISE.format(**fields)
    text = DECK.format(source=source, levels=" ".join(str(level) for level in levels), holds="\n".join(holds), elements="\n".join(lines),
                       bias_echo="\n".join(echo), sweeps=sweeps)
    return text, driven


def node_roles(network, driven):
    """Index of each conveyor pin among the network's columns, or None."""
    roles = []
    for conveyor in network.conveyors:
        roles.append({pin: (driven.index(node) if node in driven else None)
                      for pin, node in conveyor.pins.items()})
    return roles

