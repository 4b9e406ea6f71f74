"""Netlists from Jinja2 templates"""
import math
from pathlib import Path

import jinja2

from .ladder import signal_flow

TEMPLATES = Path(__file__).parent / "templates"

ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return ENVIRONMENT.get_template(template).render(pi=math.pi, **values)


def net(node, side, order):
    """Net of one half of a ladder node; the last node is the output"""
    if node == "in":
        return f"in{side}"
    if node == order:
        return f"out{side}"
    return f"n{node}{side}"


def node_name(k):
    """C1, C3, ... on the capacitor nodes and CL1, CL2, ... on the inductor nodes"""
    return f"C{k}" if k % 2 else f"CL{k // 2}"


def bridge_name(key):
    """C2, C4, ... across the inductors"""
    return f"C{key[0] + 1}"


def cell_pins(name, order):
    inp, in_inverted, out, out_inverted = signal_flow(order)[name]
    inputs = [net(inp, "p", order), net(inp, "n", order)]
    outputs = [net(out, "p", order), net(out, "n", order)]
    if in_inverted:
        inputs.reverse()
    if out_inverted:
        outputs.reverse()
    return " ".join(inputs + outputs)


def ideal_ladder(name, circuit, source, pole_hz=0.0, output_conductance=0.0):
    """Ideal netlist of a differential ladder; bridge values are the differential ones"""
    order = circuit.order
    cells = [{"name": cell, "pins": cell_pins(cell, order)} for cell in signal_flow(order)]
    node_caps = [{"name": node_name(k), "plus": net(k, "p", order), "minus": net(k, "n", order), "farad": c}
                 for k, c in sorted(circuit.node.items())]
    bridge_caps = [{"name": bridge_name(k), "plus": net(k[0], "", order), "minus": net(k[1], "", order),
                    "farad": 2 * c} for k, c in sorted(circuit.bridge.items())]
    return render("ladder_ideal.spice.j2", name=name, order=order, source=source, cells=cells,
                  node_caps=node_caps, bridge_caps=bridge_caps, gm=circuit.gm,
                  pole_hz=pole_hz, output_conductance=output_conductance)
