"""Transconductor and bias cell sizing"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .kits import characterise as kit_data
from .spec import SpecError

CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
EDGE_HZ = 2.5e6

# branch currents in unit currents
TAIL_UNITS = 8
SINK_UNITS = 6
CMFB_TAIL_UNITS = 2
FOLD_UNITS = TAIL_UNITS + SINK_UNITS
REFERENCE_RATIO = 4

# channel lengths (um) of the device families, all characterised lengths
LENGTHS = {"pair": 0.5, "unit_n": 2.0, "cascode_n": 1.0, "unit_p": 0.5, "cascode_p": 0.5,
           "cmfb": 1.0, "range": 1.0, "vcm": 1.0, "reference": 1.0, "resistor": 4.0, "diode": 4.0,
           "cap": 4.0}
MIN_WIDTH = 0.42
MAX_FINGER = 5.0
GRID = 0.01
START_UP_LENGTH = 8.0
RESISTOR_WIDTH = 2.0
RESISTOR_LENGTH = 8.0
UNIT_IC = 2.0
CASCODE_IC = 1.0
CMFB_IC = 0.3
PAIR_IC = 0.3
PAIR_FINGERS = 4
REFERENCE_IC = 0.5
START_UP_PULL = 10.0
RESERVE = 0.9
RANGE_SHARE = 0.05
BIAS_UNITS = 10
VCM_SQUARES = 0.5
OTA_PORTS = ("inp", "inn", "outp", "outn", "vtune", "vcm", "vbn", "vbnc", "vbpc", "vdd", "vss")
BIAS_PORTS = ("vbn", "vbnc", "vbpc", "vcm", "vdd", "vss")


@dataclass
class Targets:
    gm: float
    gm_high: float
    tune_max: float
    cell_current: float
    filter_current: float
    cells: int
    swing: float
    margin: float
    pmos_density: float


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    m: int
    d: str
    g: str
    s: str
    b: str
    role: str

    @property
    def squares(self):
        return self.m * self.w / self.l


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    matched: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


@dataclass
class Sizing:
    targets: Targets
    unit_current: dict
    ota: Cell
    bias: Cell
    window: dict
    vcm: dict
    vtune_tuned: float
    figures: dict
    notes: list


class SizingError(SpecError):
    pass


def load_targets(document, where):
    """Targets of the [transconductor] table, with gm from [filter]"""
    table = document.get("transconductor")
    if not isinstance(table, dict) or not isinstance(document.get("filter"), dict):
        raise SpecError(f"{where}: missing table [transconductor] or [filter]")
    keys = {"gm_high": "gm_high_s", "tune_max": "tune_max_v", "cell_current": "cell_current_a",
            "filter_current": "filter_current_a", "cells": "cells", "swing": "swing_v",
            "margin": "saturation_margin_v", "pmos_density": "pmos_current_per_square_a"}
    values = {}
    for name, (section, key) in {"gm": ("filter", "gm_s"), **{k: ("transconductor", v) for k, v in
                                                               keys.items()}}.items():
        value = document[section].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SpecError(f"{where} [{section}]: '{key}' must be a positive number")
        values[name] = int(value) if name == "cells" else float(value)
    return Targets(**values)


# device equations

class Model:
    """EKV evaluation of one device family at one corner"""

    def __init__(self, table, model, corner, length):
        self.model = model
        self.corner = corner
        self.length = length
        self.p = kit_data.entry(table, model, corner, length)
        self.temperature = table[model][corner]["temperature_c"]
        self.vdd = table[model][corner]["vdd_v"]
        self.ut = kit_data.thermal_voltage(self.temperature)

    def vth(self, vsb=0.0):
        p = self.p
        return p["vth_v"] + p["gamma_sqrt_v"] * (math.sqrt(p["phi_v"] + vsb) - math.sqrt(p["phi_v"]))

    def ic(self, current, squares):
        return current / (self.p["ispec_a"] * squares)

    def vgs(self, current, squares, vsb=0.0):
        return float(kit_data.vgs(self.ic(current, squares), self.vth(vsb), self.p["n"], self.ut))

    def gm(self, current, squares):
        return float(kit_data.gm(current, self.ic(current, squares), self.p["n"], self.ut))

    def vdsat(self, current, squares):
        return float(kit_data.vdsat(self.ic(current, squares), self.ut))

    def squares_for(self, current, ic):
        return current / (self.p["ispec_a"] * ic)

    def ro(self, current, vds=0.6):
        key = "early_v_per_um_0v6" if vds >= 0.45 else "early_v_per_um_0v3"
        return self.p[key] * self.length / current

    def overdrive(self, vg, vs, vb=0.0):
        """Triode overdrive, smoothed below threshold"""
        p = self.p
        vsb = max(vs - vb, 0.0)
        threshold = p["triode_vth_v"] + p["gamma_sqrt_v"] * (math.sqrt(p["phi_v"] + vsb) - math.sqrt(p["phi_v"]))
        scale = 2 * p["n"] * self.ut
        excess = vg - vs - threshold
        return excess if excess > 50 * scale else scale * math.log1p(math.exp(excess / scale))

    def triode_current(self, squares, vg, vs, vd, vb=0.0):
        """Drain current in triode with mobility degradation, from the triode fit"""
        p = self.p
        overdrive = self.overdrive(vg, vs, vb)
        vds = min(vd - vs, overdrive / p["n"])
        return squares * p["triode_kp_a_per_v2"] / (1 + p["triode_theta_per_v"] * overdrive) * (
            overdrive * vds - p["n"] * vds**2 / 2)

    def triode_resistance(self, squares, vg, vs, vb=0.0):
        """Small-signal resistance at zero drain-source voltage"""
        p = self.p
        overdrive = self.overdrive(vg, vs, vb)
        return (1 + p["triode_theta_per_v"] * overdrive) / (squares * p["triode_kp_a_per_v2"] * overdrive)


def _fingers(squares, length, fingers, minimum=MIN_WIDTH):
    """Finger width on the grid for a device of given squares and finger count"""
    width = max(minimum, round(squares * length / fingers / GRID) * GRID)
    return round(width, 2)


def _device(name, model, squares, length, fingers, d, g, s, b, role):
    """Device of the given squares; a single narrow finger grows in length instead"""
    if fingers == 1 and squares * length < MIN_WIDTH:
        length = round(MIN_WIDTH / squares / GRID) * GRID
    fingers = max(fingers, math.ceil(squares * length / fingers / MAX_FINGER - 1e-9) * fingers)
    return Device(name, model, _fingers(squares, length, fingers), round(length, 2), fingers, d, g, s, b,
                  role)


# sizing steps

def reference_current(table, corner, unit_squares, resistor_squares):
    """Unit current of the beta multiplier with its triode resistor gated by vdd"""
    n_model = Model(table, "nfet_01v8", corner, LENGTHS["reference"])
    r_model = Model(table, "nfet_01v8", corner, LENGTHS["resistor"])

    def source(current):
        low_vgs = n_model.vgs(current, unit_squares)
        return brentq(lambda rs: low_vgs - n_model.vgs(current, unit_squares * REFERENCE_RATIO, vsb=rs) - rs,
                      0.0, 1.0, xtol=1e-9)

    def loop(current):
        return r_model.triode_current(resistor_squares, n_model.vdd, 0.0, source(current)) - current

    return brentq(loop, 1e-10, 5e-5, xtol=1e-13)


def _solve(function, low, high):
    return brentq(function, low, high, xtol=1e-7)


def window(table, corner, parts, targets):
    """Common-mode window of one corner from the cell's devices at their currents"""
    unit = parts["units"][corner]
    m = {key: Model(table, model, corner, LENGTHS[family]) for key, (model, family) in FAMILIES.items()}
    tail, sink, fold = TAIL_UNITS * unit, SINK_UNITS * unit, FOLD_UNITS * unit
    margin, swing = targets.margin, targets.swing
    tail_v = m["unit_n"].vdsat(tail, parts["unit_n"].squares * TAIL_UNITS) + margin
    low_input = tail_v + m["pair"].vgs(tail, parts["m1"].squares, vsb=tail_v) + swing

    # the folding and sink nodes move by the signal current over the cascode's gm
    signal = targets.gm * 2 * swing
    sink_swing = signal / m["cascode_n"].gm(sink, parts["m6a"].squares)
    fold_swing = signal / m["cascode_p"].gm(sink, parts["m5a"].squares)
    sink_v = m["unit_n"].vdsat(sink, parts["unit_n"].squares * SINK_UNITS) + margin + sink_swing
    cascode_n_v = m["cascode_n"].vdsat(sink, parts["m6a"].squares) + margin
    low_output = sink_v + cascode_n_v + swing
    fold_v = m["unit_p"].vdsat(fold, parts["unit_p"].squares * FOLD_UNITS) + margin + fold_swing
    cascode_p_v = m["cascode_p"].vdsat(sink, parts["m5a"].squares) + margin
    high_output = m["unit_n"].vdd - fold_v - cascode_p_v - swing
    # the CMFB pairs and their tails sit under vcm as the input pair does
    cmfb_tail = CMFB_TAIL_UNITS * unit
    cmfb_low = (m["unit_n"].vdsat(cmfb_tail, parts["unit_n"].squares * CMFB_TAIL_UNITS) + margin
                + m["cmfb"].vgs(cmfb_tail / 2, parts["m8a"].squares, vsb=0.3) + swing)
    low = max(low_input, low_output, cmfb_low)
    return {"low": low, "high": high_output, "centre": (low + high_output) / 2,
            "tail_v": tail_v, "sink_v": sink_v, "fold_v": fold_v}


