"""Transconductor and bias cell sizing"""
import math
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from .kits import characterise as kit_data
from .spec import SpecError

CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
EDGE_HZ = 2.5e6

# unit currents of the cell: split tail, cascodes and CMFB tails all run on the tail unit
TAIL_FINGERS = 8
PAIR_FINGERS = 4
CASCODE_FINGERS = 2
CMFB_FINGERS = 1
CELL_UNITS = 2 * TAIL_FINGERS + 2 * CMFB_FINGERS

# reference currents: the tail unit is the floor plus a boost from the tuning converter
REFERENCE_FINGERS = 2
FLOOR_FINGERS = 2
LIMIT_FINGERS = 3
BOOST_SHARE = 1 / 12
CONVERTER_FINGERS = 8
# the gain cells' tail diode takes this share of the vgain converter's current, which at the converter's ceiling of
# LIMIT_FINGERS reference currents is the filter cells' ceiling, one reference current plus BOOST_SHARE of the
# tuning converter's ceiling: (1 + 3 / 12) / 3 = 5 / 12, in GAIN_TAIL_FINGERS fingers at the mirror's length
GAIN_TAIL_SHARE = (1 + LIMIT_FINGERS * BOOST_SHARE) / LIMIT_FINGERS
GAIN_TAIL_FINGERS = 3
# the range gate of each cell: a diode on the midpoint of the range device's two halves, so that the gate sits one
# diode above the pair's source common mode and gm does not follow the input common mode; the diode carries the
# converter's whole current from a copy of the converter's mirror with all its fingers. The diode's current density
# sets the halves' overdrive, and with it how far a threshold step of the diode or a half moves gm; its headroom is
# the range gate's source at ss and vtune 1.8 V. Over 200 mismatch samples at tt the gm spread of two cells read
# 1.11% (cascade case 1.21%) with the diode 1.68 um wide on half the current, 1.00% at five eighths, which left the
# source 22 mV above saturation at ss, and 0.90% with the diode 3.36 um wide on the whole current, at 96 mV
RANGE_SOURCE_FINGERS = CONVERTER_FINGERS
PAIR_RATIO = 16
RESERVE = 0.95
VC2_HEADROOM = 0.15
# the saturation margin is required at every corner and crossing
MARGIN_CORNERS = CORNERS

# channel lengths (um) of the device families, all characterised lengths. The unit NMOS at 4 um took the cells' gm
# spread from 0.90% to 0.82% (200 samples at tt), but its tails' larger drains on the pair's sources took the phase
# error at ff from 0.093 to 0.211 degrees, so it stays at 2 um
LENGTHS = {"pair": 0.5, "unit_n": 2.0, "cascode_n": 0.5, "unit_p": 0.5, "cascode_p": 0.5, "cmfb": 2.0,
           "range": 1.0, "reference_n": 4.0, "reference_p": 16.0, "resistor": 16.0, "ramp": 8.0,
           "range_diode": 16.0, "mirror_p": 8.0, "level": 0.5, "start": 8.0}
MIN_WIDTH = 0.42
DIODE_BLEND_IC = 4.0
MAX_FINGER = 5.0
GRID = 0.01
UNIT_IC = 2.0
CASCODE_IC = 1.0
CMFB_IC = 1.37
PAIR_IC = 0.7

# reference geometry (um) at scale 1: weak-inversion pair, strong-inversion PMOS mirror, and a triode
# resistor gated by one diode of the same length
REFERENCE_N_WIDTH = 8.0
REFERENCE_P_WIDTH = 4.0
RESISTOR_WIDTH = 2.0
GATE_DIODE_WIDTH = 0.84
# the floor sinks, nfl on vc2 and ncg on vc1g: a minimum-width device at the resistor's length on the reference's NMOS
# gate, a weak-inversion copy of n1 at RANGE_FLOOR_SHARE of the reference current. On vc2 it is the range floor, so
# that the filter cells' range gates never close: with the converter off, below vtune of about 0.4 V, the cells' gm
# sits at 4.6 to 11 uS (tt, ss, ff) instead of about 1 uS, where the cells' offset currents moved the filter's nodes
# by hundreds of millivolts under mismatch and took the output's common mode out of its window in 5 of 30 samples.
# On vc1g it holds the gain cells' tails at zero bias while the vgain converter carries less.
FLOOR_SINK = (MIN_WIDTH, LENGTHS["resistor"])
RANGE_FLOOR_SHARE = (FLOOR_SINK[0] / FLOOR_SINK[1]) / (REFERENCE_N_WIDTH / LENGTHS["reference_n"])
# the vcm stack's resistor drops a quarter volt on two tail units
VCM_RESISTOR_SHARE = 1.1
# vcm's replica finger has this share of a pair finger's width at its current density, which lifts vcm by about
# n Ut ln 2 over the pair's own source voltage. vcm is centred for the worst corner: the tails at ff and vtune 0 V
# (the range device off, so the sources follow the input's swing) against the range gate's current source at ss
# and vtune 1.8 V. A narrower vcm resistor could not lift vcm instead: it leaves triode at ff.
VCM_FINGER_SHARE = 0.5
LEVEL_WIDTH = 5.0
LEVEL_FINGERS = 12
LEVEL_CASCODE_FINGERS = 4
# the converter's mirror and each cell's copy of it: wide enough that the copy saturates under the range gate at
# ss and vtune 1.8 V
CONVERTER_P_WIDTH = 8.0
RAMP_WIDTH = 1.0
# the range gate's diode: 3.36 um / 16 um (LENGTHS["range_diode"]), whose 53.8 um2 of gate keeps its mismatch, which
# moves the range gate and so gm, under the pair's; at 0.42 um / 4 um the cell's gm spread was 3.6%. The converter's
# mirror and each cell's copy of it are 8 um / 8 um fingers (LENGTHS["mirror_p"]) for the same reason: at 4 um / 2 um
# the spread was 2.0%, at 4 um / 4 um 1.38% to 1.45% over two sample sets. The copy has the mirror's own geometry, so
# that it copies the range floor's few tens of nanoamperes, in weak inversion, as faithfully as the converter's
# microamperes (a copy at L 8 um of a mirror at L 4 um carried 30% less than its share there)
RANGE_DIODE_WIDTH = 3.36
# the wide-swing replica's source is REPLICA_SOURCE_RATIO times longer than the unit at the least width, which
# leaves the PMOS sources about 75 mV above saturation at ff (7.0 left 49 mV)
REPLICA_SOURCE_RATIO = 8.2
START_UP = {"s1": (MIN_WIDTH, 1.0), "s2": (MIN_WIDTH, 16.0), "s3": (2.0, 0.5)}

