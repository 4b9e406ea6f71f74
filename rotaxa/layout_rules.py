"""Layout rules of the project's cells"""
from collections import Counter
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


# MIM capacitor arrays: metal3 (bottom plates), via3 and MIM contacts, metal4, the MIM layer, metal3 pin text
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
MET3_TEXT = (70, 5)


def read_units(gds, cell_name):
    """Every MIM unit of a layout: its box (nm) and the nets of its top and bottom plates, named by the pin text"""
    if not Path(gds).is_file():
        raise RuleError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds}: cannot be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{gds}: no cell {cell_name}")
    indexes = {name: layout.find_layer(*layer) for name, layer in
               (("m3", MET3), ("via3", VIA3), ("m4", MET4), ("capm", CAPM), ("text", MET3_TEXT))}
    if indexes["capm"] is None:
        raise RuleError(f"{cell_name}: the layout has no MIM layer")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("m3", "via3", "m4", "capm"):
        layers[name] = (extractor.make_layer(indexes[name], name) if indexes[name] is not None
                        else extractor.make_layer(name))
    text = (extractor.make_text_layer(indexes["text"], "text") if indexes["text"] is not None
            else extractor.make_text_layer("text"))
    on_mim = layers["via3"] & layers["capm"]
    off_mim = layers["via3"] - layers["capm"]
    extractor.register(on_mim, "via3_on_mim")
    extractor.register(off_mim, "via3_off_mim")
    for layer in list(layers.values()) + [on_mim, off_mim]:
        extractor.connect(layer)
    extractor.connect(layers["capm"], on_mim)
    extractor.connect(on_mim, layers["m4"])
    extractor.connect(layers["m3"], off_mim)
    extractor.connect(off_mim, layers["m4"])
    extractor.connect(layers["m3"], text)
    extractor.extract_netlist()

    def name_at(layer, point):
        net = extractor.probe_net(layer, point)
        return net.expanded_name() if net is not None else None

    units = []
    for polygon in _region(layout, cell, CAPM).each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise RuleError(f"{cell_name}: a MIM shape at {box} is not a rectangle")
        centre = box.center()
        units.append({"box": (box.left, box.bottom, box.right, box.top),
                      "top": name_at(layers["capm"], centre), "bottom": name_at(layers["m3"], centre)})
    return units


def check_arrays(units, expected, dummy_net, side_nm):
    """Messages for the unit-array rule; empty when it holds. expected maps (top, bottom) nets to a unit count,
    and a capacitor is the set of units between one pair of nets"""
    messages = []
    if not units:
        return ["the layout has no MIM unit"]
    sizes = {(u["box"][2] - u["box"][0], u["box"][3] - u["box"][1]) for u in units}
    wrong = sorted(size for size in sizes if size != (side_nm, side_nm))
    if wrong:
        messages.append(f"units of {', '.join(f'{w} x {h} nm' for w, h in wrong)}, not the unit of {side_nm} nm")
    for unit in units:
        if unit["top"] is None or unit["bottom"] is None:
            messages.append(f"the unit at {unit['box'][:2]} has a plate on no labelled net")
    # counts of each orientation, of the units whose plates are both on named nets (the others are reported above)
    found = Counter((u["top"], u["bottom"]) for u in units
                    if u["top"] != u["bottom"] and None not in (u["top"], u["bottom"]))
    for key in sorted(set(found) | set(expected)):
        if found.get(key, 0) != expected.get(key, 0):
            messages.append(f"{found.get(key, 0)} units with the top plate on {key[0]} and the bottom plate on "
                            f"{key[1]}, against {expected.get(key, 0)} in the synthesis")
    # halves of opposite orientation interleave: the spans of the two halves' units overlap in both directions
    pairs = {frozenset(key) for key in expected}
    for pair in sorted(pairs, key=sorted):
        first, second = sorted(pair)
        halves = [[u for u in units if (u["top"], u["bottom"]) == (a, b)] for a, b in ((first, second), (second, first))]
        if not halves[0] or not halves[1]:
            continue   # the counts above report a missing half
        boxes = [_span(half) for half in halves]
        if not (_overlaps(boxes[0], boxes[1])):
            messages.append(f"the two halves between {first} and {second} do not interleave")
    # the ring: every unit on the array's edge is a dummy, and the grid has no hole
    columns = sorted({u["box"][0] for u in units})
    rows = sorted({u["box"][1] for u in units})
    at = {(u["box"][0], u["box"][1]): u for u in units}
    for x in columns:
        for y in rows:
            edge = x in (columns[0], columns[-1]) or y in (rows[0], rows[-1])
            unit = at.get((x, y))
            if unit is None:
                messages.append(f"no unit at {x / 1000:.3f}, {y / 1000:.3f} um of the array's grid")
            elif edge and not (unit["top"] == unit["bottom"] == dummy_net):
                messages.append(f"the unit at {x / 1000:.3f}, {y / 1000:.3f} um is on the array's edge but is no "
                                f"dummy with both plates on {dummy_net}")
    return messages


def _span(units):
    return (min(u["box"][0] for u in units), min(u["box"][1] for u in units),
            max(u["box"][2] for u in units), max(u["box"][3] for u in units))


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]
