"""Transistor-level netlist of the filter: the ladder's cells, one bias, the replica and the MIM units"""
import json
import math
from pathlib import Path

from .ladder import signal_flow
from .netlist import bridge_name, cell_pins, net, node_name, render

PORTS = ("inp", "inn", "outp", "outn", "vtune", "vgain", "rep_inp", "rep_inn", "rep_outp", "rep_outn",
         "vcm", "vdd", "vss")
REPLICA = "C_rep"
# the cell that the gain cells parallel: they share its inputs and outputs, and vgain sets their tails and range gates
GAIN_CELL = "G_in"
# the capacitor block's dummies and substrate
CAPACITOR_GROUND = "vss"


class NetlistError(ValueError):
    pass


def read_synthesis(path):
    """The synthesis output that the netlist is written from"""
    try:
        document = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror}); run python3 -m rotaxa synth first") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not valid JSON ({error})") from None
    try:
        order = document["prototype"]["order"]
        gain_cells = document["cells"]["gain_cells"]
        unit = document["unit"]
        rows = {row["name"]: row for row in document["capacitors"]}
        zeros = document["ladder"]["zeros"]
        for key in ("device", "side_um", "farad"):
            unit[key]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{path}: no {error} in the synthesis output") from None
    if isinstance(gain_cells, bool) or not isinstance(gain_cells, int) or gain_cells < 0:
        raise NetlistError(f"{path}: the gain cells must be a whole number from 0, not {gain_cells!r}")
    if not isinstance(order, int) or order < 3 or order % 2 == 0:
        raise NetlistError(f"{path}: the order must be odd and at least 3, not {order!r}")
    if not (isinstance(unit["side_um"], (int, float)) and unit["side_um"] > 0):
        raise NetlistError(f"{path}: the unit side must be positive, not {unit['side_um']!r}")
    if len(zeros) != order // 2 or not all(isinstance(z, (int, float)) and z > 0 for z in zeros):
        raise NetlistError(f"{path}: expected {order // 2} positive transmission zeros, found {zeros!r}")
    return document


def lowest_zero_bridge(order, zeros):
    """Key of the bridging capacitor across the inductor whose transmission zero is lowest"""
    inductor = min(range(len(zeros)), key=lambda index: zeros[index]) + 1
    return (2 * inductor - 1, 2 * inductor + 1)


def _units(rows, name, path, floating):
    if name not in rows:
        raise NetlistError(f"{path}: no capacitor {name} in the synthesis output")
    units = rows[name].get("units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise NetlistError(f"{path}: capacitor {name} must be a positive whole number of units, not {units!r}")
    if floating and units % 2:
        raise NetlistError(f"{path}: floating capacitor {name} has {units} units, which do not split into two "
                           "halves of opposite orientation")
    return units


def _floating(label, units, plus, minus):
    """A floating capacitor between the two halves of a node: half the units each way round"""
    half = units // 2
    return [{"name": f"{label}_{i + 1}", "top": plus if i < half else minus, "bottom": minus if i < half else plus}
            for i in range(units)]


def _bridging(label, units, left, right):
    """One half's bridging capacitor: the larger half of its units with the top plate on the left node"""
    first = math.ceil(units / 2)
    return [{"name": f"{label}_{i + 1}", "top": left if i < first else right, "bottom": right if i < first else left}
            for i in range(units)]


def capacitors(document, path="synthesis output"):
    """Every capacitor of the filter and its replica as unit instances"""
    order = document["prototype"]["order"]
    rows = {row["name"]: row for row in document["capacitors"]}
    expected = {node_name(k) for k in range(1, order + 1)}
    expected |= {"2" + bridge_name((k, k + 2)) for k in range(1, order - 1, 2)}
    expected.add(REPLICA)
    unknown = sorted(set(rows) - expected)
    if unknown:
        raise NetlistError(f"{path}: capacitors {unknown} belong to no node of a ladder of order {order}")
    result = []
    for k in range(1, order + 1):
        name = node_name(k)
        units = _units(rows, name, path, floating=True)
        plus, minus = net(k, "p", order), net(k, "n", order)
        result.append({"name": name, "units": units, "between": f"{plus}-{minus}",
                       "instances": _floating(name.lower(), units, plus, minus)})
    lowest = lowest_zero_bridge(order, document["ladder"]["zeros"])
    for k in range(1, order - 1, 2):
        name = "2" + bridge_name((k, k + 2))
        units = _units(rows, name, path, floating=False)
        instances = []
        for side in ("p", "n"):
            instances += _bridging(f"{bridge_name((k, k + 2)).lower()}{side}", units, net(k, side, order),
                                   net(k + 2, side, order))
        result.append({"name": name, "units": units,
                       "between": f"{net(k, 'p', order)}-{net(k + 2, 'p', order)} and "
                                  f"{net(k, 'n', order)}-{net(k + 2, 'n', order)}, each half"
                                  + (", across the inductor of the lowest transmission zero" if (k, k + 2) == lowest
                                     else ""),
                       "instances": instances})
    units = _units(rows, REPLICA, path, floating=True)
    result.append({"name": REPLICA, "units": units, "between": "rep_outp-rep_outn",
                   "instances": _floating("crep", units, "rep_outp", "rep_outn")})
    return result


def capacitor_block(design):
    """Name of the block that holds a design's capacitors"""
    return f"{design}_caps"


def capacitor_ports(capacitor_list):
    """Ports of the capacitor block: every capacitor's nets in the filter's order, then the dummies' net"""
    nets = []
    for capacitor in capacitor_list:
        for instance in capacitor["instances"]:
            for name in (instance["top"], instance["bottom"]):
                if name not in nets:
                    nets.append(name)
    if CAPACITOR_GROUND in nets:
        raise NetlistError(f"the capacitor block's ground {CAPACITOR_GROUND} is also a capacitor's net")
    return nets + [CAPACITOR_GROUND]


def cells(order, gain_cells=0):
    """The ladder's transconductors, the gain cells and the replica, each with its pins, its tail bias and its range
    control. Every cell of the signal flow and the replica is on vc1 and vc2; the gain cells, repeated instances in
    parallel with G_in, are on vc1g and vc2g from vgain."""
    result = [{"name": name, "pins": cell_pins(name, order), "tail": "vc1", "range": "vc2"}
              for name in signal_flow(order)]
    pins = cell_pins(GAIN_CELL, order)
    result += [{"name": f"{GAIN_CELL}_g{k}", "pins": pins, "tail": "vc1g", "range": "vc2g"}
               for k in range(1, gain_cells + 1)]
    result.append({"name": "G_rep", "pins": "rep_inp rep_inn rep_outp rep_outn", "tail": "vc1", "range": "vc2"})
    return result


def write(synthesis_path, folder, source):
    """build/netlist/NAME.spice from the synthesis output"""
    document = read_synthesis(synthesis_path)
    name = document.get("design")
    if not isinstance(name, str) or not name.isidentifier():
        raise NetlistError(f"{synthesis_path}: the design name must be a plain identifier, not {name!r}")
    order = document["prototype"]["order"]
    capacitor_list = capacitors(document, synthesis_path)
    block = {"name": capacitor_block(name), "ports": capacitor_ports(capacitor_list),
             "units": sum(len(c["instances"]) for c in capacitor_list)}
    text = render("filter.spice.j2", name=name, order=order, source=source, synthesis=str(synthesis_path),
                  unit=document["unit"], ports=PORTS, cells=cells(order, document["cells"]["gain_cells"]),
                  capacitors=capacitor_list, block=block)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path

