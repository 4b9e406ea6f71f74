"""The capacitor block lpf5_caps: placement, wiring plan, schematic and the layout rule of its arrays"""
import copy
import json
from collections import Counter

import klayout.db as db
import pytest

from rotaxa import cap_array, filter_netlist, layout_rules, synth

SIDE = 10930


@pytest.fixture(scope="module")
def capacitors(design):
    document = synth.summary(synth.synthesise(design, log=lambda *_: None))
    return filter_netlist.capacitors(document)


@pytest.fixture(scope="module")
def plan(capacitors):
    return cap_array.plan_array(capacitors, SIDE, cap_array.choose_columns(capacitors, SIDE))


def test_every_unit_of_the_synthesis_is_placed_once(capacitors, plan):
    placed = Counter((u.top, u.bottom) for u in plan.units if not u.dummy)
    assert placed == cap_array.expected_units(capacitors)
    assert sum(placed.values()) == 144
    places = [(u.row, u.column) for u in plan.units]
    assert len(places) == len(set(places)) == plan.rows * plan.columns


def test_dummy_ring_on_every_edge(plan):
    for unit in plan.units:
        if unit.row in (0, plan.rows - 1) or unit.column in (0, plan.columns - 1):
            assert unit.dummy and unit.top == unit.bottom == "vss"


def test_centroids_at_the_centre(plan):
    # every capacitor of an even count sits with its centroid on the array's centre, so a linear gradient leaves
    # its ratio to the others; the odd halves of the bridging capacitors are off by less than a tenth of a pitch
    for (name, nets), (count, row, column) in cap_array.centroids(plan).items():
        print(f"{name} {nets}: {count} units, centroid {row:+.3f}, {column:+.3f} pitches")
        if count % 2 == 0:
            assert (row, column) == pytest.approx((0.0, 0.0), abs=1e-9)
        else:
            assert abs(row) <= 0.1 + 1e-9 and abs(column) <= 0.1 + 1e-9


def test_halves_alternate(plan):
    # along each row, a floating capacitor's two orientations alternate
    rows = {}
    for unit in sorted(plan.units, key=lambda u: (u.row, u.column)):
        if unit.capacitor == "C1":
            rows.setdefault(unit.row, []).append(unit.top)
    for tops in rows.values():
        assert all(a != b for a, b in zip(tops, tops[1:])), tops


def test_channel_tracks_keep_a_capacitors_nets_apart():
    pairs = {frozenset(("n1p", "n3p")), frozenset(("n1p", "n1n"))}
    order = cap_array.track_order({"n1p", "n3p", "n1n", "vss"}, ["n1p", "n1n", "n3p", "n3n", "vss"], pairs)
    assert order == ["n1p", "vss", "n3p", "vss", "n1n"]
    for a, b in zip(order, order[1:]):
        assert frozenset((a, b)) not in pairs


def test_one_mirrored_place_short_fails(capacitors):
    # an odd number of units left over on a grid with no centre place cannot be mirrored
    odd = copy.deepcopy(capacitors)
    odd[0]["instances"].append(dict(odd[0]["instances"][0], name="extra"))
    with pytest.raises(cap_array.ArrayError, match="mirrored place"):
        cap_array.place(odd, 10)


def test_schematic_lists_the_units_without_m(capacitors):
    text = cap_array.schematic(capacitors, {"device": "sky130_fd_pr__cap_mim_m3_1", "side_um": 10.93},
                               "designs/lpf5.toml", "synth.json")
    header = next(line for line in text.splitlines() if line.startswith(".subckt")).split()
    assert header[2:] == ["n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "n4p", "n4n", "outp", "outn", "rep_outp",
                          "rep_outn", "vss"]
    units = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(units) == 144 and " m=" not in text
    assert Counter((u[1], u[2]) for u in units) == cap_array.expected_units(capacitors)


# the array rule on units as the GDS reader returns them

def test_array_rule_holds_on_the_plan(capacitors, plan):
    units = cap_array.grid_units(plan)
    assert layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE) == []


def test_a_unit_of_another_size_fails(capacitors, plan):
    units = cap_array.grid_units(plan)
    inner = next(i for i, u in enumerate(units) if u["top"] != "vss")
    x, y, _, _ = units[inner]["box"]
    units[inner]["box"] = (x, y, x + SIDE - 10, y + SIDE)
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE)
    assert any("10920 x 10930 nm" in message for message in found)


