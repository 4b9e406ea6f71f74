"""Transconductance range of the tuning rows"""
import json
import re
import tomllib

import pytest

from rotaxa.synth import synthesise
from rotaxa.tuning import (TuningError, cell_node_capacitance, measure_cell_capacitance, mim_corners, read_mim,
                           tuning_figures, unit_farad)

KIT_FILES = {"typical": (2.00e-15, 0.19e-15), "high": (2.231e-15, 0.35e-15), "low": (1.778e-15, 0.03e-15)}
NO_CELLS = {k: 0.0 for k in range(1, 6)}


@pytest.fixture(scope="module")
def synthesis(design):
    print("synthesising lpf5")
    return synthesise(design, log=lambda *a: None)


@pytest.fixture(scope="module")
def limits(root):
    return root / "signoff" / "lpf5.limits.toml"


def test_unit_value_by_hand():
    # 2.00 fF/um2 on 11.1 um squared and 0.19 fF/um on its 44.4 um edge
    typical = unit_farad(11.1, 2.00e-15, 0.19e-15)
    print(f"typical unit {typical * 1e15:.3f} fF")
    assert typical == pytest.approx(254.856e-15, rel=1e-9)
    high = unit_farad(11.1, 2.231e-15, 0.35e-15)
    low = unit_farad(11.1, 1.778e-15, 0.03e-15)
    print(f"high unit {high * 1e15:.3f} fF, low unit {low * 1e15:.3f} fF")
    assert high == pytest.approx(2.231e-15 * 123.21 + 0.35e-15 * 44.4, rel=1e-9)
    assert low == pytest.approx(1.778e-15 * 123.21 + 0.03e-15 * 44.4, rel=1e-9)


def test_kit_files_parse(design):
    corners = mim_corners(design.kit)
    for corner, (area, perimeter) in KIT_FILES.items():
        print(f"{corner}: camimc {corners[corner][0]:g}, cpmimc {corners[corner][1]:g}")
        assert corners[corner] == pytest.approx((area, perimeter), rel=1e-12)


@pytest.mark.parametrize("name", ["mim_absent.spice", "mim_no_cpmimc.spice", "mim_garbled.spice"])
def test_unreadable_corner_file_fails(root, name):
    path = root / "tests" / "cases" / name
    with pytest.raises(TuningError) as error:
        read_mim(path)
    print(error.value)


def test_kit_without_files_or_root_fails(monkeypatch):
    with pytest.raises(TuningError) as error:
        mim_corners("nokit")
    print(error.value)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TuningError) as error:
        mim_corners("sky130A")
    print(error.value)


def test_cells_on_each_node():
    # G_in, G_s and G_1c drive node 1, and G_s and G_1a take their input from it
    cells = cell_node_capacitance(5, 1.0, 100.0)
    print(cells)
    assert cells == {1: 302.0, 2: 202.0, 3: 202.0, 4: 202.0, 5: 202.0}


def expected_gm(synthesis, target, c_unit, c_typical, gm_typical=None):
    # gm_typical: the gm that tunes the ladder at the typical unit. The synthesis' own gm_tuned counts the cells'
    # capacitance at each node, so a ladder of MIM units alone needs the gm that the typical corner reports
    gm = synthesis.gm_tuned if gm_typical is None else gm_typical
    return gm * target / synthesis.cutoff_hz * c_unit / c_typical