# CMFB compensation: a MIM capacitor of 125 fF from each output to the CMFB amplifier's output, vcmp, side
# 7.76 um at 2 fF/um2 on the side plus 0.15 um. The output's common mode reaches vcmp through the sense pair
# (about 0.7 of it) and through the capacitors' divider with the current sources' gates (about 0.8), so a
# common-mode step settles without the slow tail of a pole-zero doublet. The sense pair sits in moderate to strong
# inversion (CMFB_IC) to bring its gain down to that divider; more inversion would take the saturation margin of
# its tail at ss, less would ring at nodes 2 and 4.
CMFB_CAPACITOR_UM = 7.76
# the cmfb bench's variant of the cell: the output current sources' gates on their own port, vcmpx
CMFB_CUT_NET = "vcmpx"
CMFB_CUT_DEVICES = ("m4a", "m4b")
# the range device's two halves, in series from one source of the pair to the other through smid
RANGE_HALVES = ("mra", "mrb")

OTA_PORTS = ("inp", "inn", "outp", "outn", "vc1", "vc2", "vcm", "vbnc", "vbpc", "vdd", "vss")
BIAS_PORTS = ("vtune", "vgain", "vc1", "vc2", "vc2g", "vc1g", "vcm", "vbnc", "vbpc", "vdd", "vss")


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
    lead_capacitor_um: float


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
class Capacitor:
    """A sky130_fd_pr__cap_mim_m3_1, top plate first"""
    name: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    matched: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


@dataclass
class Sizing:
    targets: Targets
    reference_scale: float
    reference_current: dict
    unit_current: dict
    ota: Cell
    bias: Cell
    window: dict
    vcm: dict
    vtune_tuned: float
    figures: dict
    notes: list
    reference_gate: dict = field(default_factory=dict)


class SizingError(SpecError):
    pass


def load_targets(document, where):
    """Targets of the [transconductor] table, with gm from [filter]"""
    table = document.get("transconductor")
    if not isinstance(table, dict) or not isinstance(document.get("filter"), dict):
        raise SpecError(f"{where}: missing table [transconductor] or [filter]")
    keys = {"gm_high": "gm_high_s", "tune_max": "tune_max_v", "cell_current": "cell_current_a",
            "filter_current": "filter_current_a", "cells": "cells", "swing": "swing_v",
            "margin": "saturation_margin_v", "pmos_density": "pmos_current_per_square_a",
            "lead_capacitor_um": "lead_capacitor_um"}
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

    def vgs_strong(self, current, squares, vsb=0.0):
        """Gate-source voltage in strong inversion from the triode fit's mobility terms"""
        p = self.p
        threshold = p["triode_vth_v"] + p["gamma_sqrt_v"] * (math.sqrt(p["phi_v"] + vsb) - math.sqrt(p["phi_v"]))
        scale = 2 * p["n"] * current / (squares * p["triode_kp_a_per_v2"])
        theta = p["triode_theta_per_v"]
        # overdrive^2 = scale (1 + theta overdrive)
        overdrive = (scale * theta + math.sqrt((scale * theta) ** 2 + 4 * scale)) / 2
        return threshold + overdrive

    def vgs_diode(self, current, squares, vsb=0.0):
        """Gate-source voltage from weak to strong inversion, the two forms blended by inversion"""
        weight = self.ic(current, squares) / (self.ic(current, squares) + DIODE_BLEND_IC)
        weak = self.vgs(current, squares, vsb)
        return weak + (self.vgs_strong(current, squares, vsb) - weak) * weight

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


def _solve(function, low, high):
    return brentq(function, low, high, xtol=1e-9)


def _fingers(squares, length, fingers, minimum=MIN_WIDTH):
    """Finger width on the grid for a device of given squares and finger count"""
    width = max(minimum, round(squares * length / fingers / GRID) * GRID)
    return round(width, 2)


def _device(name, model, squares, length, fingers, d, g, s, b, role):
    """Device of the given squares; a single narrow finger grows in length instead"""
    if fingers == 1 and squares * length < MIN_WIDTH:
        length = round(MIN_WIDTH / squares / GRID) * GRID
    fingers = max(fingers, math.ceil(squares * length / fingers / MAX_FINGER - 1e-9) * fingers)
    return Device(name, model, _fingers(squares, length, fingers), round(length, 2), fingers, d, g, s, b, role)


def _like(template, name, fingers, d, g, s, b, role="sat"):
    """A device of the template's finger size"""
    return Device(name, template.model, template.w, template.l, fingers, d, g, s, b, role)


# reference