def test_a_missing_unit_fails(capacitors, plan):
    units = cap_array.grid_units(plan)
    inner = next(i for i, u in enumerate(units) if u["top"] != "vss")
    removed = units.pop(inner)
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE)
    assert any(f"plate on {removed['top']} and the bottom plate on {removed['bottom']}" in m for m in found)
    assert any("no unit at" in m for m in found)


def test_one_orientation_only_fails(capacitors, plan):
    units = cap_array.grid_units(plan)
    for unit in units:
        if (unit["top"], unit["bottom"]) == ("n1n", "n1p"):
            unit["top"], unit["bottom"] = "n1p", "n1n"
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE)
    assert any("top plate on n1n and the bottom plate on n1p, against 12" in m for m in found)


def test_halves_side_by_side_fail(capacitors):
    # the right counts, but each half of C1 in a block of its own
    units, expected = [], Counter({("a", "b"): 4, ("b", "a"): 4})
    pitch = SIDE + cap_array.UNIT_GAP
    for column in range(10):
        for row in range(3):
            top = bottom = "vss"
            if row == 1 and 1 <= column <= 8:
                top, bottom = ("a", "b") if column <= 4 else ("b", "a")
            units.append({"box": (column * pitch, row * pitch, column * pitch + SIDE, row * pitch + SIDE),
                          "top": top, "bottom": bottom})
    found = layout_rules.check_arrays(units, expected, "vss", SIDE)
    assert found == ["the two halves between a and b do not interleave"]
    # interleaved, the same units hold
    for unit in units:
        column = unit["box"][0] // pitch
        if unit["top"] != "vss":
            unit["top"], unit["bottom"] = ("a", "b") if column % 2 else ("b", "a")
    assert layout_rules.check_arrays(units, expected, "vss", SIDE) == []


def test_a_missing_dummy_fails(capacitors, plan):
    units = cap_array.grid_units(plan)
    edge = next(i for i, u in enumerate(units) if u["top"] == "vss" and u["box"][0] == 0 and u["box"][1] > 0)
    units.pop(edge)
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE)
    assert found and all("no unit at 0.000" in m for m in found)


def test_a_signal_unit_on_the_edge_fails(capacitors, plan):
    units = cap_array.grid_units(plan)
    edge = next(i for i, u in enumerate(units) if u["box"][0] == 0 and u["box"][1] > 0)
    units[edge]["top"], units[edge]["bottom"] = "n1p", "n1n"
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE)
    assert any("is on the array's edge but is no dummy" in m for m in found)


# the GDS reader

