# ---------------------------------------------------------------------------
# section.py    the filter from its network and conveyors
# ---------------------------------------------------------------------------
import numpy as np
from scipy.optimize import brentq

from .network import BOLTZMANN, KELVIN
from .records import RecordError

SOURCE_OHM = 50.0
LOAD_FARAD = 5e-12


class Filter:
    """Nodal solution of the network with its conveyors stamped in.

    Each conveyor is given with its pins (Y, X, Z) as node names. The bench's
    source resistance drives the input node and its load sits on the output.
    """

    def __init__(self, network, conveyors, pins, input_node="in", output_node="out",
                 source_ohm=SOURCE_OHM, load_farad=LOAD_FARAD):
        if len(conveyors) != len(pins):
            raise RecordError("one pin map is needed for each conveyor")
        self.network = network
        self.conveyors = list(conveyors)
        self.pins = [dict(item) for item in pins]
        nodes = list(network.nodes)
        for item in self.pins:
            for pin in ("Y", "X", "Z"):
                if pin not in item:
                    raise RecordError(f"conveyor pin {pin} has no node")
                if item[pin] not in nodes:
                    nodes.append(item[pin])
        for node in (input_node, output_node):
            if node not in nodes:
                raise RecordError(f"node {node} is on neither the network nor a conveyor")
        self.nodes = nodes
        self.input = nodes.index(input_node)
        self.output = nodes.index(output_node)
        self.source_ohm = source_ohm
        self.load_farad = load_farad

    # =======================================================================
    # Nodal matrix
    # =======================================================================

    def matrix(self, frequency):
        """M with M v = i, i the current driven into each node."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        size = len(self.nodes)
        matrix = np.zeros((frequency.size, size, size), dtype=complex)

        # network, in its own node order
        places = [self.nodes.index(node) for node in self.network.nodes]
        matrix[np.ix_(range(frequency.size), places, places)] += self.network.y(frequency)

        # Conveyors: X and Z drive current into their nodes, and Y draws it
        for conveyor, pins in zip(self.conveyors, self.pins):
            for (pin, source), admittance in conveyor.stamp(frequency).items():
                row = self.nodes.index(pins[pin])
                column = self.nodes.index(pins[source])
                sign = 1.0 if pin == "Y" else -1.0
                matrix[:, row, column] += sign * admittance

        # bench source and load
        matrix[:, self.input, self.input] += 1 / self.source_ohm
        matrix[:, self.output, self.output] += 2j * np.pi * frequency * self.load_farad
        return matrix

    def transfer(self, frequency):
        """V(out) over the open-circuit source voltage."""
        matrix = self.matrix(frequency)
        drive = np.zeros(matrix.shape[:2], dtype=complex)
        drive[:, self.input] = 1 / self.source_ohm
        voltage = np.linalg.solve(matrix, drive[..., None])[..., 0]
        return voltage[:, self.output]

    def node_transfer(self, frequency, node):
        matrix = self.matrix(frequency)
        drive = np.zeros(matrix.shape[:2], dtype=complex)
        drive[:, self.input] = 1 / self.source_ohm
        voltage = np.linalg.solve(matrix, drive[..., None])[..., 0]
        return voltage[:, self.nodes.index(node)]

    # =======================================================================
    # Cutoff, as the ac bench measures it
    # =======================================================================

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.transfer(frequency)))

    def cutoff(self, reference, points_per_decade=200, decades=3):
        """First -3 dB point above the reference, against the gain there."""
        target = self.gain_db(reference)[0] - 3
        grid = reference * np.logspace(0, decades, points_per_decade * decades + 1)
        gain = self.gain_db(grid)
        below = np.nonzero(gain < target)[0]
        if below.size == 0:
            raise RecordError(f"no -3 dB point within {decades} decades of {reference:g} Hz")
        first = below[0]
        if first == 0:
            raise RecordError("the gain at the reference is already 3 dB down")

        def offset(log_frequency):
            return self.gain_db(10 ** log_frequency)[0] - target

        root = brentq(offset, np.log10(grid[first - 1]), np.log10(grid[first]), xtol=1e-12)
        return float(10 ** root)

    def peaking_db(self, reference, cutoff):
        """Largest gain between the reference and the cutoff, against the reference."""
        grid = np.logspace(np.log10(reference), np.log10(cutoff), 400)
        gain = self.gain_db(grid)
        return float(gain.max() - gain[0])

    # =======================================================================
    # Section values
    # =======================================================================

    def roles(self):
        """Input follower, feedback conveyor and output follower, by their pins."""
        feedback = [number for number, pins in enumerate(self.pins) if pins["Z"] != pins["X"]]
        if len(feedback) != 1:
            raise RecordError("the section needs exactly one conveyor with Z apart from X")
        inner = self.pins[feedback[0]]
        first = [number for number, pins in enumerate(self.pins)
                 if pins["Y"] == self.nodes[self.input] and number != feedback[0]]
        last = [number for number, pins in enumerate(self.pins)
                if pins["X"] == self.nodes[self.output] and number != feedback[0]]
        if len(first) != 1 or len(last) != 1:
            raise RecordError("the section needs one input and one output follower")
        return first[0], feedback[0], last[0], inner

    def passives(self, frequency):
        """Rin, R2, C1, C2 and the n1 capacitance as the ideal section sees them.

        C1 is what CCII2 copies into n1: the capacitance at X2 times the
        current gain, and the conveyor's own copied capacitance. C2 holds the
        Y pins on n2, and the n1 capacitance the Z pin of CCII2.
        """
        first, feedback, _, inner = self.roles()
        omega = 2 * np.pi * frequency
        x1 = self.pins[first]["X"]
        n1, n2, x2 = inner["Z"], inner["Y"], inner["X"]
        conveyor = self.conveyors[feedback]
        copied = (conveyor.gamma(frequency) / conveyor.alpha(frequency)).imag / omega
        y_pins = sum(self.conveyors[number].y_y(frequency).imag / omega
                     for number, pins in enumerate(self.pins) if pins["Y"] == n2)
        values = {
            "rin": self.network.resistance(x1, n1, frequency),
            "r2": self.network.resistance(n1, n2, frequency),
            "c1": (self.network.capacitance(x2, frequency) * float(np.ravel(conveyor.beta(frequency).real)[0])
                   + float(np.ravel(copied)[0])),
            "c2": self.network.capacitance(n2, frequency) + float(np.ravel(y_pins)[0]),
            "cn1": self.network.capacitance(n1, frequency)
            + float(np.ravel(conveyor.y_z(frequency).imag / omega)[0]),
        }
        values.update(ideal_sallen_key(values["rin"], values["r2"], values["c1"], values["c2"]))
        return values

    # =======================================================================
    # Noise
    # =======================================================================

    def noise_density(self, frequency, temperature):
        """Output noise, V^2/Hz, and the share of each source."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        impedance = np.linalg.inv(self.matrix(frequency))[:, self.output, :]
        shares = {}

        # network currents, correlated
        places = [self.nodes.index(node) for node in self.network.nodes]
        local = impedance[:, places]
        correlation = self.network.noise(frequency)
        shares["network"] = np.einsum("fi,fij,fj->f", local, correlation, np.conj(local)).real

        # source resistor
        kt = BOLTZMANN * (temperature + KELVIN)
        source = np.abs(impedance[:, self.input]) ** 2 * 4 * kt / self.source_ohm
        shares["source"] = source

        for number, (conveyor, pins) in enumerate(zip(self.conveyors, self.pins), start=1):
            if not conveyor.has_noise():
                raise RecordError(f"{conveyor.name} has no noise densities")
            injection = conveyor.noise_injection(frequency)
            x_node = self.nodes.index(pins["X"])
            z_node = self.nodes.index(pins["Z"])
            voltage = (impedance[:, x_node] * injection["X"]
                       + impedance[:, z_node] * injection["Z"]) * conveyor.e_n(frequency).real
            current = impedance[:, z_node] * conveyor.i_z(frequency).real
            shares[f"ccii{number}_voltage"] = np.abs(voltage) ** 2
            shares[f"ccii{number}_current"] = np.abs(current) ** 2
        total = sum(shares.values())
        return total, shares


def integrate_noise(frequency, density, low=1e3, high=100e6):
    """RMS over [low, high] of a V^2/Hz density, in log-frequency trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if keep.sum() < 2:
        raise RecordError("fewer than two noise points in the band")
    frequency, density = frequency[keep], density[keep]
    if np.any(density < 0):
        raise RecordError("negative noise density")
    log_frequency = np.log(frequency)
    return float(np.sqrt(np.trapezoid(density * frequency, log_frequency)))


# ===========================================================================
# Ideal Sallen-Key
# ===========================================================================

def ideal_sallen_key(rin, r2, c1, c2):
    """f0 and Q of the unity-gain section with x = R2/Rin and y = C1/C2."""
    x = r2 / rin
    y = c1 / c2
    return {"f0": 1 / (2 * np.pi * np.sqrt(rin * r2 * c1 * c2)),
            "q": np.sqrt(x * y) / (1 + x)}