def reference_geometry(scale):
    """Widths (um) of the reference's resistor and gate diode at a scale"""
    return round(RESISTOR_WIDTH * scale, 2), round(GATE_DIODE_WIDTH * scale, 2)


def reference_current(table, corner, scale):
    """Current of the weak-inversion multiplier whose triode resistor is gated by a diode on it"""
    pair = Model(table, "nfet_01v8", corner, LENGTHS["reference_n"])
    resistor = Model(table, "nfet_01v8", corner, LENGTHS["resistor"])
    resistor_width, diode_width = reference_geometry(scale)
    unit = REFERENCE_N_WIDTH / LENGTHS["reference_n"]
    resistor_squares = resistor_width / LENGTHS["resistor"]
    diode_squares = diode_width / LENGTHS["resistor"]

    def source(current):
        low_vgs = pair.vgs(current, unit)
        return _solve(lambda x: low_vgs - pair.vgs(current, unit * PAIR_RATIO, vsb=x) - x, 0.0, 0.5)

    def loop(current):
        gate = resistor.vgs_strong(current, diode_squares)
        return resistor.triode_current(resistor_squares, gate, 0.0, source(current)) - current

    return brentq(loop, 1e-9, 1e-4, xtol=1e-13)


def scale_for(table, corner, target):
    """Reference scale that gives the target current at a corner, by the equations"""
    try:
        return brentq(lambda scale: reference_current(table, corner, scale) - target, 0.3, 3.0, xtol=1e-6)
    except ValueError:
        raise SizingError(f"no reference scale from 0.3 to 3 gives {target * 1e6:.3f} uA at {corner}") from None


# sizing steps

def tail_unit(reference, converter_current):
    """Tail unit current: the floor plus the converter's boost"""
    return reference * FLOOR_FINGERS / REFERENCE_FINGERS + converter_current * BOOST_SHARE


def ceiling_unit(reference):
    return tail_unit(reference, LIMIT_FINGERS * reference)


def reference_budget(targets):
    """Reference current that puts the cell at its reserve below the target at the tail's ceiling"""
    return RESERVE * targets.cell_current / (CELL_UNITS * ceiling_unit(1.0))


