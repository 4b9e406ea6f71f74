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
    kept = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        name, drain, gate, source = (field.lower() for field in fields[:4])
        # drop shorted dummies, capacitors on one diffusion net and the triode range device
        if drain == source or gate == "vtune":
            continue
        kept[name] = (drain, gate, source)
    if not kept:
        raise MarginError(f"no transistor of {cell} is meant to be saturated")
    return kept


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
