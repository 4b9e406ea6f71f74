"""Transconductor sizing and the operating-point check"""
import subprocess
import sys

import pytest

from rotaxa import cells, sizing
from rotaxa.figures import MeasurementError
from rotaxa.kits import characterise as kit_data
from rotaxa.spec import read_document


@pytest.fixture(scope="module")
def table():
    return kit_data.load("sky130A")


@pytest.fixture(scope="module")
def targets(root):
    return sizing.load_targets(read_document(root / "designs" / "lpf5.toml"), "lpf5.toml")


@pytest.fixture(scope="module")
def sized(table, targets):
    return sizing.size(table, targets)


def test_sizing_keeps_the_filter_budget_and_the_windows(sized, targets):
    filter_current = {c: (targets.cells * sized.figures["cell_units"] + sizing.BIAS_UNITS) * unit
                      for c, unit in sized.unit_current.items()}
    print("filter current " + ", ".join(f"{c} {i * 1e3:.3f} mA" for c, i in filter_current.items()))
    assert max(filter_current.values()) <= targets.filter_current
    for corner, window in sized.window.items():
        assert window["low"] <= sized.vcm[corner] <= window["high"]
    assert 0 < sized.vtune_tuned < targets.tune_max


def test_degenerated_pair_gm_by_hand(sized, table):
    # gm = 1 / (2 / gm1 + R) with R the range device at the tuned vtune
    model = sizing.Model(table, "nfet_01v8", "tt", sizing.LENGTHS["range"])
    pair = sizing.Model(table, "nfet_01v8", "tt", sizing.LENGTHS["pair"])
    tail = sizing.TAIL_UNITS * sized.unit_current["tt"]
    gm1 = pair.gm(tail, sized.ota.device("m1").squares)
    resistance = model.triode_resistance(sized.ota.device("mr").squares, sized.vtune_tuned,
                                         sized.figures["source_tt"])
    print(f"gm1 {gm1 * 1e6:.1f} uS, R {resistance / 1e3:.2f} kOhm")
    assert 1 / (2 / gm1 + resistance) == pytest.approx(50e-6, rel=1e-3)


def test_current_mirrors_use_equal_fingers(sized):
    unit_n = sized.ota.device("m3a")
    for name in ("m3b", "m7a", "m7b", "m10a", "m10b"):
        assert (sized.ota.device(name).w, sized.ota.device(name).l) == (unit_n.w, unit_n.l)
    assert sized.bias.device("mn3").w == unit_n.w
    unit_p = sized.ota.device("m4a")
    for name in ("m4b", "m11", "m12"):
        assert (sized.ota.device(name).w, sized.ota.device(name).l) == (unit_p.w, unit_p.l)


def test_a_cell_too_small_for_its_gm_is_refused(table, targets):
    small = sizing.Targets(**{**targets.__dict__, "cell_current": 1e-6})
    with pytest.raises(sizing.SizingError, match="50 uS needs at least"):
        sizing.size(table, small)


def test_bad_targets_write_nothing(root, tmp_path):
    design = (root / "designs" / "lpf5.toml").read_text().replace("cell_current_a = 40e-6", "cell_current_a = 1e-6")
    (tmp_path / "small.toml").write_text(design)
    result = subprocess.run([sys.executable, "-m", "rotaxa", "size", str(tmp_path / "small.toml"),
                             "--build", str(tmp_path / "build")], cwd=root, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 2 and "1 uA target" in result.stderr
    assert not (tmp_path / "build").exists()


def test_unknown_kit_is_refused(root, tmp_path):
    result = subprocess.run([sys.executable, "-m", "rotaxa", "size", "tests/cases/nokit.toml",
                             "--build", str(tmp_path / "build")], cwd=root, capture_output=True, text=True)
    assert result.returncode == 2 and "unknown kit 'nokit'" in result.stderr
    assert not (tmp_path / "build").exists()


def _simulated(gm, id=1e-6, vds=0.5, vdsat=0.1):
    return {"id": id, "gm": gm, "vds": vds, "vdsat": vdsat}


@pytest.mark.parametrize("ratio, held", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_gm_just_past_ten_percent_fails(sized, ratio, held):
    predicted = [{"cell": "gm_ota", "device": "m1", "id": 1e-6, "gm": 100e-6, "vds": 0.5, "vdsat": 0.1}]
    rows = cells.compare(sized, predicted, {("gm_ota", "m1"): _simulated(100e-6 * ratio)})
    assert rows[0]["gm_ok"] is held


@pytest.mark.parametrize("vds, held", [(0.101, True), (0.099, False)])
def test_saturated_device_out_of_region_fails(sized, vds, held):
    rows = cells.compare(sized, [], {("gm_ota", "m3a"): _simulated(10e-6, vds=vds)})
    assert rows[0]["region_ok"] is held


def test_triode_device_in_saturation_fails(sized):
    rows = cells.compare(sized, [], {("gm_ota", "mr"): _simulated(1e-6, vds=0.3, vdsat=0.1)})
    assert rows[0]["region_ok"] is False


def _log(sized, skip=None, garble=None):
    lines = ["node outp 1.1", "node outn 1.1", "node vcm 1.1", "supply idd -5e-05"]
    for probe in cells._probes(sized):
        if (probe["device"], probe["finger"]) == skip:
            continue
        values = "1e-06 2e-05 0.5 0.1"
        if (probe["device"], probe["finger"]) == garble:
            values = "1e-06 oops 0.5 0.1"
        lines.append(f"device {probe['cell']} {probe['device']} {probe['finger']} {values}")
    return "\n".join(lines)


def test_operating_point_sums_fingers(sized):
    devices, nodes = cells.parse_operating_point(_log(sized), sized)
    fingers = sized.ota.device("m4a").m
    assert devices[("gm_ota", "m4a")]["gm"] == pytest.approx(fingers * 2e-5)
    assert nodes["vcm"] == 1.1


@pytest.mark.parametrize("damage", [{"skip": ("m1", 1)}, {"garble": ("m2", 2)}])
def test_missing_or_garbled_operating_point_fails(sized, damage):
    with pytest.raises(MeasurementError):
        cells.parse_operating_point(_log(sized, **damage), sized)


def test_prediction_against_ngspice_at_one_point(sized, table, tmp_path, root):
    # one finger of the input pair, biased at its predicted current, against the equations
    netlists = cells.write_netlists(sized, tmp_path / "netlist", "test")
    devices, nodes = cells.run_operating_point(sized, netlists, tmp_path / "op", "tt")
    _, predicted = sizing.predict(table, sized, "tt")
    pair = next(row for row in predicted if row["device"] == "m1")
    simulated = devices[("gm_ota", "m1")]
    print(f"m1 gm: predicted {pair['gm'] * 1e6:.1f} uS, ngspice {simulated['gm'] * 1e6:.1f} uS")
    assert simulated["gm"] == pytest.approx(pair["gm"], rel=0.1)


def test_layout_descriptions_place_every_device_once(sized):
    for cell in (sized.ota, sized.bias):
        description = cells.layout_description(cell)
        placed = [name for row in description["rows"] for name in row]
        print(f"{cell.name}: {len(placed)} devices in {len(description['rows'])} rows")
        assert sorted(placed) == sorted(device.name for device in cell.devices)
        widths = {name: w for name, _, w, *_ in description["devices"]}
        assert all(widths[d.name] == pytest.approx(d.w * d.m) for d in cell.devices)