def size(table, targets, reference_scale=None, reference_currents=None, reference_gates=None):
    """Every device of gm_ota and gm_bias from the targets

    reference_currents and reference_gates map each corner to the reference current and its resistor's
    gate voltage that an operating-point run measured at reference_scale; without them they come from
    the equations, which miss the gate diode in strong inversion by tens of millivolts.
    """
    notes = []
    models = {c: {family: Model(table, "pfet_01v8" if family.endswith("_p") else "nfet_01v8", c, length)
                  for family, length in LENGTHS.items()} for c in CORNERS}
    tt = models["tt"]

    # the cell's current budget sets the reference at its worst corner
    least_cell = targets.gm * 2 * tt["pair"].p["n"] * tt["pair"].ut * CELL_UNITS / TAIL_FINGERS
    if targets.cell_current < least_cell:
        raise SizingError(f"{targets.gm * 1e6:g} uS needs at least {least_cell * 1e6:.1f} uA in the cell even "
                          f"in weak inversion, above the {targets.cell_current * 1e6:g} uA target")
    if reference_scale is None:
        spread = {c: reference_current(table, c, 1.0) for c in CORNERS}
        worst = max(spread, key=spread.get)
        reference_scale = scale_for(table, worst, reference_budget(targets))
    if reference_currents is None:
        reference_currents = {c: reference_current(table, c, reference_scale) for c in CORNERS}
    references = dict(reference_currents)
    worst = max(references, key=references.get)
    ceilings = {c: ceiling_unit(references[c]) for c in CORNERS}
    floors = {c: tail_unit(references[c], 0.0) for c in CORNERS}
    notes.append("reference scale {:.3f}; reference current ".format(reference_scale)
                 + ", ".join(f"{c} {references[c] * 1e6:.3f} uA" for c in CORNERS))
    notes.append("cell current from the floor to the ceiling of the tail: "
                 + ", ".join(f"{c} {CELL_UNITS * floors[c] * 1e6:.1f} to {CELL_UNITS * ceilings[c] * 1e6:.1f} uA"
                             for c in CORNERS))
    if CELL_UNITS * ceilings[worst] > targets.cell_current:
        notes.append(f"MISS: the cell draws {CELL_UNITS * ceilings[worst] * 1e6:.1f} uA at {worst}, above "
                     f"{targets.cell_current * 1e6:g} uA")

    # unit mirrors, the PMOS within its current density
    unit = tail_unit(references["tt"], 0.0)
    unit_n = _device("unit", "nfet_01v8", tt["unit_n"].squares_for(unit, UNIT_IC), LENGTHS["unit_n"], 1,
                     "", "", "", "", "")
    unit_p = _device("unit", "pfet_01v8", max(tt["unit_p"].squares_for(unit, UNIT_IC), unit / targets.pmos_density),
                     LENGTHS["unit_p"], 1, "", "", "", "", "")
    tail = TAIL_FINGERS * unit
    pair = _device("m1", "nfet_01v8", tt["pair"].squares_for(tail, PAIR_IC), LENGTHS["pair"], PAIR_FINGERS,
                   "", "", "", "", "")
    cascode_n = _device("m6a", "nfet_01v8", tt["cascode_n"].squares_for(tail, CASCODE_IC), LENGTHS["cascode_n"],
                        CASCODE_FINGERS, "", "", "", "", "")
    cmfb = _device("m8a", "nfet_01v8", tt["cmfb"].squares_for(unit / 2, CMFB_IC), LENGTHS["cmfb"], 1,
                   "", "", "", "", "")

    # range device: a placeholder here, sized below once the levels are known
    range_device = Device("mra", "nfet_01v8", 2.0, LENGTHS["range"], 1, "", "", "", "", "")
    converter_p = Device("pc", "pfet_01v8", CONVERTER_P_WIDTH, LENGTHS["mirror_p"], 1, "", "", "", "", "")

    # the transconductor
    lead = round(targets.lead_capacitor_um, 2)
    ota = [
        _like(pair, "m1", pair.m, "d1n", "inp", "sp", "vss"),
        _like(pair, "m2", pair.m, "d1p", "inn", "sn", "vss"),
        _like(unit_n, "m3a", TAIL_FINGERS, "sp", "vc1", "vss", "vss"),
        _like(unit_n, "m3b", TAIL_FINGERS, "sn", "vc1", "vss", "vss"),
        _like(range_device, "mra", 1, "sp", "rgate", "smid", "vss", "triode"),
        _like(range_device, "mrb", 1, "smid", "rgate", "sn", "vss", "triode"),
        Device("mrd", "nfet_01v8", RANGE_DIODE_WIDTH, LENGTHS["range_diode"], 1, "rgate", "rgate", "smid", "vss",
               "sat"),
        _like(converter_p, "mrp", RANGE_SOURCE_FINGERS, "rgate", "vc2", "vdd", "vdd"),
        _like(cascode_n, "m6a", cascode_n.m, "outn", "vbnc", "d1n", "vss"),
        _like(cascode_n, "m6b", cascode_n.m, "outp", "vbnc", "d1p", "vss"),
        _like(unit_p, "m5a", TAIL_FINGERS, "outn", "vbpc", "pn", "vdd"),
        _like(unit_p, "m5b", TAIL_FINGERS, "outp", "vbpc", "pp", "vdd"),
        _like(unit_p, "m4a", TAIL_FINGERS, "pn", "vcmp", "vdd", "vdd"),
        _like(unit_p, "m4b", TAIL_FINGERS, "pp", "vcmp", "vdd", "vdd"),
        _like(cmfb, "m8a", 1, "vcms", "outp", "tc1", "vss"),
        _like(cmfb, "m8b", 1, "vcmp", "vcm", "tc1", "vss"),
        _like(cmfb, "m9a", 1, "vcms", "outn", "tc2", "vss"),
        _like(cmfb, "m9b", 1, "vcmp", "vcm", "tc2", "vss"),
        _like(unit_n, "m10a", CMFB_FINGERS, "tc1", "vc1", "vss", "vss"),
        _like(unit_n, "m10b", CMFB_FINGERS, "tc2", "vc1", "vss", "vss"),
        _like(unit_p, "m11", CMFB_FINGERS, "k1", "vcmp", "vdd", "vdd"),
        _like(unit_p, "m11c", CMFB_FINGERS, "vcmp", "vbpc", "k1", "vdd"),
        _like(unit_p, "m12", CMFB_FINGERS, "k2", "vcms", "vdd", "vdd"),
        _like(unit_p, "m12c", CMFB_FINGERS, "vcms", "vbpc", "k2", "vdd"),
        Device("mca", "pfet_01v8", lead, lead, 1, "vdd", "sp", "vdd", "vdd", "cap"),
        Device("mcb", "pfet_01v8", lead, lead, 1, "vdd", "sn", "vdd", "vdd", "cap"),
    ]
    compensation = [Capacitor("cca", "outp", "vcmp", CMFB_CAPACITOR_UM, CMFB_CAPACITOR_UM),
                    Capacitor("ccb", "outn", "vcmp", CMFB_CAPACITOR_UM, CMFB_CAPACITOR_UM)]
    ota_cell = Cell("gm_ota", list(OTA_PORTS), ota, [("m1", "m2")], compensation)

    # the bias cell
    resistor_width, diode_width = reference_geometry(reference_scale)
    reference_n = Device("n1", "nfet_01v8", REFERENCE_N_WIDTH, LENGTHS["reference_n"], 1, "", "", "", "", "")
    reference_p = Device("p1", "pfet_01v8", REFERENCE_P_WIDTH, LENGTHS["reference_p"], 1, "", "", "", "", "")
    boost_width = round(CONVERTER_P_WIDTH * CONVERTER_FINGERS * BOOST_SHARE, 2)
    gain_tail_width = round(CONVERTER_P_WIDTH * CONVERTER_FINGERS * GAIN_TAIL_SHARE / GAIN_TAIL_FINGERS, 2)
    replica_fingers = TAIL_FINGERS // PAIR_FINGERS
    bias = [
        _like(reference_p, "p1", REFERENCE_FINGERS, "pb", "pb", "vdd", "vdd"),
        _like(reference_p, "p2", REFERENCE_FINGERS, "nb", "pb", "vdd", "vdd"),
        _like(reference_p, "p3", REFERENCE_FINGERS, "rg", "pb", "vdd", "vdd"),
        _like(reference_n, "n1", 1, "nb", "nb", "vss", "vss"),
        _like(reference_n, "n2", PAIR_RATIO, "pb", "nb", "x", "vss"),
        Device("rr", "nfet_01v8", resistor_width, LENGTHS["resistor"], 1, "x", "rg", "vss", "vss", "triode"),
        Device("g1", "nfet_01v8", diode_width, LENGTHS["resistor"], 1, "rg", "rg", "vss", "vss", "sat"),
        Device("s1", "nfet_01v8", *START_UP["s1"], 1, "pb", "su", "vss", "vss", "off"),
        Device("s2", "pfet_01v8", *START_UP["s2"], 1, "su", "vss", "vdd", "vdd", "pull"),
        Device("s3", "nfet_01v8", *START_UP["s3"], 1, "su", "rg", "vss", "vss", "triode"),
        _like(reference_p, "pf", FLOOR_FINGERS, "vc1", "pb", "vdd", "vdd"),
        _like(unit_n, "nc1", 1, "vc1", "vc1", "vss", "vss"),
        # the tuning converter's mirror diode is vc2, the range control that every cell copies
        _like(converter_p, "pc", CONVERTER_FINGERS, "vc2", "vc2", "vdd", "vdd"),
        Device("nfl", "nfet_01v8", *FLOOR_SINK, 1, "vc2", "nb", "vss", "vss", "sat"),
        Device("mv", "nfet_01v8", RAMP_WIDTH, LENGTHS["ramp"], 1, "vc2", "vtune", "z", "vss", "sat"),
        _like(reference_n, "nlim", LIMIT_FINGERS, "z", "nb", "vss", "vss", "ramp"),
        Device("pcb", "pfet_01v8", boost_width, LENGTHS["mirror_p"], 1, "vc1", "vc2", "vdd", "vdd", "sat"),
        # the gain cells' controls, from a second converter driven by vgain and built like the first: vc2g is its
        # mirror diode, and vc1g, their tail bias, a diode like vc1's fed by GAIN_TAIL_SHARE of its current alone,
        # so that at vgain 0 V, where the converter is off, the gain cells' tails, and with them their CMFB and
        # load sources, are off, and at vgain 1.8 V they run at the filter cells' ceiling
        _like(converter_p, "pcg", CONVERTER_FINGERS, "vc2g", "vc2g", "vdd", "vdd"),
        Device("mvg", "nfet_01v8", RAMP_WIDTH, LENGTHS["ramp"], 1, "vc2g", "vgain", "zg", "vss", "sat"),
        _like(reference_n, "nlimg", LIMIT_FINGERS, "zg", "nb", "vss", "vss", "ramp"),
        Device("pcv", "pfet_01v8", gain_tail_width, LENGTHS["mirror_p"], GAIN_TAIL_FINGERS, "vc1g", "vc2g", "vdd",
               "vdd", "sat"),
        _like(unit_n, "nc1g", 1, "vc1g", "vc1g", "vss", "vss"),
        # the floor sink on vc1g: at vgain 0 V, where only leakage reaches vc1g, it holds vc1g at vss
        Device("ncg", "nfet_01v8", *FLOOR_SINK, 1, "vc1g", "nb", "vss", "vss", "sat"),
        _like(unit_n, "nm", 1, "vc1m", "vc1", "vss", "vss"),
        _like(unit_p, "pm", 1, "vc1m", "vc1m", "vdd", "vdd"),
        _like(reference_p, "pv", replica_fingers * FLOOR_FINGERS, "vcm", "pb", "vdd", "vdd"),
        Device("m1v", "nfet_01v8", round(pair.w * VCM_FINGER_SHARE, 2), pair.l, 1, "vcm", "vcm", "sb", "vss",
               "sat"),
        Device("rb", "nfet_01v8", round(VCM_RESISTOR_SHARE * resistor_width, 2), LENGTHS["resistor"], 1,
               "sb", "rg", "vss", "vss", "triode"),
        _like(unit_p, "pn", 1, "vbnc", "vc1m", "vdd", "vdd"),
        _like(cascode_n, "m6v", LEVEL_CASCODE_FINGERS, "vbnc", "vbnc", "t", "vss"),
        Device("mt", "nfet_01v8", LEVEL_WIDTH, LENGTHS["level"], LEVEL_FINGERS, "t", "t", "sw", "vss", "sat"),
        _like(pair, "m1w", 1, "vdd", "vcm", "sw", "vss"),
        _like(unit_n, "ncb", replica_fingers + 1, "sw", "vc1", "vss", "vss"),
        _like(unit_n, "nvb", 1, "vbpc", "vc1", "vss", "vss"),
        _like(unit_p, "m5r", 1, "vbpc", "vbpc", "pr", "vdd"),
        Device("m4r", "pfet_01v8", MIN_WIDTH, round(unit_p.l * REPLICA_SOURCE_RATIO * MIN_WIDTH / unit_p.w, 2), 1,
               "pr", "vbpc", "vdd", "vdd", "triode"),
    ]
    bias_cell = Cell("gm_bias", list(BIAS_PORTS), bias, [])

    sizing = Sizing(targets, reference_scale, references, floors, ota_cell, bias_cell, {}, {}, 0.0, {}, notes)
    sizing.reference_gate = dict(reference_gates) if reference_gates else {
        c: models[c]["resistor"].vgs_strong(references[c], bias_cell.device("g1").squares) for c in CORNERS}

    # common-mode windows and the generated levels at every corner
    for c in CORNERS:
        nodes = levels(table, sizing, c, converter_current(table, sizing, c, 0.0))
        sizing.vcm[c] = nodes["vcm"]
        sizing.window[c] = window(table, sizing, c, nodes)
        w = sizing.window[c]
        if w["high"] - w["low"] < 0.02:
            raise SizingError(f"the common-mode window is closed at {c} ({w['low']:.3f} V to {w['high']:.3f} V)")
        if not w["low"] <= sizing.vcm[c] <= w["high"]:
            notes.append(f"MISS: by the equations vcm of {sizing.vcm[c]:.3f} V lies outside the {c} window "
                         f"{w['low']:.3f} V to {w['high']:.3f} V; the operating point decides")
    notes.append("vcm: " + ", ".join(f"{c} {sizing.vcm[c]:.3f} V in {sizing.window[c]['low']:.3f} to "
                                     f"{sizing.window[c]['high']:.3f} V" for c in CORNERS))

    # range device: the equations give gm_high at ss with vtune at its top
    ss_gm = lambda squares: _with_range(sizing, squares) and cell_gm(table, sizing, "ss", targets.tune_max)
    try:
        range_squares = _solve(lambda sq: ss_gm(sq) - targets.gm_high, 0.05, 50.0)
    except ValueError:
        raise SizingError(f"no range device reaches {targets.gm_high * 1e6:g} uS at ss with vtune at "
                          f"{targets.tune_max:g} V (the pair allows {ss_gm(50.0) * 1e6:.1f} uS)") from None
    _with_range(sizing, range_squares)
    mr = ota_cell.device(RANGE_HALVES[0])
    notes.append(f"range device two halves of {mr.w:.2f} um / {mr.l:.2f} um in series for "
                 f"{targets.gm_high * 1e6:g} uS at ss and vtune {targets.tune_max:g} V")

    # tuning law: gm over vtune through the converter, and the tuned point at tt
    vtune_tuned = _solve(lambda v: cell_gm(table, sizing, "tt", v) - targets.gm, 0.0, targets.tune_max + 0.3)
    if vtune_tuned > targets.tune_max:
        raise SizingError(f"{targets.gm * 1e6:g} uS needs vtune = {vtune_tuned:.2f} V at tt")
    sizing.vtune_tuned = vtune_tuned
    reach = {c: cell_gm(table, sizing, c, targets.tune_max) for c in CORNERS}
    floor = {c: cell_gm(table, sizing, c, 0.0) for c in CORNERS}
    notes.append(f"tuned point: gm {targets.gm * 1e6:g} uS at vtune {vtune_tuned:.3f} V at tt")
    notes.append("gm at vtune 0 V and {:.1f} V: ".format(targets.tune_max)
                 + ", ".join(f"{c} {floor[c] * 1e6:.1f} and {reach[c] * 1e6:.1f} uS" for c in CORNERS))
    if reach["ss"] < targets.gm_high * (1 - 1e-3):
        notes.append(f"MISS: the equations give {reach['ss'] * 1e6:.1f} uS at ss and vtune {targets.tune_max:g} V, "
                     f"below {targets.gm_high * 1e6:g} uS")
    sizing.figures = {"reach": reach, "floor": floor, "cell_units": CELL_UNITS,
                      "cell_current_ceiling": {c: CELL_UNITS * ceilings[c] for c in CORNERS},
                      "cell_current_floor": {c: CELL_UNITS * floors[c] for c in CORNERS}}
    return sizing


