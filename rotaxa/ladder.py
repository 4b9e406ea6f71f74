"""Nodal model of the gm-C ladder"""
from dataclasses import dataclass

import numpy as np


def inductors(order):
    return (order - 1) // 2


def signal_flow(order):
    """Input node, inverted input, output node and inverted output of every cell of an odd-order ladder"""
    flow = {"G_in": ("in", False, 1, False), "G_s": (1, False, 1, True)}
    for j in range(1, inductors(order) + 1):
        left, middle, right = 2 * j - 1, 2 * j, 2 * j + 1
        flow[f"G_{j}a"] = (left, False, middle, False)
        flow[f"G_{j}b"] = (right, True, middle, False)
        flow[f"G_{j}c"] = (middle, False, left, True)
        flow[f"G_{j}d"] = (middle, False, right, False)
    flow["G_l"] = (order, False, order, True)
    return flow


def cell_node_capacitance(order, c_in, c_out, gain_cells=0):
    """Differential capacitance that the transconductors put on each ladder node; the gain cells, in parallel with
    G_in, add their outputs to node 1"""
    cells = {k: 0.0 for k in range(1, order + 1)}
    for inp, _, out, _ in signal_flow(order).values():
        if inp != "in":
            cells[inp] += c_in
        cells[out] += c_out
    cells[1] += gain_cells * c_out
    return cells


@dataclass
class GmC:
    """Differential capacitances (F) and cell figures of one ladder"""
    node: dict
    bridge: dict
    gm: float
    pole_hz: float = 0.0
    output_conductance: float = 0.0

    @property
    def order(self):
        return len(self.node)

    def scaled(self, factor):
        return GmC(dict(self.node), dict(self.bridge), self.gm * factor, self.pole_hz,
                   self.output_conductance)


def response(circuit, frequencies):
    """Differential last node over differential input"""
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    order = circuit.order
    s = 2j * np.pi * frequencies
    pole = np.ones_like(s) if circuit.pole_hz <= 0 else 1.0 / (1 + s / (2 * np.pi * circuit.pole_hz))
    matrix = np.zeros((len(s), order, order), complex)
    source = np.zeros((len(s), order), complex)

    # capacitors
    for k in range(1, order + 1):
        matrix[:, k - 1, k - 1] += s * circuit.node[k]
    for (a, b), value in circuit.bridge.items():
        matrix[:, a - 1, a - 1] += s * value
        matrix[:, b - 1, b - 1] += s * value
        matrix[:, a - 1, b - 1] -= s * value
        matrix[:, b - 1, a - 1] -= s * value

    # transconductors and their output conductance
    for inp, in_inverted, out, out_inverted in signal_flow(order).values():
        gm = circuit.gm * pole
        sign = (-1 if in_inverted else 1) * (-1 if out_inverted else 1)
        if inp == "in":
            source[:, out - 1] += sign * gm
        else:
            matrix[:, out - 1, inp - 1] -= sign * gm
        matrix[:, out - 1, out - 1] += circuit.output_conductance
    return np.linalg.solve(matrix, source[..., None])[:, order - 1, 0]


def from_ladder(ladder, resistance, edge_hz):
    """Ideal gm-C capacitances of a normalised ladder at one edge"""
    scale = 1.0 / (2 * np.pi * edge_hz * resistance)
    node, bridge = {}, {}
    for i, value in enumerate(ladder.shunt):
        node[2 * i + 1] = value * scale
    for j, (inductance, capacitance) in enumerate(zip(ladder.series_l, ladder.series_c), start=1):
        node[2 * j] = inductance * scale
        bridge[(2 * j - 1, 2 * j + 1)] = capacitance * scale
    return GmC(dict(sorted(node.items())), bridge, 1.0 / resistance)
