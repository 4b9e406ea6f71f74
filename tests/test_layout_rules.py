"""Guard-ring and common-centroid rules"""
from types import SimpleNamespace

import klayout.db as db
import pytest

from rotaxa import layout_rules
from rotaxa.layout_rules import RuleError


def write_gds(path, ring="closed", well=True, well_ring=True, p_diffusion=True):
    """A small cell: n diffusion, p diffusion in a well, and the rings asked for (nm)"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("toy")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    box(layout_rules.DIFF, 2000, 2000, 4000, 3000)
    box(layout_rules.NSDM, 1900, 1900, 4100, 3100)
    if ring != "none":
        bands = [(0, 0, 20000, 400), (0, 19600, 20000, 20000), (0, 0, 400, 20000), (19600, 0, 20000, 20000)]
        if ring == "open":
            bands[1] = (0, 19600, 15000, 20000)
            bands[3] = (19600, 0, 20000, 15000)
        for band in bands:
            box(layout_rules.TAP, *band)
            box(layout_rules.PSDM, *band)
    if well:
        box(layout_rules.NWELL, 6000, 6000, 16000, 16000)
        if p_diffusion:
            box(layout_rules.DIFF, 9000, 9000, 12000, 10000)
            box(layout_rules.PSDM, 8900, 8900, 12100, 10100)
        if well_ring:
            for band in [(6500, 6500, 15500, 6900), (6500, 15100, 15500, 15500), (6500, 6500, 6900, 15500),
                         (15100, 6500, 15500, 15500)]:
                box(layout_rules.TAP, *band)
                box(layout_rules.NSDM, *band)
    layout.write(str(path))
    return path


def test_closed_rings_hold(tmp_path):
    assert layout_rules.check_rings(write_gds(tmp_path / "toy.gds"), "toy") == []


@pytest.mark.parametrize("ring", ["open", "none"])
def test_open_or_missing_substrate_ring_is_found(tmp_path, ring):
    messages = layout_rules.check_rings(write_gds(tmp_path / "toy.gds", ring=ring), "toy")
    print(messages)
    assert messages == ["toy: p+ guard ring missing or open around the cell"]


def test_missing_well_ring_is_found(tmp_path):
    messages = layout_rules.check_rings(write_gds(tmp_path / "toy.gds", well_ring=False), "toy")
    assert messages == ["toy: n+ ring missing or open around the n-well"]


def test_cell_without_a_well_needs_no_well_ring(tmp_path):
    assert layout_rules.check_rings(write_gds(tmp_path / "toy.gds", well=False), "toy") == []


@pytest.mark.parametrize("well_ring", [True, False])
def test_well_without_p_diffusion_needs_no_well_ring(tmp_path, well_ring):
    path = write_gds(tmp_path / "toy.gds", well_ring=well_ring, p_diffusion=False)
    messages = layout_rules.check_rings(path, "toy")
    print(well_ring, messages)
    assert messages == []


@pytest.mark.parametrize("name", ["absent.gds", "empty.gds"])
def test_missing_layout_or_cell_fails(tmp_path, name):
    if name == "empty.gds":
        layout = db.Layout()
        layout.create_cell("other")
        layout.write(str(tmp_path / name))
    with pytest.raises(RuleError):
        layout_rules.check_rings(tmp_path / name, "toy")


def plan(*names):
    """A plan of one row whose units each hold one finger of the named device"""
    units = [SimpleNamespace(name=("xdummy_m1_left" if name == "dummy" else f"x{name}_0"), fingers=1)
             for name in names]
    return SimpleNamespace(rows=[SimpleNamespace(units=units)])


@pytest.mark.parametrize("names, held", [
    (("dummy", "m1", "m2", "m2", "m1", "dummy"), True),
    (("dummy", "m2", "m1", "m1", "m2", "dummy"), False),
    (("dummy", "m1", "m1", "m2", "m2", "dummy"), False),
    (("m1", "m2", "m2", "m1", "dummy"), False),
    (("m1", "m1", "m2", "m2", "m1", "dummy"), False),
    (("dummy", "m1", "m2", "m2", "m1", "m1"), False),
])
def test_pair_order_and_dummies(monkeypatch, names, held):
    monkeypatch.setattr(layout_rules, "plan_layout", lambda description: plan(*names))
    messages = layout_rules.check_pairs({"name": "toy", "matched": [("m1", "m2")]})
    print(names, messages)
    assert (messages == []) is held