def _with_range(sizing, squares):
    """Set the width of the range device's two halves, in series, for the given squares of the whole at their
    length; True for use in expressions"""
    for name in RANGE_HALVES:
        device = sizing.ota.device(name)
        width = max(MIN_WIDTH, 2 * squares * device.l)
        device.m = math.ceil(width / MAX_FINGER - 1e-9)
        device.w = round(round(width / device.m / GRID) * GRID, 2)
    return True


def range_device_squares(ota):
    """Squares of the range device's two halves in series"""
    return 1 / sum(1 / ota.device(name).squares for name in RANGE_HALVES)


def range_diode_current(converter):
    """Current of the range gate's diode, a copy of the converter's at RANGE_SOURCE_FINGERS of its fingers"""
    return converter * RANGE_SOURCE_FINGERS / CONVERTER_FINGERS


def _diode_floor(converter):
    """The range diode's current with the 1 fA floor of the diode equation, for both its Vgs and the pair's
    current, so that the two stay consistent while the converter is off"""
    return max(range_diode_current(converter), 1e-15)


def pair_current(tail, converter):
    """Current of each side of the pair: the range diode's current enters the sources, half into each tail"""
    return tail - _diode_floor(converter) / 2


# operating point by the equations

def _models(table, corner):
    return {family: Model(table, "pfet_01v8" if family.endswith("_p") else "nfet_01v8", corner, length)
            for family, length in LENGTHS.items()}


