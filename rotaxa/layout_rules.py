"""Layout rules of the project's cells"""
from pathlib import Path

import klayout.db as db

from .layout import plan_layout

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)


class RuleError(ValueError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _encloses(ring, targets):
    """True when one closed ring polygon holds every target shape inside its holes"""
    if targets.is_empty():
        return True
    for polygon in ring.each():
        inside = db.Region()
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        if polygon.holes() and (targets - inside).is_empty():
            return True
    return False


def check_rings(gds, cell_name):
    """Messages for a p+ ring around the cell and an n+ ring around its n-well; empty when both hold"""
    if not Path(gds).is_file():
        raise RuleError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{gds}: no cell {cell_name}")
    diff, tap = _region(layout, cell, DIFF), _region(layout, cell, TAP)
    nwell, psdm, nsdm = (_region(layout, cell, layer) for layer in (NWELL, PSDM, NSDM))
    if diff.is_empty():
        raise RuleError(f"{cell_name}: the layout has no diffusion")
    messages = []

    # substrate ring: p+ tap outside the well, around every diffusion and the well
    substrate_ring = (tap & psdm) - nwell
    if not _encloses(substrate_ring, diff + nwell):
        messages.append(f"{cell_name}: p+ guard ring missing or open around the cell")

    # well ring: n+ tap inside the well, around every p-channel diffusion
    if not nwell.is_empty():
        well_ring = (tap & nsdm) & nwell
        if not _encloses(well_ring, (diff & psdm) & nwell):
            messages.append(f"{cell_name}: n+ ring missing or open around the n-well")
    return messages


def _fingers(row):
    """Device name of every finger in a placed row, dummies as 'dummy'"""
    names = []
    for unit in row.units:
        if unit.name.startswith("xdummy"):
            device = "dummy"
        else:
            device = unit.name[1:].rsplit("_", 1)[0]
        names += [device] * unit.fingers
    return names


def check_pairs(description):
    """Messages for matched pairs that are not ABBA with a shorted dummy at each end"""
    plan = plan_layout(description)
    messages = []
    for first, second in description.get("matched", []):
        rows = [_fingers(row) for row in plan.rows if first in _fingers(row)]
        if len(rows) != 1:
            messages.append(f"{description['name']}: pair {first}/{second} is not in one row")
            continue
        names = [name for name in rows[0] if name in (first, second, "dummy")]
        core = names[1:-1]
        expected = [first, second, second, first] * (len(core) // 4)
        if names[:1] != ["dummy"] or names[-1:] != ["dummy"] or core != expected or not core:
            messages.append(f"{description['name']}: pair {first}/{second} is not ABBA with end dummies")
    return messages
