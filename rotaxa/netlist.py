"""Netlists from Jinja2 templates"""
import math
from pathlib import Path

import jinja2

from .ladder import SIGNAL_FLOW

TEMPLATES = Path(__file__).parent / "templates"

ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                 undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return ENVIRONMENT.get_template(template).render(pi=math.pi, **values)


def net(node, side):
    """Net of one half of a ladder node; node 5 is the output"""
    if node == "in":
        return f"in{side}"
    if node == 5:
        return f"out{side}"
    return f"n{node}{side}"


def cell_pins(name):
    inp, in_inverted, out, out_inverted = SIGNAL_FLOW[name]
    inputs = [net(inp, "p"), net(inp, "n")]
    outputs = [net(out, "p"), net(out, "n")]
    if in_inverted:
        inputs.reverse()
    if out_inverted:
        outputs.reverse()
    return " ".join(inputs + outputs)


NODE_NAMES = {1: "C1", 2: "CL1", 3: "C3", 4: "CL2", 5: "C5"}
BRIDGE_NAMES = {(1, 3): "C2", (3, 5): "C4"}


def ideal_ladder(name, circuit, source, pole_hz=0.0, output_conductance=0.0):
    """Ideal netlist of a differential ladder; bridge values are the differential ones"""
    cells = [{"name": cell, "pins": cell_pins(cell)} for cell in SIGNAL_FLOW]
    node_caps = [{"name": NODE_NAMES[k], "plus": net(k, "p"), "minus": net(k, "n"), "farad": c}
                 for k, c in sorted(circuit.node.items())]
    bridge_caps = [{"name": BRIDGE_NAMES[k], "plus": net(k[0], ""), "minus": net(k[1], ""),
                    "farad": 2 * c} for k, c in sorted(circuit.bridge.items())]
    return render("lpf5_ideal.spice.j2", name=name, source=source, cells=cells,
                  node_caps=node_caps, bridge_caps=bridge_caps, gm=circuit.gm,
                  pole_hz=pole_hz, output_conductance=output_conductance)