def write_gds(path, plates):
    """A small array: metal3 plates, the MIM layer, MIM contacts and metal4 straps, ports as metal3 pin text"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    layer = {name: layout.layer(*number) for name, number in
             (("m3", (70, 20)), ("via3", (70, 44)), ("m4", (71, 20)), ("capm", (89, 44)), ("text", (70, 5)))}
    pitch = SIDE + 2000
    for index, (top, bottom) in enumerate(plates):
        x = index * pitch
        cell.shapes(layer["m3"]).insert(db.Box(x - 200, -200, x + SIDE + 200, SIDE + 200))
        cell.shapes(layer["capm"]).insert(db.Box(x, 0, x + SIDE, SIDE))
        cell.shapes(layer["via3"]).insert(db.Box(x + 1000, 1000, x + 1200, 1200))
        # the strap leaves the plate upwards to a via3 onto a metal3 pad that carries the top net's text
        cell.shapes(layer["m4"]).insert(db.Box(x + 900, 900, x + 1300, SIDE + 2000))
        cell.shapes(layer["via3"]).insert(db.Box(x + 1000, SIDE + 1700, x + 1200, SIDE + 1900))
        cell.shapes(layer["m3"]).insert(db.Box(x + 900, SIDE + 1600, x + 1300, SIDE + 2000))
        cell.shapes(layer["text"]).insert(db.Text(top, db.Trans(db.Point(x + 1100, SIDE + 1800))))
        cell.shapes(layer["text"]).insert(db.Text(bottom, db.Trans(db.Point(x + 5000, 5000))))
    layout.write(str(path))


def test_reader_names_both_plates(tmp_path):
    path = tmp_path / "tiny.gds"
    write_gds(path, [("a", "b"), ("b", "a"), ("vss", "vss")])
    units = layout_rules.read_units(path, "tiny")
    assert [(u["top"], u["bottom"]) for u in units] == [("a", "b"), ("b", "a"), ("vss", "vss")]
    assert {u["box"][2] - u["box"][0] for u in units} == {SIDE}


def test_reader_fails_on_a_missing_or_garbled_layout(tmp_path):
    with pytest.raises(layout_rules.RuleError, match="no such layout"):
        layout_rules.read_units(tmp_path / "none.gds", "tiny")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(layout_rules.RuleError):
        layout_rules.read_units(garbled, "tiny")
    path = tmp_path / "tiny.gds"
    write_gds(path, [("a", "b")])
    with pytest.raises(layout_rules.RuleError, match="no cell other"):
        layout_rules.read_units(path, "other")


def test_built_block_holds_the_rule(root, capacitors):
    gds = root / "build" / "layout" / "lpf5_caps.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make first")
    units = layout_rules.read_units(gds, "lpf5_caps")
    assert layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE) == []


def test_block_drawn_from_source_holds_the_rule(tmp_path, design, capacitors):
    # draw the block again from this checkout's code, so that a change of the drawing is read back from its GDS
    synthesis = tmp_path / "synth.json"
    synthesis.write_text(json.dumps(synth.summary(synth.synthesise(design, log=lambda *_: None)), default=float))
    _, gds, plan = cap_array.build(synthesis, "designs/lpf5.toml", tmp_path / "netlist", tmp_path / "layout")
    units = layout_rules.read_units(gds, plan.name)
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE)
    assert len(units) == len(plan.units) and found == []


# the strap's metal4 lies over the bottom plate and adds to every unit, so it covers only what holds the MIM contact:
# at most 2% of each unit's MIM layer (the drawn strap covers 1.2%; doubling its length raised the cap bench's error)
STRAP_SHARE = 0.02


def overlap(a, b):
    w = min(a[3], b[3]) - max(a[1], b[1])
    h = min(a[4], b[4]) - max(a[2], b[2])
    return w * h if w > 0 and h > 0 else 0


def test_strap_covers_a_small_part_of_each_plate(plan):
    mims = [r for r in plan.rectangles if r[0] == "capm"]
    metal4 = [r for r in plan.rectangles if r[0] == "m4"]
    contacts = [r for r in plan.rectangles if r[0] == "mimcc"]
    assert len(mims) == len(plan.units)
    for mim in mims:
        area = (mim[3] - mim[1]) * (mim[4] - mim[2])
        covered = sum(overlap(mim, r) for r in metal4)
        held = [c for c in contacts if overlap(mim, c)]
        assert 0 < covered <= STRAP_SHARE * area
        # the strap still holds a MIM contact of at least the via rule's side (via3.1: 320 nm)
        assert len(held) == 1 and min(held[0][3] - held[0][1], held[0][4] - held[0][2]) >= 320


def test_picture_of_a_block(tmp_path):
    import struct
    gds = tmp_path / "tiny.gds"
    write_gds(gds, [("a", "b"), ("b", "a")])
    png = cap_array.picture(gds, tmp_path / "tiny.png", name="tiny", width=300)
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    # two units side by side with their straps: wider than tall
    assert width == 300 and 0 < height < width
    with pytest.raises(cap_array.ArrayError, match="no such layout"):
        cap_array.picture(tmp_path / "none.gds", tmp_path / "none.png")
    with pytest.raises(cap_array.ArrayError, match="no cell other"):
        cap_array.picture(gds, tmp_path / "other.png", name="other")


def test_a_plate_on_no_labelled_net_fails_without_a_crash(capacitors, plan):
    units = cap_array.grid_units(plan)
    inner = next(i for i, u in enumerate(units) if u["top"] != "vss")
    units[inner]["top"] = None
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE)
    assert any("has a plate on no labelled net" in m for m in found)
    assert any("against" in m for m in found)


def test_width_where_a_group_wraps_apart_is_skipped(capacitors, monkeypatch):
    # at 6 columns a group wraps past a row's end, so its halves sit in opposite columns. That width is also too
    # long for the aspect limit, so the limit is lifted here to leave the array rule alone to skip it.
    six = cap_array.plan_array(capacitors, SIDE, 6)
    found = layout_rules.check_arrays(cap_array.grid_units(six), cap_array.expected_units(capacitors), "vss", SIDE)
    print(found)
    assert any("do not interleave" in message for message in found)
    monkeypatch.setattr(cap_array, "MAX_ASPECT", 10.0)
    with pytest.raises(cap_array.ArrayError):
        cap_array.choose_columns(capacitors, SIDE, widths=[6])
    assert cap_array.choose_columns(capacitors, SIDE, widths=[6, 7]) == 7
    chosen = cap_array.choose_columns(capacitors, SIDE)
    plan = cap_array.plan_array(capacitors, SIDE, chosen)
    units = cap_array.grid_units(plan)
    assert layout_rules.check_arrays(units, cap_array.expected_units(capacitors), "vss", SIDE) == []