def converter_current(table, sizing, corner, vtune):
    """Current of the tuning converter's mirror diode: a long NMOS on vtune, limited by a copy of the reference, and
    the range floor's small copy of the reference"""
    m = _models(table, corner)
    limit = LIMIT_FINGERS * sizing.reference_current[corner]
    floor = RANGE_FLOOR_SHARE * sizing.reference_current[corner]
    ramp = sizing.bias.device("mv")
    if vtune <= 0.0:
        return floor
    # the limiting device holds its drain near 0.1 V until it saturates
    # solve in decades of current, so that a picoampere is found as closely as a microampere
    try:
        decades = _solve(lambda d: m["ramp"].vgs_diode(10.0**d, ramp.squares, vsb=0.1) + 0.1 - vtune, -15.0, -3.0)
    except ValueError:
        return floor + (0.0 if m["ramp"].vgs_diode(1e-15, ramp.squares, vsb=0.1) + 0.1 > vtune else limit)
    return floor + min(10.0**decades, limit)


def levels(table, sizing, corner, converter):
    """vcm, the pair's source, vbnc, vbpc and vc2 at one corner"""
    m = _models(table, corner)
    ota, bias = sizing.ota, sizing.bias
    unit = tail_unit(sizing.reference_current[corner], converter)
    finger = bias.device("m1v").squares
    vdd = m["unit_n"].vdd
    two_units = unit * TAIL_FINGERS / PAIR_FINGERS

    # vcm: a pair finger over the vcm stack's resistor, both on the floor so that vcm does not follow vtune
    gate = sizing.reference_gate[corner]
    resistor = bias.device("rb")
    floor_units = tail_unit(sizing.reference_current[corner], 0.0) * TAIL_FINGERS / PAIR_FINGERS
    try:
        drop = _solve(lambda v: m["resistor"].triode_current(resistor.squares, gate, 0.0, v) - floor_units, 0.0, gate)
    except ValueError:
        raise SizingError(f"the vcm stack's resistor cannot carry {floor_units * 1e6:.2f} uA in triode at "
                          f"{corner} with its gate at {gate:.3f} V") from None
    vcm = drop + m["pair"].vgs(floor_units, finger, vsb=drop)
    source = _solve(lambda vs: vs + m["pair"].vgs(two_units, finger, vsb=vs) - vcm, -0.5, vcm)

    # vbnc: a cascode finger over the level diode over a pair replica's source
    level = bias.device("mt")
    cascode = bias.device("m6v")
    t = source + m["level"].vgs(unit, level.squares, vsb=source)
    vbnc = t + m["cascode_n"].vgs(unit, cascode.squares, vsb=t)

    # vbpc: the PMOS cascode diode over a short triode source
    replica = bias.device("m4r")
    cascode_p = bias.device("m5r")
    m4r = Model(table, "pfet_01v8", corner, LENGTHS["unit_p"])
    drop_p = _solve(lambda v: m4r.triode_current(replica.squares, m["cascode_p"].vgs(unit, cascode_p.squares, vsb=v)
                                                 + v, 0.0, v) - unit, 1e-3, 0.8)
    vbpc = vdd - drop_p - m["cascode_p"].vgs(unit, cascode_p.squares, vsb=drop_p)

    # the range gate: each cell's diode on the midpoint of its range device, which sits at the pair's sources;
    # vc2 is the converter's mirror diode that feeds it
    diode = ota.device("mrd")
    rgate = source + m["range_diode"].vgs_diode(_diode_floor(converter), diode.squares,
                                                vsb=source)
    rgate = min(rgate, vdd - VC2_HEADROOM)
    mirror = bias.device("pc")
    vc2 = vdd - m["mirror_p"].vgs(max(converter, 1e-15), mirror.squares)
    return {"vcm": vcm, "source": source, "sb": drop, "t": t, "vbnc": vbnc, "vbpc": vbpc, "pr": vdd - drop_p,
            "vc2": vc2, "rgate": rgate, "unit": unit, "gate": gate}


