# ---------------------------------------------------------------------------
# network.py    passive network of the filter as an admittance matrix
# ---------------------------------------------------------------------------
import os

import numpy as np

from .records import RecordError, read_table
from .response import Response

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class Network:
    """Everything of the filter but its conveyors, seen from the conveyor pins.

    y[i, j] is the current that flows from node i into the network per volt
    at node j, with every other node held at zero. The thermal noise of the
    network follows from its admittance (2kT (Y + Y^H)), and the excess over
    it (servo, bias) is taken from .noise at each node where measured.
    """

    def __init__(self, nodes, entries, temperature=27.0, excess=None, name="network"):
        self.nodes = list(nodes)
        size = len(self.nodes)
        if len(entries) != size or any(len(row) != size for row in entries):
            raise RecordError(f"{name}: admittance is not {size} by {size}")
        self.entries = entries
        self.temperature = temperature
        self.excess = excess or {}
        self.name = name

    def index(self, node):
        if node not in self.nodes:
            raise RecordError(f"{self.name}: no node {node}")
        return self.nodes.index(node)

    def y(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        size = len(self.nodes)
        matrix = np.zeros((frequency.size, size, size), dtype=complex)
        for row in range(size):
            for column in range(size):
                matrix[:, row, column] = self.entries[row][column](frequency)
        return matrix

    def noise(self, frequency):
        """One-sided correlation of the node noise currents, A^2/Hz."""
        matrix = self.y(frequency)
        kt = BOLTZMANN * (self.temperature + KELVIN)
        thermal = 2 * kt * (matrix + np.conj(np.swapaxes(matrix, 1, 2)))
        for node, response in self.excess.items():
            index = self.index(node)
            thermal[:, index, index] += np.abs(response(frequency))
        return thermal

    # =======================================================================
    # Named values
    # =======================================================================

    def branch(self, first, second, frequency):
        """Admittance between two nodes."""
        return -self.entries[self.index(first)][self.index(second)](frequency)

    def shunt(self, node, frequency):
        """Admittance from a node to ground, the other nodes held with it."""
        row = self.index(node)
        return sum(self.entries[row][column](frequency) for column in range(len(self.nodes)))

    def resistance(self, first, second, frequency):
        return float(1 / self.branch(first, second, frequency).real)

    def capacitance(self, node, frequency):
        return float(self.shunt(node, frequency).imag / (2 * np.pi * frequency))


# ===========================================================================
# From the block run
# ===========================================================================

def from_network_run(folder, case, nodes, temperature=27.0, noise=False):
    """Network of one case of the deck written by model/netlist.py.

    Run j drives node j. With I[i, j] the current into the network at node i
    and V[i, j] the voltage of node i in run j, Y = I V^-1.
    """
    currents = [f"i(vp_{node})" for node in nodes]
    voltages = [f"v({node})" for node in nodes]
    size = len(nodes)
    grid = None
    current = voltage = None
    for column, node in enumerate(nodes):
        frequency, record = read_table(os.path.join(folder, f"net_{case}_{node}.dat"),
                                       currents + voltages)
        if grid is None:
            grid = frequency
            current = np.zeros((frequency.size, size, size), dtype=complex)
            voltage = np.zeros((frequency.size, size, size), dtype=complex)
        elif not np.array_equal(grid, frequency):
            raise RecordError(f"{folder}: the network records of {case} have different grids")
        for row in range(size):
            for name in (currents[row], voltages[row]):
                if not np.iscomplexobj(record[name]):
                    raise RecordError(f"{folder}: {name} of net_{case}_{node} is not complex")
            # i(v) flows into the holding source, that is out of the network
            current[:, row, column] = -record[currents[row]]
            voltage[:, row, column] = record[voltages[row]]
    try:
        matrix = current @ np.linalg.inv(voltage)
    except np.linalg.LinAlgError:
        raise RecordError(f"{folder}: the node voltages of {case} are singular") from None
    entries = [[Response(grid, matrix[:, row, column], f"y[{nodes[row]}, {nodes[column]}]")
                for column in range(size)] for row in range(size)]

    network = Network(nodes, entries, temperature, name=f"network {case}")
    if noise:
        excess = {}
        for node in nodes:
            frequency, record = read_table(os.path.join(folder, f"net_{case}_{node}_noise.dat"),
                                           ["onoise_spectrum"])
            measured = record["onoise_spectrum"] ** 2
            thermal = network.noise(frequency)[:, network.index(node), network.index(node)].real
            excess[node] = Response(frequency, np.maximum(measured - thermal, 0.0),
                                    f"excess noise at {node}")
        network.excess = excess
    return network
