"""Transconductor sizing and the operating-point check"""
import math
import subprocess
import sys

import pytest

from rotaxa import cells, sizing
from rotaxa.figures import MeasurementError
from rotaxa.kits import characterise as kit_data
from rotaxa.spec import read_document

# a generous allowance for gm_bias, in tail units at the ceiling
BIAS_UNITS = 40
UNIT_N = ("m3a", "m3b", "m10a", "m10b", "nc1", "nm", "ncb", "nvb")
UNIT_P = ("m4a", "m4b", "m5a", "m5b", "m11", "m11c", "m12", "m12c", "pm", "pn", "m5r")
REFERENCE_P = ("p1", "p2", "p3", "pf", "pv")
FAKE_SHARES = {"tt": 0.9, "ss": 0.85, "ff": 0.97, "ss_cold": 1.0, "ff_hot": 0.8}
FAKE_GATES = {"tt": 1.07, "ss": 1.15, "ff": 1.03, "ss_cold": 1.10, "ff_hot": 1.05}


@pytest.fixture(scope="module")
def table():
    return kit_data.load("sky130A")


@pytest.fixture(scope="module")
def targets(root):
    return sizing.load_targets(read_document(root / "designs" / "lpf5.toml"), "lpf5.toml")


@pytest.fixture(scope="module")
def sized(table, targets):
    print("sizing lpf5 by the equations")
    return sizing.size(table, targets)


def _device(sized, name):
    for cell in (sized.ota, sized.bias):
        if name in {device.name for device in cell.devices}:
            return cell.device(name)
    raise KeyError(name)


# budget and tuning law

def test_sizing_keeps_the_filter_budget(sized, targets):
    ceiling = sized.figures["cell_current_ceiling"]
    filter_current = {c: targets.cells * ceiling[c] + BIAS_UNITS * sizing.ceiling_unit(sized.reference_current[c])
                      for c in sizing.CORNERS}
    print("filter current at the ceiling " + ", ".join(f"{c} {i * 1e3:.3f} mA" for c, i in filter_current.items()))
    assert max(filter_current.values()) <= targets.filter_current
    print(f"tuned vtune {sized.vtune_tuned:.3f} V against {targets.tune_max:g} V")
    assert 0 < sized.vtune_tuned < targets.tune_max