def window(table, sizing, corner, nodes):
    """Common-mode window: the tail and pair under vcm, the two PMOS devices over it"""
    m = _models(table, corner)
    ota = sizing.ota
    unit = nodes["unit"]
    tail = TAIL_FINGERS * unit
    margin = sizing.targets.margin if corner in MARGIN_CORNERS else 0.0
    swing = sizing.targets.swing
    tail_v = m["unit_n"].vdsat(unit, ota.device("m3a").squares / ota.device("m3a").m) + margin + swing
    pair_finger = ota.device("m1").squares / ota.device("m1").m
    low = tail_v + m["pair"].vgs(tail / PAIR_FINGERS, pair_finger, vsb=tail_v)
    unit_p = ota.device("m4a").squares / ota.device("m4a").m
    high = (m["unit_p"].vdd - 2 * (m["unit_p"].vdsat(unit, unit_p) + margin) - swing)
    return {"low": low, "high": high, "centre": (low + high) / 2}


def cell_gm(table, sizing, corner, vtune):
    """gm of the cell through the converter, the range device and the pair"""
    m = _models(table, corner)
    converter = converter_current(table, sizing, corner, vtune)
    nodes = levels(table, sizing, corner, converter)
    current = pair_current(TAIL_FINGERS * nodes["unit"], converter)
    pair = sizing.ota.device("m1")
    gm1 = m["pair"].gm(current, pair.squares)
    source = nodes["source"]
    # the two halves in series, each from the midpoint, which sits at the sources' common mode
    resistance = sum(m["range"].triode_resistance(sizing.ota.device(name).squares, nodes["rgate"], source)
                     for name in RANGE_HALVES)
    # the sources move, so the body effect adds gmb to each side's gm1 across the range device
    return 1 / (2 / gm1 + m["pair"].p["n"] * resistance)


