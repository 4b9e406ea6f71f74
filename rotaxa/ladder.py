"""Nodal model of the gm-C ladder"""
from dataclasses import dataclass

import numpy as np

CELLS = ("G_in", "G_s", "G_1a", "G_1b", "G_1c", "G_1d", "G_2a", "G_2b", "G_2c", "G_2d", "G_l")

# input node, inverted input, output node, inverted output for each cell
SIGNAL_FLOW = {
    "G_in": ("in", False, 1, False),
    "G_s": (1, False, 1, True),
    "G_1a": (1, False, 2, False),
    "G_1b": (3, True, 2, False),
    "G_1c": (2, False, 1, True),
    "G_1d": (2, False, 3, False),
    "G_2a": (3, False, 4, False),
    "G_2b": (5, True, 4, False),
    "G_2c": (4, False, 3, True),
    "G_2d": (4, False, 5, False),
    "G_l": (5, False, 5, True),
}


@dataclass
class GmC:
    """Differential capacitances (F) and cell figures of one ladder"""
    node: dict
    bridge: dict
    gm: float
    pole_hz: float = 0.0
    output_conductance: float = 0.0

    def scaled(self, factor):
        return GmC(dict(self.node), dict(self.bridge), self.gm * factor, self.pole_hz,
                   self.output_conductance)


def response(circuit, frequencies):
    """Differential node 5 over differential input"""
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    s = 2j * np.pi * frequencies
    pole = np.ones_like(s) if circuit.pole_hz <= 0 else 1.0 / (1 + s / (2 * np.pi * circuit.pole_hz))
    matrix = np.zeros((len(s), 5, 5), complex)
    source = np.zeros((len(s), 5), complex)

    # capacitors
    for k in range(1, 6):
        matrix[:, k - 1, k - 1] += s * circuit.node[k]
    for (a, b), value in circuit.bridge.items():
        matrix[:, a - 1, a - 1] += s * value
        matrix[:, b - 1, b - 1] += s * value
        matrix[:, a - 1, b - 1] -= s * value
        matrix[:, b - 1, a - 1] -= s * value

    # transconductors and their output conductance
    for name, (inp, in_inverted, out, out_inverted) in SIGNAL_FLOW.items():
        gm = circuit.gm * pole
        sign = (-1 if in_inverted else 1) * (-1 if out_inverted else 1)
        if inp == "in":
            source[:, out - 1] += sign * gm
        else:
            matrix[:, out - 1, inp - 1] -= sign * gm
        matrix[:, out - 1, out - 1] += circuit.output_conductance
    return np.linalg.solve(matrix, source[..., None])[:, 4, 0]


def from_ladder(ladder, resistance, edge_hz):
    """Ideal gm-C capacitances of a normalised ladder at one edge"""
    scale = 1.0 / (2 * np.pi * edge_hz * resistance)
    c1, c3, c5 = (value * scale for value in ladder.shunt)
    cl1, cl2 = (value * scale for value in ladder.series_l)
    c2, c4 = (value * scale for value in ladder.series_c)
    node = {1: c1, 2: cl1, 3: c3, 4: cl2, 5: c5}
    bridge = {(1, 3): c2, (3, 5): c4}
    return GmC(node, bridge, 1.0 / resistance)