def test_degenerated_pair_gm_by_hand(sized, table, targets):
    # gm = 1 / (2 / gm1 + n R) with R the range device's two halves in series, each from the midpoint at the
    # sources' level with its gate on the range diode, and each side of the pair at its tail less half the diode's
    # current, which is the converter's whole current (8 of its 8 fingers)
    vtune = sized.vtune_tuned
    converter = sizing.converter_current(table, sized, "tt", vtune)
    nodes = sizing.levels(table, sized, "tt", converter)
    pair = sizing.Model(table, "nfet_01v8", "tt", sizing.LENGTHS["pair"])
    resistor = sizing.Model(table, "nfet_01v8", "tt", sizing.LENGTHS["range"])
    tail = sizing.TAIL_FINGERS * sizing.tail_unit(sized.reference_current["tt"], converter)
    assert tail == pytest.approx(sizing.TAIL_FINGERS * nodes["unit"], rel=1e-12)
    diode = converter * 8 / 8
    gm1 = pair.gm(tail - diode / 2, sized.ota.device("m1").squares)
    halves = [sized.ota.device(name) for name in ("mra", "mrb")]
    assert [(d.s, d.g, d.d) for d in halves] == [("smid", "rgate", "sp"), ("sn", "rgate", "smid")]
    resistance = sum(resistor.triode_resistance(d.squares, nodes["rgate"], nodes["source"]) for d in halves)
    gm = 1 / (2 / gm1 + pair.p["n"] * resistance)
    print(f"vtune {vtune:.3f} V: tail {tail * 1e6:.2f} uA, diode {diode * 1e6:.2f} uA, gm1 {gm1 * 1e6:.1f} uS, "
          f"R {resistance / 1e3:.2f} kOhm, n {pair.p['n']:.3f}, gm {gm * 1e6:.3f} uS")
    assert gm == pytest.approx(sizing.cell_gm(table, sized, "tt", vtune), rel=1e-3)
    assert gm == pytest.approx(targets.gm, rel=1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_converter_runs_from_off_to_its_limit(sized, table, targets, corner):
    # the mirror diode carries the range floor alone with the ramp device off, and the floor over the limit at the top
    off = sizing.converter_current(table, sized, corner, 0.0)
    top = sizing.converter_current(table, sized, corner, targets.tune_max)
    limit = sizing.LIMIT_FINGERS * sized.reference_current[corner]
    floor = sizing.RANGE_FLOOR_SHARE * sized.reference_current[corner]
    print(f"{corner}: converter {off * 1e6:.3f} uA at 0 V, {top * 1e6:.3f} uA at {targets.tune_max:g} V, "
          f"limit {limit * 1e6:.3f} uA, floor {floor * 1e9:.2f} nA")
    assert off == pytest.approx(floor, rel=1e-12)
    assert 10e-9 < floor < 0.02 * limit
    assert top == pytest.approx(limit + floor, rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cell_gm_rises_with_vtune(sized, table, corner):
    grid = [round(0.05 * k, 2) for k in range(43)]
    gm = [sizing.cell_gm(table, sized, corner, v) for v in grid]
    print(f"{corner}: " + ", ".join(f"{v:.2f} V {g * 1e6:.2f} uS" for v, g in zip(grid, gm)))
    # the levels are solved to 1e-9 V, so gm is resolved to about 1e-8 of itself: a fall within 1e-7 of gm is below
    # the model's resolution (at ff the model's gm falls by 6e-13 of itself between 0.10 and 0.15 V, where the
    # converter carries femtoamps and its boost lifts the tails)
    drops = [(grid[k], grid[k + 1]) for k in range(len(grid) - 1) if gm[k + 1] < gm[k] * (1 - 1e-7)]
    print(f"{corner}: gm falls between " + (", ".join(f"{a:.2f} and {b:.2f} V" for a, b in drops) or "no points"))
    assert not drops
    assert gm[-1] > gm[0]


# device equations

def test_strong_inversion_vgs_by_hand(table):
    # overdrive^2 = s (1 + theta overdrive) with s = 2 n I / (squares kp) = 0.1 V^2 and theta 0.5 / V
    model = sizing.Model(table, "nfet_01v8", "tt", sizing.LENGTHS["resistor"])
    model.p = {**model.p, "triode_vth_v": 0.6, "gamma_sqrt_v": 0.4, "phi_v": 0.8, "n": 1.5,
               "triode_kp_a_per_v2": 5e-4, "triode_theta_per_v": 0.5}
    overdrive = (0.05 + math.sqrt(0.05**2 + 0.4)) / 2
    threshold = 0.6 + 0.4 * (math.sqrt(1.0) - math.sqrt(0.8))
    print(f"overdrive {overdrive:.6f} V, threshold {threshold:.6f} V at vsb 0.2 V")
    assert overdrive**2 == pytest.approx(0.1 * (1 + 0.5 * overdrive), rel=1e-12)
    assert model.vgs_strong(1e-6, 0.06) == pytest.approx(0.6 + overdrive, rel=1e-9)
    assert model.vgs_strong(1e-6, 0.06, vsb=0.2) == pytest.approx(threshold + overdrive, rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_diode_vgs_rises_between_its_two_forms(sized, table, corner):
    model = sizing.Model(table, "nfet_01v8", corner, sizing.LENGTHS["range_diode"])
    squares = sized.ota.device("mrd").squares
    currents = [1e-12 * 10 ** (k / 10) for k in range(81)]
    diode = [model.vgs_diode(i, squares, vsb=0.2) for i in currents]
    weak = [model.vgs(i, squares, vsb=0.2) for i in currents]
    strong = [model.vgs_strong(i, squares, vsb=0.2) for i in currents]
    print(f"{corner}: mrd vgs {diode[0]:.3f} V at 1 pA, {diode[40]:.3f} V at 10 nA, {diode[-1]:.3f} V at 100 uA")
    assert all(b > a for a, b in zip(diode, diode[1:]))
    assert all(min(w, s) <= d <= max(w, s) for d, w, s in zip(diode, weak, strong))


# devices

def test_current_mirrors_use_equal_fingers(sized):
    for family in (UNIT_N, UNIT_P, REFERENCE_P):
        template = _device(sized, family[0])
        sizes = {name: (_device(sized, name).model, _device(sized, name).w, _device(sized, name).l)
                 for name in family}
        print(f"{family[0]} family: {template.w:.2f} um / {template.l:.2f} um fingers on {len(family)} devices")
        assert set(sizes.values()) == {(template.model, template.w, template.l)}


@pytest.mark.parametrize("given_scale", [False, True], ids=["equations scale", "given scale"])
def test_a_cell_too_small_for_its_gm_is_refused(sized, table, targets, given_scale):
    small = sizing.Targets(**{**targets.__dict__, "cell_current": 1e-6})
    scale = sized.reference_scale if given_scale else None
    with pytest.raises(sizing.SizingError, match="50 uS needs at least") as error:
        sizing.size(table, small, scale)
    print(error.value)


def test_bad_targets_write_nothing(root, tmp_path):
    design = (root / "designs" / "lpf5.toml").read_text().replace("cell_current_a = 40e-6", "cell_current_a = 1e-6")
    (tmp_path / "small.toml").write_text(design)
    result = subprocess.run([sys.executable, "-m", "rotaxa", "size", str(tmp_path / "small.toml"),
                             "--build", str(tmp_path / "build")], cwd=root, capture_output=True, text=True)
    print(f"exit {result.returncode}: " + " | ".join(result.stderr.strip().splitlines()[-2:]))
    assert not (tmp_path / "build").exists()
    assert result.returncode == 2 and "1 uA target" in result.stderr


def test_unknown_kit_is_refused(root, tmp_path):
    result = subprocess.run([sys.executable, "-m", "rotaxa", "size", "tests/cases/nokit.toml",
                             "--build", str(tmp_path / "build")], cwd=root, capture_output=True, text=True)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 2 and "unknown kit 'nokit'" in result.stderr
    assert not (tmp_path / "build").exists()


# operating-point comparison

def _simulated(gm, id=1e-6, vds=0.5, vdsat=0.1):
    return {"id": id, "gm": gm, "vds": vds, "vdsat": vdsat}


@pytest.mark.parametrize("ratio, held", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_gm_just_past_ten_percent_fails(sized, ratio, held):
    predicted = [{"cell": "gm_ota", "device": "m1", "id": 1e-6, "gm": 100e-6, "vds": 0.5, "vdsat": 0.1}]
    rows = cells.compare(sized, predicted, {("gm_ota", "m1"): _simulated(100e-6 * ratio)})
    print(f"gm at {ratio:.3f} of the prediction: error {rows[0]['gm_error']:+.2%}, held {rows[0]['gm_ok']}")
    assert rows[0]["gm_ok"] is held


@pytest.mark.parametrize("vds, held", [(0.101, True), (0.099, False)])
def test_saturated_device_out_of_region_fails(sized, vds, held):
    rows = cells.compare(sized, [], {("gm_ota", "m3a"): _simulated(10e-6, vds=vds)})
    print(f"m3a at vds {vds} V over vdsat 0.1 V: region held {rows[0]['region_ok']}")
    assert rows[0]["region_ok"] is held


def test_triode_device_in_saturation_fails(sized):
    rows = cells.compare(sized, [], {("gm_ota", "mra"): _simulated(1e-6, vds=0.3, vdsat=0.1)})
    print(f"mra at vds 0.3 V over vdsat 0.1 V: region held {rows[0]['region_ok']}")
    assert rows[0]["region_ok"] is False


@pytest.mark.parametrize("share, held", [(0.99, True), (1.01, False)])
def test_idle_saturated_device_has_no_region_to_keep(sized, share, held):
    current = share * cells.OFF_CURRENT
    rows = cells.compare(sized, [], {("gm_bias", "pc"): _simulated(0.0, id=current, vds=0.05, vdsat=0.1)})
    print(f"pc at {current * 1e9:.1f} nA out of saturation: region held {rows[0]['region_ok']}")
    assert rows[0]["region_ok"] is held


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
    print(f"m4a: {fingers} fingers, gm {devices[('gm_ota', 'm4a')]['gm'] * 1e6:.1f} uS")
    assert devices[("gm_ota", "m4a")]["gm"] == pytest.approx(fingers * 2e-5)
    assert devices[("gm_bias", "n2")]["id"] == pytest.approx(sized.bias.device("n2").m * 1e-6)
    assert nodes["vcm"] == 1.1


@pytest.mark.parametrize("damage", [{"skip": ("m1", 1)}, {"garble": ("m2", 2)}])
def test_missing_or_garbled_operating_point_fails(sized, damage):
    with pytest.raises(MeasurementError) as error:
        cells.parse_operating_point(_log(sized, **damage), sized)
    print(error.value)


# reference calibration

def test_reference_line_is_read():
    log = "Circuit: * gm_bias reference at tt\n\nreference 1.502e-06 1.07501\nngspice done\n"
    current, gate = cells.read_reference(log)
    print(f"reference {current * 1e6:.3f} uA, gate {gate:.4f} V")
    assert (current, gate) == (1.502e-06, 1.07501)


@pytest.mark.parametrize("log", [
    "Circuit: * gm_bias reference at tt\nngspice done\n",
    "reference 1.502e-06 1.07501\nreference 1.502e-06 1.07501\n",
    "reference 1.502e-06 oops\n",
    "reference 1.502e-06\n",
    "reference -1.502e-06 1.07501\n",
    "reference 1.502e-06 3.2\n",
], ids=["missing", "repeated", "garbled", "short", "negative current", "gate over 3 V"])
def test_bad_reference_line_fails(log):
    with pytest.raises(MeasurementError) as error:
        cells.read_reference(log)
    print(error.value)


def _fake_measurement(budget, exponent, calibrated_scale):
    """Currents that follow the scale to the given power and meet the budget at the calibrated scale"""
    scales = []

    def measure(sized, build, source, corners=sizing.CORNERS):
        scales.append(sized.reference_scale)
        worst = budget * (sized.reference_scale / calibrated_scale) ** exponent
        return {c: (worst * FAKE_SHARES[c], FAKE_GATES[c]) for c in corners}

    return measure, scales


def test_calibration_converges_within_its_steps(table, targets, tmp_path, monkeypatch):
    budget = sizing.reference_budget(targets)
    measure, scales = _fake_measurement(budget, cells.CURRENT_EXPONENT, 1.0)
    monkeypatch.setattr(cells, "measure_reference", measure)
    result = cells.calibrate(table, targets, tmp_path, "test")
    worst = max(result.reference_current.values())
    print(f"{len(scales)} measurements, scale {result.reference_scale:.4f}, worst {worst * 1e6:.3f} uA "
          f"against {budget * 1e6:.3f} uA")
    assert len(scales) <= cells.CALIBRATION_STEPS
    assert abs(worst / budget - 1) <= cells.CALIBRATION_TOLERANCE
    assert result.reference_scale == scales[-1]
    expected = measure(result, tmp_path, "test")
    assert result.reference_current == {c: current for c, (current, _) in expected.items()}
    assert result.reference_gate == FAKE_GATES


def test_slow_calibration_ends_after_its_steps(table, targets, tmp_path, monkeypatch):
    budget = sizing.reference_budget(targets)
    measure, scales = _fake_measurement(budget, 0.5, 1.0)
    monkeypatch.setattr(cells, "measure_reference", measure)
    result = cells.calibrate(table, targets, tmp_path, "test")
    worst = max(result.reference_current.values())
    print(f"{len(scales)} measurements at scales " + ", ".join(f"{s:.4f}" for s in scales)
          + f"; worst {worst * 1e6:.3f} uA against {budget * 1e6:.3f} uA")
    assert len(scales) == cells.CALIBRATION_STEPS + 1
    assert abs(worst / budget - 1) > cells.CALIBRATION_TOLERANCE
    assert result.reference_scale == scales[-1]
    expected = measure(result, tmp_path, "test")
    assert result.reference_current == {c: current for c, (current, _) in expected.items()}
    assert result.reference_gate == FAKE_GATES


# ngspice

def test_prediction_against_ngspice_at_one_point(sized, table, targets, tmp_path):
    # correct the scale by one tt measurement, since the equations miss the reference by tens of percent
    first = cells.measure_reference(sized, tmp_path / "first", "test", corners=("tt",))
    ratio = first["tt"][0] / sized.reference_current["tt"]
    scale = sized.reference_scale * ratio ** (-1 / cells.CURRENT_EXPONENT)
    print(f"reference at scale {sized.reference_scale:.4f}: {first['tt'][0] * 1e6:.3f} uA measured, "
          f"{sized.reference_current['tt'] * 1e6:.3f} uA by the equations; scale {scale:.4f} next")

    # size on the measured reference
    measured = cells.measure_reference(sizing.size(table, targets, scale), tmp_path / "second", "test")
    currents = {c: current for c, (current, _) in measured.items()}
    gates = {c: gate for c, (_, gate) in measured.items()}
    print("measured reference " + ", ".join(f"{c} {i * 1e6:.3f} uA" for c, i in currents.items()))
    resized = sizing.size(table, targets, scale, currents, gates)

    # m1 at vtune 0 V against the equations
    netlists = cells.write_netlists(resized, tmp_path / "netlist", "test")
    devices, _ = cells.run_operating_point(resized, netlists, tmp_path / "op", "tt", vtune=0.0)
    _, predicted = sizing.predict(table, resized, "tt", 0.0)
    pair = next(row for row in predicted if row["device"] == "m1")
    simulated = devices[("gm_ota", "m1")]
    print(f"m1 gm: predicted {pair['gm'] * 1e6:.1f} uS, ngspice {simulated['gm'] * 1e6:.1f} uS")
    assert simulated["gm"] == pytest.approx(pair["gm"], rel=0.1)


# layout

def test_layout_descriptions_place_every_device_once(sized):
    for cell in (sized.ota, sized.bias):
        description = cells.layout_description(cell)
        placed = [name for row in description["rows"] for name in row]
        print(f"{cell.name}: {len(placed)} devices in {len(description['rows'])} rows")
        assert sorted(placed) == sorted(device.name for device in cell.devices)
        widths = {name: w for name, _, w, *_ in description["devices"]}
        assert all(widths[d.name] == pytest.approx(d.w * d.m) for d in cell.devices)