def test_scaling_by_one_factor(synthesis, limits):
    # typical gives the synthesis' own unit, and the other corners scale it
    side = synthesis.capacitors.side_um
    area = synthesis.capacitors.unit_farad / side**2
    corners = {"typical": (area, 0.0), "high": (1.1 * area, 0.0), "low": (0.9 * area, 0.0)}
    result = tuning_figures(synthesis, limits, corners, NO_CELLS)
    c_typical = unit_farad(side, area, 0.0)
    typical = result["gm_tuned_s"]["tt"]
    floor = expected_gm(synthesis, 2.0e6, 0.9 * c_typical, c_typical, typical)
    ceiling = expected_gm(synthesis, 3.0e6, 1.1 * c_typical, c_typical, typical)
    print(f"floor {result['gm_floor_s'] * 1e6:.4f} uS (expected {floor * 1e6:.4f}), "
          f"ceiling {result['gm_ceiling_s'] * 1e6:.4f} uS (expected {ceiling * 1e6:.4f})")
    assert result["gm_floor_s"] == pytest.approx(floor, rel=1e-4)
    assert result["gm_ceiling_s"] == pytest.approx(ceiling, rel=1e-4)
    # with the cells' capacitance that the synthesis counted, the typical corner needs the synthesis' own gm
    with_cells = tuning_figures(synthesis, limits, corners, synthesis.capacitors.cell_node_farad)
    assert with_cells["gm_tuned_s"]["tt"] == pytest.approx(synthesis.gm_tuned, rel=1e-4)
    assert (result["floor_corner"], result["ceiling_corner"]) == ("ff", "ss")

    # swap the capacitor corners, so the picks follow the values and not the names
    swapped = tuning_figures(synthesis, limits, dict(corners, high=corners["low"], low=corners["high"]),
                             NO_CELLS)
    print(f"swapped: floor at {swapped['floor_corner']}, ceiling at {swapped['ceiling_corner']}")
    assert (swapped["floor_corner"], swapped["ceiling_corner"]) == ("ss", "ff")
    assert swapped["gm_floor_s"] == pytest.approx(expected_gm(synthesis, 2.0e6, 0.9 * c_typical, c_typical,
                                                              typical), rel=1e-4)


def test_kit_corners_against_the_hand_value(synthesis, limits, design):
    result = tuning_figures(synthesis, limits, mim_corners(design.kit), NO_CELLS)
    side, unit = synthesis.capacitors.side_um, synthesis.capacitors.unit_farad
    low = KIT_FILES["low"][0] * side**2 + KIT_FILES["low"][1] * 4 * side
    high = KIT_FILES["high"][0] * side**2 + KIT_FILES["high"][1] * 4 * side
    print(f"floor {result['gm_floor_s'] * 1e6:.3f} uS at {result['floor_corner']}, "
          f"ceiling {result['gm_ceiling_s'] * 1e6:.3f} uS at {result['ceiling_corner']}")
    # the typical corner's unit is the kit's, which the synthesis' unit model misses by under 1%
    typical = KIT_FILES["typical"][0] * side**2 + KIT_FILES["typical"][1] * 4 * side
    gm_typical = result["gm_tuned_s"]["tt"]
    assert result["gm_floor_s"] == pytest.approx(expected_gm(synthesis, 2.0e6, low, typical, gm_typical), rel=1e-4)
    assert result["gm_ceiling_s"] == pytest.approx(expected_gm(synthesis, 3.0e6, high, typical, gm_typical),
                                                   rel=1e-4)
    assert 30e-6 < result["gm_floor_s"] < 36e-6
    assert 58e-6 < result["gm_ceiling_s"] < 70e-6


def test_corners_in_either_order(synthesis, limits, root, design):
    cells = cell_node_capacitance(5, 15e-15, 10e-15)
    corners = mim_corners(design.kit)
    listed = tuning_figures(synthesis, limits, corners, cells)
    reordered = tuning_figures(synthesis, root / "tests" / "cases" / "tuning_limits_reordered.toml", corners,
                               cells)
    for result in (listed, reordered):
        print(f"corners {list(result['gm_tuned_s'])}: floor at {result['floor_corner']}, "
              f"ceiling at {result['ceiling_corner']}")
        assert (result["floor_corner"], result["ceiling_corner"]) == ("ff", "ss")
        assert result["gm_floor_s"] == pytest.approx(listed["gm_floor_s"], rel=1e-9)
        assert result["gm_ceiling_s"] == pytest.approx(listed["gm_ceiling_s"], rel=1e-9)


