"""Transconductance range of the tuning rows"""
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from . import figures
from .cells import run_deck
from .kits.characterise import CORNERS
from .ladder import GmC, cell_node_capacitance  # noqa: F401 (tests import it from here)
from .synth import model_cutoff

CAPACITOR_FILES = {
    "typical": "res_typical__cap_typical__lin.spice",
    "high": "res_high__cap_high__lin.spice",
    "low": "res_low__cap_low__lin.spice",
}
MIM_KEYS = ("camimc", "cpmimc")
FLOOR_ROW = "tune_low"
CEILING_ROW = "tune_high"
MEASURE_HZ = 2.5e6
HALF_V = 0.5
FREQUENCY_TOLERANCE = 1e-6


class TuningError(ValueError):
    pass


def read_mim(path):
    """Area (F/um2) and perimeter (F/um) capacitance of cap_mim_m3_1 from one corner file"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TuningError(f"{path}: cannot be read ({error.strerror})") from None
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\+\s*(\w+)\s*=\s*([^\s;]*)", line)
        if not match or match.group(1) not in MIM_KEYS:
            continue
        key, field = match.groups()
        if key in values:
            raise TuningError(f"{path}: '{key}' is given twice")
        try:
            values[key] = float(field)
        except ValueError:
            raise TuningError(f"{path}: '{key}' is not a number: {field!r}") from None
        if not math.isfinite(values[key]) or values[key] < 0:
            raise TuningError(f"{path}: '{key}' must be a finite capacitance, not {field}")
    for key in MIM_KEYS:
        if key not in values:
            raise TuningError(f"{path}: no value for '{key}'")
    return values["camimc"], values["cpmimc"]


def mim_corners(kit, root=None):
    """MIM area and perimeter capacitance at the typical, high and low capacitor corners"""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise TuningError("PDK_ROOT is not set, so the kit's capacitor corners cannot be found")
    folder = Path(root) / kit / "libs.tech" / "ngspice" / "r+c"
    return {corner: read_mim(folder / name) for corner, name in CAPACITOR_FILES.items()}


def mim_farad(w_um, l_um, area_farad, perimeter_farad):
    """A MIM capacitor of w by l from its area and perimeter capacitance"""
    return area_farad * w_um * l_um + perimeter_farad * 2 * (w_um + l_um)


def unit_farad(side_um, area_farad, perimeter_farad):
    """Square MIM unit from its area and perimeter capacitance"""
    return mim_farad(side_um, side_um, area_farad, perimeter_farad)


def ladder_at(capacitors, gm, c_unit, cells):
    """The rounded ladder with a corner's unit value and the cells' own capacitance"""
    node = {k: units * c_unit + cells[k] for k, units in capacitors.node_units.items()}
    bridge = {key: units * c_unit / 2 for key, units in capacitors.bridge_units.items()}
    return GmC(node, bridge, gm)


def read_limits(path):
    """Capacitor corner of each corner, and each tuning row's target and corners"""
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise TuningError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TuningError(f"{path}: not valid TOML ({error})") from None
    corners = {}
    for corner in document.get("corner", []):
        cap = corner.get("cap", "typical")
        if cap not in CAPACITOR_FILES:
            raise TuningError(f"{path}: corner '{corner.get('name')}' has an unknown capacitor corner '{cap}'")
        corners[corner["name"]] = cap
    if not corners:
        raise TuningError(f"{path}: no corners")
    rows = {}
    for name in (FLOOR_ROW, CEILING_ROW):
        found = [spec for spec in document.get("spec", []) if spec.get("name") == name]
        if len(found) != 1:
            raise TuningError(f"{path}: expected one '{name}' row, found {len(found)}")
        target = found[0].get("at", {}).get("fc_target")
        if isinstance(target, bool) or not isinstance(target, (int, float)) or not target > 0:
            raise TuningError(f"{path}: the '{name}' row has no positive fc_target")
        names = found[0].get("corners", list(corners))
        unknown = [corner for corner in names if corner not in corners]
        if unknown:
            raise TuningError(f"{path}: the '{name}' row names unknown corners {unknown}")
        rows[name] = (float(target), list(names))
    return corners, rows


def tuning_figures(synthesis, limits_path, kit_corners, cells):
    """Least gm of the tune_low row and greatest gm of the tune_high row over their corners"""
    corners, rows = read_limits(limits_path)
    capacitors = synthesis.capacitors
    cutoff, units = {}, {}
    for corner, cap in corners.items():
        if cap not in kit_corners:
            raise TuningError(f"no MIM data for the '{cap}' capacitor corner of {corner}")
        units[corner] = unit_farad(capacitors.side_um, *kit_corners[cap])
        cutoff[corner] = model_cutoff(ladder_at(capacitors, synthesis.gm_tuned, units[corner], cells))

    # scale gm, because the -3 dB frequency is proportional to it at fixed capacitance
    def needed(corner, target):
        return synthesis.gm_tuned * target / cutoff[corner]

    floor_target, floor_corners = rows[FLOOR_ROW]
    ceiling_target, ceiling_corners = rows[CEILING_ROW]
    floor_corner = min(floor_corners, key=lambda corner: needed(corner, floor_target))
    ceiling_corner = max(ceiling_corners, key=lambda corner: needed(corner, ceiling_target))
    return {
        "gm_floor_s": needed(floor_corner, floor_target),
        "floor_corner": floor_corner,
        "floor_target_hz": floor_target,
        "gm_ceiling_s": needed(ceiling_corner, ceiling_target),
        "ceiling_corner": ceiling_corner,
        "ceiling_target_hz": ceiling_target,
        "gm_tuned_s": {corner: needed(corner, synthesis.cutoff_hz) for corner in corners},
        "unit_farad": units,
    }


def _reading(path, frequency):
    frequencies, values = figures.read_wrdata(path)
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > FREQUENCY_TOLERANCE * frequency:
        raise figures.MeasurementError(f"{path}: the sweep does not hold {frequency:g} Hz")
    return values[index]


def measure_cell_capacitance(netlists, folder, vtune, frequency=MEASURE_HZ):
    """Differential input capacitance, output capacitance and output conductance of one gm_ota at tt"""
    for cell in ("gm_ota", "gm_bias"):
        if cell not in netlists or not Path(netlists[cell]).is_file():
            raise TuningError(f"no {cell} netlist at {netlists.get(cell)}")
    run_deck(netlists, folder, "cell_capacitance.sp.j2", CORNERS["tt"], vtune=f"{vtune:.4f}",
             ota=Path(netlists["gm_ota"]).name, bias=Path(netlists["gm_bias"]).name, half=HALF_V,
             f_low=f"{frequency / 10:.9g}", f_high=f"{frequency * 10:.9g}")
    omega = 2 * math.pi * frequency
    admittance_in = _reading(Path(folder) / "input.txt", frequency)
    admittance_out = _reading(Path(folder) / "output.txt", frequency)
    c_in, c_out = admittance_in.imag / omega, admittance_out.imag / omega
    if not (c_in > 0 and c_out > 0):
        raise figures.MeasurementError(f"the cell does not read capacitive at {frequency:g} Hz "
                                       f"(input {c_in:g} F, output {c_out:g} F)")
    return c_in, c_out, admittance_out.real
