"""Small-signal nodal analysis: Y(s) v = i with Y(s) = G + sC."""
import numpy as np
import scipy.linalg

from .errors import ModelError

GROUND = "0"


class Network:
    """Conductances, capacitances and transconductances between named nodes."""

    def __init__(self):
        self.nodes = {}
        self.g = []
        self.c = []
        self.sources = []

    def node(self, name):
        if name == GROUND:
            return None
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return self.nodes[name]

    def admittance(self, a, b, g=0.0, c=0.0):
        """g + sC between nodes a and b."""
        for matrix, value in ((self.g, g), (self.c, c)):
            if value:
                i, j = self.node(a), self.node(b)
                for row, col, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
                    if row is not None and col is not None:
                        matrix.append((row, col, sign * value))

    def transconductance(self, out, plus, minus, gm):
        """A current gm (v(plus) - v(minus)) into node out."""
        row = self.node(out)
        if row is None:
            return
        for node, sign in ((plus, -1), (minus, 1)):
            col = self.node(node)
            if col is not None:
                self.g.append((row, col, sign * gm))

    def one_pole(self, name, plus, minus, f_pole):
        """Internal node v(name) = (v(plus) - v(minus))/(1 + s/w_p), scaled by a unit conductance."""
        if not f_pole > 0:
            raise ModelError(f"{name}: pole frequency must be positive, not {f_pole}")
        self.admittance(name, GROUND, g=1.0, c=1.0 / (2 * np.pi * f_pole))
        self.transconductance(name, plus, minus, 1.0)

    def drive(self, node, current):
        """An ac current into a node (1 for a unit source)."""
        self.sources.append((self.node(node), current))

    def matrices(self):
        size = len(self.nodes)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for matrix, entries in ((g, self.g), (c, self.c)):
            for row, col, value in entries:
                matrix[row, col] += value
        rhs = np.zeros(size, dtype=complex)
        for row, current in self.sources:
            if row is not None:
                rhs[row] += current
        return g, c, rhs

    def solve(self, freq):
        """Node voltages at each frequency: {node: array}."""
        g, c, rhs = self.matrices()
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        result = np.empty((len(freq), len(self.nodes)), dtype=complex)
        for index, f in enumerate(freq):
            try:
                result[index] = np.linalg.solve(g + 2j * np.pi * f * c, rhs)
            except np.linalg.LinAlgError as error:
                raise ModelError(f"singular network at {f:.4g} Hz") from error
        return {name: result[:, column] for name, column in self.nodes.items()}

    def transfer_impedance(self, freq, target):
        """v(target) for a unit current into every node in turn: {node: array}, as Z_target,node."""
        g, c, _ = self.matrices()
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        column = self.nodes[target]
        out = np.empty((len(freq), len(self.nodes)), dtype=complex)
        unit = np.zeros(len(self.nodes))
        unit[column] = 1.0
        for index, f in enumerate(freq):
            # reciprocity of the adjoint: row `target` of Y^-1
            out[index] = np.linalg.solve((g + 2j * np.pi * f * c).T, unit)
        return {name: out[:, col] for name, col in self.nodes.items()}

    def poles(self):
        """Natural frequencies s (rad/s) of the network: det(G + sC) = 0, finite ones only."""
        g, c, _ = self.matrices()
        values = scipy.linalg.eigvals(g, -c)
        return values[np.isfinite(values)]