def test_lpf5_figures(synthesis, limits, design):
    for name, cells in (("no cell capacitance", NO_CELLS),
                        ("15 fF in, 10 fF out", cell_node_capacitance(5, 15e-15, 10e-15))):
        result = tuning_figures(synthesis, limits, mim_corners(design.kit), cells)
        tuned = ", ".join(f"{corner} {gm * 1e6:.3f}" for corner, gm in result["gm_tuned_s"].items())
        print(f"{name}: gm_floor {result['gm_floor_s'] * 1e6:.3f} uS at {result['floor_corner']}, "
              f"gm_ceiling {result['gm_ceiling_s'] * 1e6:.3f} uS at {result['ceiling_corner']}; "
              f"gm for {synthesis.cutoff_hz / 1e6:.4f} MHz: {tuned} uS")
        assert 30e-6 < result["gm_floor_s"] < 37e-6
        assert 58e-6 < result["gm_ceiling_s"] < 72e-6


def standin_values(root):
    text = (root / "tests" / "cases" / "standin_gm_ota.spice").read_text()
    value = {name: float(re.search(rf"^{name} \S+ \S+ (\S+)$", text, re.MULTILINE).group(1))
             for name in ("cin", "cout", "rout")}
    return value["cin"], value["cout"], 1 / value["rout"]


def test_standin_capacitors_read_back(root, tmp_path):
    cases = root / "tests" / "cases"
    netlists = {"gm_ota": cases / "standin_gm_ota.spice", "gm_bias": cases / "standin_gm_bias.spice"}
    c_in, c_out, g_out = measure_cell_capacitance(netlists, tmp_path / "standin", 0.875)
    expected = standin_values(root)
    print(f"C_in {c_in * 1e15:.3f} fF, C_out {c_out * 1e15:.3f} fF, G_out {g_out * 1e6:.4f} uS "
          f"(stand-in {expected[0] * 1e15:g} fF, {expected[1] * 1e15:g} fF, {expected[2] * 1e6:g} uS)")
    assert c_in == pytest.approx(expected[0], rel=0.01)
    assert c_out == pytest.approx(expected[1], rel=0.01)
    assert g_out == pytest.approx(expected[2], rel=0.01)


def test_missing_netlist_fails(root, tmp_path):
    cases = root / "tests" / "cases"
    netlists = {"gm_ota": cases / "absent_gm_ota.spice", "gm_bias": cases / "standin_gm_bias.spice"}
    with pytest.raises(TuningError) as error:
        measure_cell_capacitance(netlists, tmp_path / "missing", 0.875)
    print(error.value)
    assert not (tmp_path / "missing").exists()


def test_signoff_tuning_rows_are_the_computed_figures_or_stricter(root):
    # build/size/tuning.json is what python3 -m rotaxa size computed for the built cells
    computed = json.loads((root / "build" / "size" / "tuning.json").read_text())
    config = tomllib.loads((root / "signoff" / "lpf5.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    floor, ceiling = computed["gm_floor_s"] * 1e6, computed["gm_ceiling_s"] * 1e6
    print(f"computed floor {floor:.4f} uS and ceiling {ceiling:.4f} uS; rows {rows['gm_tune_floor']['max']} "
          f"and {rows['gm_tune_ceiling']['min']}")
    # The floor row followed the computed figure down to 32.33 uS; the gain cells' outputs on node 1 raised the
    # computation to 33.87 uS, and a row is never eased, so it keeps 32.33.
    assert rows["gm_tune_floor"]["max"] <= round(floor, 2)
    # The ceiling row read 66.50 uS when the MIM units still carried the cells' own capacitance; with the cells
    # subtracted in the synthesis, and then the CMFB compensation capacitors among them, the computation gives
    # 63.06 uS, and a row is never eased, so it keeps 66.50.
    assert rows["gm_tune_ceiling"]["min"] >= round(ceiling, 2)