FAMILIES = {"pair": ("nfet_01v8", "pair"), "unit_n": ("nfet_01v8", "unit_n"),
            "cascode_n": ("nfet_01v8", "cascode_n"), "unit_p": ("pfet_01v8", "unit_p"),
            "cascode_p": ("pfet_01v8", "cascode_p"), "cmfb": ("nfet_01v8", "cmfb"),
            "range": ("nfet_01v8", "range"), "vcm": ("nfet_01v8", "vcm"),
            "diode_n": ("nfet_01v8", "diode"), "diode_p": ("pfet_01v8", "diode"),
            "cap": ("pfet_01v8", "cap")}


def size(table, targets):
    """Every device of gm_ota and gm_bias from the targets"""
    notes = []
    models = {c: {key: Model(table, model, c, LENGTHS[family]) for key, (model, family) in FAMILIES.items()}
              for c in CORNERS}
    tt = models["tt"]

    # reference: weak-inversion beta multiplier whose triode resistor spends the filter's current
    # budget at its worst corner, because the current spreads more than twofold over the corners
    cell_units = 2 * FOLD_UNITS + 2 * CMFB_TAIL_UNITS
    tt_pair = models["tt"]["pair"]
    least_cell = cell_units / TAIL_UNITS * 2 * targets.gm * tt_pair.p["n"] * tt_pair.ut
    if targets.cell_current < least_cell:
        raise SizingError(f"{targets.gm * 1e6:g} uS needs at least {least_cell * 1e6:.1f} uA in the cell even "
                          f"in weak inversion, above the {targets.cell_current * 1e6:g} uA target")
    branch_units = targets.cells * cell_units + BIAS_UNITS
    reference = Model(table, "nfet_01v8", "tt", LENGTHS["reference"])
    reference_squares = reference.squares_for(RESERVE * targets.filter_current / branch_units / 2,
                                              REFERENCE_IC)

    def worst_current(resistor_squares):
        return max(reference_current(table, c, reference_squares, resistor_squares) for c in CORNERS)

    budget_unit = RESERVE * targets.filter_current / branch_units
    try:
        resistor_squares = _solve(lambda sq: worst_current(sq) - budget_unit, 1e-3, 0.3)
    except ValueError:
        raise SizingError(f"no triode resistor holds the filter to {targets.filter_current * 1e3:g} mA") from None
    series = max(1, math.ceil(RESISTOR_WIDTH / resistor_squares / RESISTOR_LENGTH))
    resistor_length = math.ceil(RESISTOR_WIDTH / resistor_squares / series / GRID) * GRID
    resistor_squares = RESISTOR_WIDTH / resistor_length / series
    units = {c: reference_current(table, c, reference_squares, resistor_squares) for c in CORNERS}
    unit = units["tt"]
    worst = max(units, key=units.get)
    filter_current = {c: branch_units * units[c] for c in CORNERS}
    notes.append(f"reference: {series} triode device(s) of {RESISTOR_WIDTH} um / {resistor_length:.2f} um; "
                 "unit current " + ", ".join(f"{c} {units[c] * 1e6:.3f} uA" for c in CORNERS))
    notes.append("cell current " + ", ".join(f"{c} {cell_units * units[c] * 1e6:.1f} uA" for c in CORNERS)
                 + f"; filter with its bias {filter_current[worst] * 1e3:.3f} mA at {worst}")
    if cell_units * units[worst] > targets.cell_current:
        notes.append(f"MISS: the cell draws {cell_units * units[worst] * 1e6:.1f} uA at {worst}, above "
                     f"{targets.cell_current * 1e6:g} uA, because the reference current spreads by "
                     f"{units[worst] / min(units.values()):.2f} between corners")

    # unit mirrors in moderate-strong inversion, PMOS within its current density
    unit_n = _device("unit", "nfet_01v8", tt["unit_n"].squares_for(unit, UNIT_IC), LENGTHS["unit_n"], 1,
                     "", "", "", "", "")
    unit_p = _device("unit", "pfet_01v8", max(tt["unit_p"].squares_for(unit, UNIT_IC),
                                              unit / targets.pmos_density), LENGTHS["unit_p"], 1,
                     "", "", "", "", "")
    sink = SINK_UNITS * unit
    cascode_p = _device("unit", "pfet_01v8", tt["cascode_p"].squares_for(unit, CASCODE_IC),
                        LENGTHS["cascode_p"], 1, "", "", "", "", "")

    # input pair at a fixed inversion coefficient, inside the characterised range
    tail = TAIL_UNITS * unit
    pair_squares = tt["pair"].squares_for(tail, PAIR_IC)
    pair = _device("m1", "nfet_01v8", pair_squares, LENGTHS["pair"], PAIR_FINGERS, "", "", "", "", "")
    parts = {"units": units, "unit_n": unit_n, "unit_p": unit_p, "m1": pair}
    parts["m6a"] = _device("m6a", "nfet_01v8", tt["cascode_n"].squares_for(sink, CASCODE_IC),
                           LENGTHS["cascode_n"], SINK_UNITS, "", "", "", "", "")
    parts["m5a"] = Device("m5a", "pfet_01v8", cascode_p.w, cascode_p.l, SINK_UNITS, "", "", "", "", "")
    parts["m8a"] = _device("m8a", "nfet_01v8", tt["cmfb"].squares_for(CMFB_TAIL_UNITS * unit / 2, CMFB_IC),
                           LENGTHS["cmfb"], 2, "", "", "", "", "")

    # common-mode windows, and the vcm divider with the largest least margin to their edges
    windows = {c: window(table, c, parts, targets) for c in CORNERS}
    for c, w in windows.items():
        if w["high"] - w["low"] < 0.02:
            raise SizingError(f"the common-mode window is closed at {c} "
                              f"({w['low']:.3f} V to {w['high']:.3f} V)")

    def stack(lower_squares, upper_squares, corner):
        """vcm and current of three NMOS diodes from vdd to vss, tapped above the second"""
        m = models[corner]["diode_n"]

        def levels(current):
            first = m.vgs(current, lower_squares)
            second = first + m.vgs(current, lower_squares, vsb=first)
            return second, second + m.vgs(current, upper_squares, vsb=second)

        current = brentq(lambda i: levels(i)[1] - m.vdd, 1e-13, 1e-4, xtol=1e-16)
        return levels(current)[0], current

    def margin(upper_squares):
        return min(min(stack(VCM_SQUARES, upper_squares, c)[0] - windows[c]["low"],
                       windows[c]["high"] - stack(VCM_SQUARES, upper_squares, c)[0]) for c in CORNERS)

    grid = np.geomspace(0.1, 100.0, 200) * VCM_SQUARES
    vcm_upper = float(max(grid, key=margin))
    vcm = {c: stack(VCM_SQUARES, vcm_upper, c)[0] for c in CORNERS}
    vcm_current = {c: stack(VCM_SQUARES, vcm_upper, c)[1] for c in CORNERS}
    for c in CORNERS:
        if not windows[c]["low"] <= vcm[c] <= windows[c]["high"]:
            raise SizingError(f"vcm of {vcm[c]:.3f} V lies outside the {c} window "
                              f"{windows[c]['low']:.3f} V to {windows[c]['high']:.3f} V")
    notes.append("vcm divider: " + ", ".join(
        f"{c} {vcm[c]:.3f} V in {windows[c]['low']:.3f} to {windows[c]['high']:.3f} V "
        f"({vcm_current[c] * 1e9:.1f} nA)" for c in CORNERS))

    # cascode gate diodes, sized at ss where the margin row applies
    def diode_squares(model, current, target):
        return _solve(lambda sq: model.vgs(current, sq) - target, 1e-3, 100.0)

    ss = models["ss"]
    sink_v = windows["ss"]["sink_v"]
    cascode_finger = parts["m6a"].squares / SINK_UNITS
    vbnc = sink_v + ss["cascode_n"].vgs(units["ss"], cascode_finger, vsb=sink_v)
    vbnc_squares = _solve(lambda sq: ss["unit_n"].triode_current(sq, vbnc, 0.0, sink_v) - units["ss"],
                          1e-3, 100.0)
    fold_v = windows["ss"]["fold_v"]
    vsg_pc = fold_v + ss["cascode_p"].vgs(SINK_UNITS * units["ss"], parts["m5a"].squares, vsb=fold_v)
    vbpc_squares = diode_squares(ss["diode_p"], units["ss"], vsg_pc)

    # range device: RANGE_SHARE of the degeneration at the top of the control range, tt
    source_tt = vcm["tt"] - tt["pair"].vgs(tail, pair.squares, vsb=windows["tt"]["tail_v"])
    r_top = RANGE_SHARE / targets.gm
    range_squares = _solve(lambda sq: tt["range"].triode_resistance(sq, targets.tune_max, source_tt) - r_top,
                           1e-3, 500.0)

    # gm over vtune and the tuned point
    def cell_gm(corner, vtune):
        m = models[corner]
        tail_c = TAIL_UNITS * units[corner]
        gm1 = m["pair"].gm(tail_c, pair.squares)
        source = vcm[corner] - m["pair"].vgs(tail_c, pair.squares, vsb=windows[corner]["tail_v"])
        resistance = m["range"].triode_resistance(range_squares, vtune, source)
        return 1 / (2 / gm1 + resistance), gm1, resistance, source

    vtune_tuned = _solve(lambda v: cell_gm("tt", v)[0] - targets.gm, 0.3, targets.tune_max + 0.3)
    gm_tuned, gm1_tt, r_tuned, source_tt = cell_gm("tt", vtune_tuned)
    reach = {c: cell_gm(c, targets.tune_max)[0] for c in CORNERS}
    if vtune_tuned > targets.tune_max:
        raise SizingError(f"{targets.gm * 1e6:g} uS needs vtune = {vtune_tuned:.2f} V at tt")
    notes.append(f"tuned point: gm {targets.gm * 1e6:g} uS at vtune {vtune_tuned:.3f} V; input pair gm "
                 f"{gm1_tt * 1e6:.1f} uS, range device {r_tuned / 1e3:.2f} kOhm")
    notes.append("gm at vtune = {:.1f} V: ".format(targets.tune_max)
                 + ", ".join(f"{c} {reach[c] * 1e6:.1f} uS" for c in CORNERS))
    if reach["ss"] < targets.gm_high:
        notes.append(f"MISS: {targets.gm_high * 1e6:g} uS at ss is not reachable; the cell reaches "
                     f"{reach['ss'] * 1e6:.1f} uS within the current budget")

    # excess phase: folding node lag against the lead of the source capacitance and of ro
    omega = 2 * math.pi * EDGE_HZ
    pair_w = pair.w * pair.m
    fold_w = unit_p.w * FOLD_UNITS
    cascode_w = cascode_p.w * SINK_UNITS
    fold_c = (tt["pair"].p["cdb_f_per_um"] * pair_w + tt["unit_p"].p["cdb_f_per_um"] * fold_w
              + tt["cascode_p"].p["cgg_f_per_um2"] * cascode_w * cascode_p.l)
    gm5 = tt["cascode_p"].gm(sink, parts["m5a"].squares)
    lag = omega * fold_c / gm5
    ro_p = tt["cascode_p"].gm(sink, parts["m5a"].squares) * tt["cascode_p"].ro(sink) * (
        1 / (1 / tt["unit_p"].ro(FOLD_UNITS * unit) + 1 / tt["pair"].ro(tail)))
    ro_n = tt["cascode_n"].gm(sink, parts["m6a"].squares) * tt["cascode_n"].ro(sink) * tt["unit_n"].ro(sink)
    output_resistance = 2 * ro_p * ro_n / (ro_p + ro_n)
    ro_lead = 1 / (targets.gm * output_resistance)
    source_c = tt["unit_n"].p["cdb_f_per_um"] * unit_n.w * TAIL_UNITS
    lead_per_farad = omega * r_tuned**2 * targets.gm / 2
    needed = (lag - ro_lead) / lead_per_farad - source_c
    cap_area = max(needed, 0.0) / tt["cap"].p["cgg_f_per_um2"]
    cap_side = max(LENGTHS["cap"], math.sqrt(cap_area)) if needed > 0 else 0.0
    notes.append(f"phase: folding node {fold_c * 1e15:.1f} fF against {gm5 * 1e6:.1f} uS lags "
                 f"{math.degrees(lag):.3f} deg; output resistance {output_resistance / 1e6:.1f} MOhm leads "
                 f"{math.degrees(ro_lead):.3f} deg; source capacitance added {max(needed, 0) * 1e15:.0f} fF")

    m = TAIL_UNITS
    ota = [
        Device("m1", "nfet_01v8", pair.w, pair.l, pair.m, "fn", "inp", "sp", "vss", "sat"),
        Device("m2", "nfet_01v8", pair.w, pair.l, pair.m, "fp", "inn", "sn", "vss", "sat"),
        Device("m3a", "nfet_01v8", unit_n.w, unit_n.l, m, "sp", "vbn", "vss", "vss", "sat"),
        Device("m3b", "nfet_01v8", unit_n.w, unit_n.l, m, "sn", "vbn", "vss", "vss", "sat"),
        _device("mr", "nfet_01v8", range_squares, LENGTHS["range"], 1, "sp", "vtune", "sn", "vss", "triode"),
        Device("m4a", "pfet_01v8", unit_p.w, unit_p.l, FOLD_UNITS, "fn", "vcmp", "vdd", "vdd", "sat"),
        Device("m4b", "pfet_01v8", unit_p.w, unit_p.l, FOLD_UNITS, "fp", "vcmp", "vdd", "vdd", "sat"),
        Device("m5a", "pfet_01v8", cascode_p.w, cascode_p.l, SINK_UNITS, "outn", "vbpc", "fn", "vdd", "sat"),
        Device("m5b", "pfet_01v8", cascode_p.w, cascode_p.l, SINK_UNITS, "outp", "vbpc", "fp", "vdd", "sat"),
        Device("m6a", "nfet_01v8", parts["m6a"].w, parts["m6a"].l, SINK_UNITS, "outn", "vbnc", "xn", "vss",
               "sat"),
        Device("m6b", "nfet_01v8", parts["m6a"].w, parts["m6a"].l, SINK_UNITS, "outp", "vbnc", "xp", "vss",
               "sat"),
        Device("m7a", "nfet_01v8", unit_n.w, unit_n.l, SINK_UNITS, "xn", "vbn", "vss", "vss", "sat"),
        Device("m7b", "nfet_01v8", unit_n.w, unit_n.l, SINK_UNITS, "xp", "vbn", "vss", "vss", "sat"),
        Device("m8a", "nfet_01v8", parts["m8a"].w, parts["m8a"].l, 2, "vcms", "outp", "tc1", "vss", "sat"),
        Device("m8b", "nfet_01v8", parts["m8a"].w, parts["m8a"].l, 2, "vcmp", "vcm", "tc1", "vss", "sat"),
        Device("m9a", "nfet_01v8", parts["m8a"].w, parts["m8a"].l, 2, "vcms", "outn", "tc2", "vss", "sat"),
        Device("m9b", "nfet_01v8", parts["m8a"].w, parts["m8a"].l, 2, "vcmp", "vcm", "tc2", "vss", "sat"),
        Device("m10a", "nfet_01v8", unit_n.w, unit_n.l, CMFB_TAIL_UNITS, "tc1", "vbn", "vss", "vss", "sat"),
        Device("m10b", "nfet_01v8", unit_n.w, unit_n.l, CMFB_TAIL_UNITS, "tc2", "vbn", "vss", "vss", "sat"),
        Device("m11", "pfet_01v8", unit_p.w, unit_p.l, CMFB_TAIL_UNITS, "k1", "vcmp", "vdd", "vdd", "sat"),
        Device("m11c", "pfet_01v8", cascode_p.w, cascode_p.l, CMFB_TAIL_UNITS, "vcmp", "vbpc", "k1", "vdd",
               "sat"),
        Device("m12", "pfet_01v8", unit_p.w, unit_p.l, CMFB_TAIL_UNITS, "k2", "vcms", "vdd", "vdd", "sat"),
        Device("m12c", "pfet_01v8", cascode_p.w, cascode_p.l, CMFB_TAIL_UNITS, "vcms", "vbpc", "k2", "vdd",
               "sat"),
    ]
    if cap_side:
        side = round(cap_side, 2)
        ota += [Device("mca", "pfet_01v8", side, side, 1, "vdd", "sp", "vdd", "vdd", "cap"),
                Device("mcb", "pfet_01v8", side, side, 1, "vdd", "sn", "vdd", "vdd", "cap")]
    ota_cell = Cell("gm_ota", list(OTA_PORTS), ota, [("m1", "m2")])

    # bias cell
    reference_device = _device("ref", "nfet_01v8", reference_squares, LENGTHS["reference"], 1,
                               "", "", "", "", "")
    resistor = Device("res", "nfet_01v8", RESISTOR_WIDTH, resistor_length, 1, "", "", "", "", "")
    bias = [
        Device("mn1", "nfet_01v8", reference_device.w, reference_device.l, reference_device.m, "nb", "nb",
               "vss", "vss", "sat"),
        Device("mn2", "nfet_01v8", reference_device.w, reference_device.l, REFERENCE_RATIO * reference_device.m,
               "pb", "nb", "rs", "vss", "sat"),
        Device("mp1", "pfet_01v8", unit_p.w, unit_p.l, 1, "pb", "pb", "vdd", "vdd", "sat"),
        Device("mp2", "pfet_01v8", unit_p.w, unit_p.l, 1, "nb", "pb", "vdd", "vdd", "sat"),
    ]
    nets = ["rs"] + [f"r{i}" for i in range(1, series)] + ["vss"]
    for i in range(series):
        bias.append(Device(f"mr{i + 1}", "nfet_01v8", resistor.w, resistor.l, 1, nets[i], "vdd",
                           nets[i + 1], "vss", "triode"))
    bias += [
        Device("ms1", "nfet_01v8", MIN_WIDTH, 1.0, 1, "pb", "su", "vss", "vss", "off"),
        Device("ms2", "pfet_01v8", MIN_WIDTH, START_UP_LENGTH, 1, "su", "vss", "sw", "vdd", "pull"),
        Device("ms4", "pfet_01v8", MIN_WIDTH, START_UP_LENGTH, 1, "sw", "vss", "vdd", "vdd", "pull"),
        Device("ms3", "nfet_01v8", START_UP_PULL, 0.5, 1, "su", "nb", "vss", "vss", "triode"),
        Device("mp3", "pfet_01v8", unit_p.w, unit_p.l, 1, "vbn", "pb", "vdd", "vdd", "sat"),
        Device("mn3", "nfet_01v8", unit_n.w, unit_n.l, 1, "vbn", "vbn", "vss", "vss", "sat"),
        Device("mp4", "pfet_01v8", unit_p.w, unit_p.l, 1, "vbnc", "pb", "vdd", "vdd", "sat"),
        Device("mn4", "nfet_01v8", parts["m6a"].w, parts["m6a"].l, 1, "vbnc", "vbnc", "cb", "vss", "sat"),
        _device("mn4b", "nfet_01v8", vbnc_squares, LENGTHS["unit_n"], 1, "cb", "vbnc", "vss", "vss", "triode"),
        Device("mn5", "nfet_01v8", unit_n.w, unit_n.l, 1, "vbpc", "vbn", "vss", "vss", "sat"),
        _device("mp5", "pfet_01v8", vbpc_squares, LENGTHS["diode"], 1, "vbpc", "vbpc", "vdd", "vdd", "sat"),
        _device("mn6", "nfet_01v8", VCM_SQUARES, LENGTHS["diode"], 1, "cm1", "cm1", "vss", "vss", "sat"),
        _device("mn7", "nfet_01v8", VCM_SQUARES, LENGTHS["diode"], 1, "vcm", "vcm", "cm1", "vss", "sat"),
        _device("mn8", "nfet_01v8", vcm_upper, LENGTHS["diode"], 1, "vdd", "vdd", "vcm", "vss", "sat"),
    ]
    bias_cell = Cell("gm_bias", list(BIAS_PORTS), bias, [])
    figures = {"gm_tuned": gm_tuned, "gm1_tt": gm1_tt, "range_resistance": r_tuned,
               "output_resistance": output_resistance, "lag_deg": math.degrees(lag),
               "ro_lead_deg": math.degrees(ro_lead), "reach": reach, "cell_units": cell_units,
               "cell_current": {c: cell_units * units[c] for c in CORNERS}, "source_tt": source_tt,
               "vbnc_ss": vbnc, "vbpc_ss": ss["unit_p"].vdd - vsg_pc, "series": series}
    return Sizing(targets, units, ota_cell, bias_cell, windows, vcm, vtune_tuned, figures, notes)