def predict(table, sizing, corner="tt", vtune=None):
    """Node voltages and the current, gm and saturation margin of every device whose current the equations
    give; the converter's devices, whose current follows vtune through the ramp device, are left to the
    region check"""
    m = _models(table, corner)
    vtune = sizing.vtune_tuned if vtune is None else vtune
    converter = converter_current(table, sizing, corner, vtune)
    nodes = levels(table, sizing, corner, converter)
    ota, bias = sizing.ota, sizing.bias
    vdd = m["unit_n"].vdd
    unit = nodes["unit"]
    reference = sizing.reference_current[corner]
    vcm = nodes["vcm"]
    tail = TAIL_FINGERS * unit
    diode = range_diode_current(converter)
    pair = pair_current(tail, converter)
    finger = pair / PAIR_FINGERS
    sq = {d.name: d.squares / d.m for d in ota.devices + bias.devices}

    def below(model, current, squares, top):
        return _solve(lambda vs: vs + model.vgs(current, squares, vsb=vs) - top, -0.5, top)

    def above(model, current, squares, bottom):
        return _solve(lambda vs: vs - model.vgs(current, squares, vsb=vdd - vs) - bottom, bottom, vdd + 0.5)

    v = {"vdd": vdd, "vss": 0.0, "vcm": vcm, "inp": vcm, "inn": vcm, "outp": vcm, "outn": vcm,
         "vtune": vtune, "vbnc": nodes["vbnc"], "vbpc": nodes["vbpc"], "vc2": nodes["vc2"],
         "rgate": nodes["rgate"]}
    v["vc1"] = m["unit_n"].vgs(unit, sq["m3a"])
    v["sp"] = v["sn"] = below(m["pair"], finger, sq["m1"], vcm)
    v["smid"] = v["sp"]
    v["d1n"] = v["d1p"] = below(m["cascode_n"], pair / CASCODE_FINGERS, sq["m6a"], v["vbnc"])
    v["pn"] = v["pp"] = above(m["cascode_p"], pair / TAIL_FINGERS, sq["m5a"], v["vbpc"])
    v["vcmp"] = vdd - m["unit_p"].vgs(pair / TAIL_FINGERS, sq["m4a"])
    v["k1"] = v["k2"] = above(m["cascode_p"], unit / 2, sq["m11c"], v["vbpc"])
    v["vcms"] = vdd - m["unit_p"].vgs(unit / 2, sq["m12"])
    v["tc1"] = v["tc2"] = below(m["cmfb"], unit / 2, sq["m8a"], vcm)
    v["pb"] = vdd - m["reference_p"].vgs(reference, sq["p1"] * REFERENCE_FINGERS)
    v["nb"] = m["reference_n"].vgs(reference, sq["n1"])
    v["rg"] = nodes["gate"]
    v["vc1m"] = vdd - m["unit_p"].vgs(unit, sq["pm"])
    v["sb"] = nodes["sb"]
    v["sw"] = nodes["source"]
    v["t"] = nodes["t"]
    v["pr"] = nodes["pr"]

    # device currents by role in the circuit
    currents = {"m1": pair, "m2": pair, "m3a": tail, "m3b": tail, "m6a": pair, "m6b": pair, "m5a": pair,
                "m5b": pair, "m4a": pair, "m4b": pair, "m8a": unit / 2, "m8b": unit / 2, "m9a": unit / 2,
                "m9b": unit / 2, "m10a": unit, "m10b": unit, "m11": unit, "m11c": unit, "m12": unit,
                "m12c": unit, "p1": reference, "p2": reference, "p3": reference, "n1": reference,
                "n2": reference, "pf": reference * FLOOR_FINGERS / REFERENCE_FINGERS,
                "nc1": unit, "nm": unit, "pm": unit, "pv": 2 * reference * FLOOR_FINGERS / REFERENCE_FINGERS,
                "m1v": 2 * reference * FLOOR_FINGERS / REFERENCE_FINGERS, "pn": unit,
                "m6v": unit, "mt": unit, "nvb": unit, "m5r": unit}
    # the range gate's diode and its source carry current only once the converter does
    if diode > 0:
        currents.update({"mrd": diode, "mrp": diode})
    families = {"m1": "pair", "m2": "pair", "m6a": "cascode_n", "m6b": "cascode_n", "m5a": "cascode_p",
                "m5b": "cascode_p", "m11c": "cascode_p", "m12c": "cascode_p", "m5r": "cascode_p",
                "m8a": "cmfb", "m8b": "cmfb", "m9a": "cmfb", "m9b": "cmfb", "p1": "reference_p",
                "p2": "reference_p", "p3": "reference_p", "pf": "reference_p", "n1": "reference_n",
                "n2": "reference_n", "g1": "resistor", "m1v": "pair", "m6v": "cascode_n", "mt": "level",
                "pv": "reference_p", "mrd": "range_diode", "mrp": "mirror_p"}
    rows = []
    for cell in (ota, bias):
        for device in cell.devices:
            if device.name not in currents or device.d not in v or device.s not in v:
                continue
            current = currents[device.name]
            family = families.get(device.name, "unit_p" if device.model == "pfet_01v8" else "unit_n")
            sign = 1 if device.model == "nfet_01v8" else -1
            rows.append({"cell": cell.name, "device": device.name, "id": current,
                         "gm": m[family].gm(current, device.squares),
                         "vds": sign * (v[device.d] - v[device.s]),
                         "vdsat": m[family].vdsat(current, device.squares)})
    return v, rows


def summary(sizing):
    """Sizes and figures as plain data"""
    def cell(c):
        return {"name": c.name, "ports": c.ports, "matched": c.matched,
                "devices": [{"name": d.name, "model": d.model, "w_um": d.w, "l_um": d.l, "fingers": d.m,
                             "d": d.d, "g": d.g, "s": d.s, "b": d.b, "role": d.role} for d in c.devices],
                "capacitors": [{"name": x.name, "top": x.top, "bottom": x.bottom, "w_um": x.w, "l_um": x.l}
                               for x in c.capacitors]}
    return {"generator": "python3 -m rotaxa size", "reference_scale": sizing.reference_scale,
            "reference_current_a": sizing.reference_current, "reference_gate_v": sizing.reference_gate,
            "unit_current_a": sizing.unit_current,
            "vcm_v": sizing.vcm, "vtune_tuned_v": sizing.vtune_tuned, "window_v": sizing.window,
            "figures": sizing.figures, "notes": sizing.notes, "gm_ota": cell(sizing.ota),
            "gm_bias": cell(sizing.bias)}


def cmfb_cut(cell):
    """The cell with its CMFB loop brought out: vcmp stays on the CMFB amplifier, the current sources take vcmpx"""
    devices = [replace(d, g=CMFB_CUT_NET) if d.name in CMFB_CUT_DEVICES else d for d in cell.devices]
    return Cell(f"{cell.name}_cmfb", list(cell.ports) + ["vcmp", CMFB_CUT_NET], devices, list(cell.matched),
                list(cell.capacitors))
