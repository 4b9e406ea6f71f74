"""Saturation margin of gm_ota with the swing applied"""
import os
import re
import sys
from pathlib import Path

INSTANCE = "xl"
CELL = "gm_ota"


class MarginError(ValueError):
    pass


def devices_meant_saturated(netlist_text, cell=CELL):
    """Devices of the cell that must be saturated, by their connections"""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MarginError(f"no subcircuit {cell} in the netlist")
    lines = match.group(0).splitlines()
    inputs = [port.lower() for port in lines[0].split()[2:4]]
    if len(inputs) < 2:
        raise MarginError(f"{cell} has fewer than two ports")

    # read the transistors
    devices = {}
    for line in lines[1:]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        # skip capacitors, whose second node would read as a gate
        if "fet" not in fields[5].lower():
            continue
        name, drain, gate, source = (field.lower() for field in fields[:4])
        devices[name] = (drain, gate, source)

    # find the input pair
    # Take both diffusion nets of every input device, because extraction
    # writes a transistor's drain and source in either order.
    halves = [set(), set()]
    for drain, gate, source in devices.values():
        for half, port in zip(halves, inputs):
            if gate == port:
                half.update((drain, source))
    for half, port in zip(halves, inputs):
        if not half:
            raise MarginError(f"no input pair in {cell}: no device is gated by {port}")
    shared = halves[0] & halves[1]
    if shared:
        raise MarginError(f"the input pair of {cell} shares net {sorted(shared)[0]}, so its range device cannot be told")

    # keep the rest
    ports = {port.lower() for port in lines[0].split()[2:]}
    joining = range_devices(devices, halves, ports)
    kept = {}
    for name, (drain, gate, source) in devices.items():
        # drop shorted dummies and capacitors
        if drain == source:
            continue
        # drop the range device, which joins the two halves of the pair
        if name in joining:
            continue
        kept[name] = (drain, gate, source)
    if not kept:
        raise MarginError(f"no transistor of {cell} is meant to be saturated")
    return kept


def range_devices(devices, halves, ports):
    """The range device: devices that join the two halves of the pair, alone or in series on one gate through
    nets that are neither ports nor the pair's own; a branch off the chain, such as a diode on its midpoint,
    is not part of it"""
    joining = {name for name, (drain, _, source) in devices.items()
               if {drain, source} & halves[0] and {drain, source} & halves[1]}

    def inside(net):
        return net not in ports and net not in halves[0] and net not in halves[1]

    for gate in {gate for _, gate, _ in devices.values()}:
        edges = {name: (drain, source) for name, (drain, g, source) in devices.items()
                 if g == gate and drain != source and name not in joining}
        # prune the devices that end at an inside net no other device of this gate reaches
        pruned = True
        while pruned:
            pruned = False
            count = {}
            for drain, source in edges.values():
                for net in (drain, source):
                    count[net] = count.get(net, 0) + 1
            for name, ends in list(edges.items()):
                if any(inside(net) and count[net] == 1 for net in ends):
                    del edges[name]
                    pruned = True
        # group the inside nets that the rest connect, and keep each group's devices if they reach both halves
        group = {}

        def root(net):
            while group.get(net, net) != net:
                net = group[net]
            return net

        for drain, source in edges.values():
            if inside(drain) and inside(source):
                group[root(drain)] = root(source)
        members = {}
        for name, (drain, source) in edges.items():
            for net in (drain, source):
                if inside(net):
                    members.setdefault(root(net), set()).add(name)
        for names in members.values():
            ends = {net for name in names for net in edges[name] if not inside(net)}
            if ends & halves[0] and ends & halves[1]:
                joining |= names
    return joining


def cases(log_text):
    """Per swing case, each device's vds, vdsat and id from ngspice's show tables"""
    parts = re.split(r"^swing case (.*)$", log_text, flags=re.MULTILINE)
    if len(parts) < 3:
        raise MarginError("no swing case in the log")
    result = {}
    for label, body in zip(parts[1::2], parts[2::2]):
        table, names = {}, []
        for line in body.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "device":
                names = fields[1:]
                for name in names:
                    table.setdefault(name, {})
            elif fields[0] in ("vds", "vdsat", "id") and names:
                if len(fields) - 1 != len(names):
                    raise MarginError(f"case {label}: a {fields[0]} row does not match its device row")
                for name, value in zip(names, fields[1:]):
                    try:
                        table[name][fields[0]] = float(value)
                    except ValueError:
                        raise MarginError(f"case {label}: unreadable {fields[0]} '{value}'") from None
        if not table:
            raise MarginError(f"case {label}: no device table")
        result[label.strip()] = table
    return result


def worst_margin(log_text, netlist_text):
    """Least |vds| - vdsat over every case and every device meant to be saturated"""
    wanted = devices_meant_saturated(netlist_text)
    worst = None
    for label, table in cases(log_text).items():
        found = set()
        for name, values in table.items():
            parts = name.split(".")
            if len(parts) < 3 or parts[1] != INSTANCE or parts[2] not in wanted:
                continue
            if not {"vds", "vdsat"} <= values.keys():
                raise MarginError(f"case {label}: {name} lacks vds or vdsat")
            found.add(parts[2])
            margin = abs(values["vds"]) - values["vdsat"]
            if worst is None or margin < worst[0]:
                worst = (margin, label, parts[2])
        missing = set(wanted) - found
        if missing:
            raise MarginError(f"case {label}: {len(missing)} devices missing, for example {sorted(missing)[0]}")
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        margin, label, device = worst_margin((folder / "run.log").read_text(),
                                             (folder / "cells.spice").read_text())
    except (OSError, MarginError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1
    print(f"saturation: least margin at {device}, {label}")
    print(f"sat_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