def predict(table, sizing, corner="tt"):
    """Node voltages and every device's current, gm and saturation margin from the equations"""
    m = {key: Model(table, model, corner, LENGTHS[family]) for key, (model, family) in FAMILIES.items()}
    unit = sizing.unit_current[corner]
    vdd = m["unit_n"].vdd
    ota, bias = sizing.ota, sizing.bias
    vcm = sizing.vcm[corner]

    def squares(cell, name):
        return cell.device(name).squares

    def below(model, current, sq, top):
        """Source voltage of an NMOS whose gate sits at top"""
        return _solve(lambda vs: vs + model.vgs(current, sq, vsb=vs) - top, -0.5, top)

    def above(model, current, sq, bottom):
        """Source voltage of a PMOS whose gate sits at bottom"""
        return _solve(lambda vs: vs - model.vgs(current, sq, vsb=vdd - vs) - bottom, bottom, vdd + 0.5)

    tail, sink, fold = TAIL_UNITS * unit, SINK_UNITS * unit, FOLD_UNITS * unit
    cmfb = CMFB_TAIL_UNITS * unit
    nodes = {"vdd": vdd, "vss": 0.0, "vcm": vcm, "inp": vcm, "inn": vcm, "outp": vcm, "outn": vcm,
             "vtune": sizing.vtune_tuned}
    nodes["vbn"] = m["unit_n"].vgs(unit, squares(bias, "mn3"))
    # the cascode-replica diode over its triode device sets vbnc
    def replica_gate(cb):
        return cb + m["cascode_n"].vgs(unit, squares(bias, "mn4"), vsb=cb)

    nodes["cb"] = _solve(lambda cb: m["unit_n"].triode_current(squares(bias, "mn4b"), replica_gate(cb), 0.0, cb)
                         - unit, 1e-3, 0.8)
    nodes["vbnc"] = replica_gate(nodes["cb"])
    nodes["vbpc"] = vdd - m["diode_p"].vgs(unit, squares(bias, "mp5"))
    nodes["sp"] = nodes["sn"] = below(m["pair"], tail, squares(ota, "m1"), vcm)
    nodes["fn"] = nodes["fp"] = above(m["cascode_p"], sink, squares(ota, "m5a"), nodes["vbpc"])
    nodes["xn"] = nodes["xp"] = below(m["cascode_n"], sink, squares(ota, "m6a"), nodes["vbnc"])
    nodes["vcmp"] = vdd - m["unit_p"].vgs(fold, squares(ota, "m4a"))
    nodes["vcms"] = vdd - m["unit_p"].vgs(cmfb, squares(ota, "m12"))
    nodes["k1"] = nodes["k2"] = above(m["cascode_p"], cmfb, squares(ota, "m11c"), nodes["vbpc"])
    nodes["tc1"] = nodes["tc2"] = below(m["cmfb"], cmfb / 2, squares(ota, "m8a"), vcm)
    nodes["nb"] = Model(table, "nfet_01v8", corner, LENGTHS["reference"]).vgs(unit, squares(bias, "mn1"))
    nodes["pb"] = vdd - m["unit_p"].vgs(unit, squares(bias, "mp1"))
    nodes["rs"] = nodes["nb"] - Model(table, "nfet_01v8", corner, LENGTHS["reference"]).vgs(
        unit, squares(bias, "mn2"))

    # device currents by role in the circuit
    currents = {"m1": tail, "m2": tail, "m3a": tail, "m3b": tail, "m4a": fold, "m4b": fold,
                "m5a": sink, "m5b": sink, "m6a": sink, "m6b": sink, "m7a": sink, "m7b": sink,
                "m8a": cmfb / 2, "m8b": cmfb / 2, "m9a": cmfb / 2, "m9b": cmfb / 2, "m10a": cmfb,
                "m10b": cmfb, "m11": cmfb, "m11c": cmfb, "m12": cmfb, "m12c": cmfb,
                "mn1": unit, "mn2": unit, "mp1": unit, "mp2": unit, "mp3": unit, "mn3": unit,
                "mp4": unit, "mn4": unit, "mn5": unit, "mp5": unit}
    families = {"m1": "pair", "m2": "pair", "m5a": "cascode_p", "m5b": "cascode_p", "m11c": "cascode_p",
                "m12c": "cascode_p", "m6a": "cascode_n", "m6b": "cascode_n", "m8a": "cmfb", "m8b": "cmfb",
                "m9a": "cmfb", "m9b": "cmfb", "mn4": "cascode_n", "mp5": "diode_p"}
    rows = []
    for cell in (ota, bias):
        for device in cell.devices:
            if device.name not in currents:
                continue
            current = currents[device.name]
            family = families.get(device.name, "unit_p" if device.model == "pfet_01v8" else "unit_n")
            model = m[family] if device.name not in ("mn1", "mn2") else Model(
                table, "nfet_01v8", corner, LENGTHS["reference"])
            sign = 1 if device.model == "nfet_01v8" else -1
            vds = sign * (nodes[device.d] - nodes[device.s])
            rows.append({"cell": cell.name, "device": device.name, "id": current,
                         "gm": model.gm(current, device.squares), "vds": vds,
                         "vdsat": model.vdsat(current, device.squares)})
    return nodes, rows


def summary(sizing):
    """Sizes and figures as plain data"""
    def cell(c):
        return {"name": c.name, "ports": c.ports, "matched": c.matched,
                "devices": [{"name": d.name, "model": d.model, "w_um": d.w, "l_um": d.l, "fingers": d.m,
                             "d": d.d, "g": d.g, "s": d.s, "b": d.b, "role": d.role} for d in c.devices]}
    return {"generator": "python3 -m rotaxa size", "unit_current_a": sizing.unit_current,
            "vcm_v": sizing.vcm, "vtune_tuned_v": sizing.vtune_tuned, "window_v": sizing.window,
            "figures": sizing.figures, "notes": sizing.notes, "gm_ota": cell(sizing.ota),
            "gm_bias": cell(sizing.bias)}
