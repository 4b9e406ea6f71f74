"""Filter specification and kit data"""
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = Path(__file__).parent / "kits"
ORDERS = (3, 5, 7, 9)
# passband gain of a doubly terminated ladder with equal terminations
PASSBAND_DB = 20 * math.log10(0.5)


class SpecError(ValueError):
    pass


@dataclass
class Mim:
    device: str
    farad_per_um2: float
    edge_growth_um: float
    min_side_um: float
    gap_um: float
    grid_um: float


@dataclass
class Design:
    name: str
    kit: str
    order: int
    ripple_db: float
    edge_hz: float
    stopband_ratio: float
    attenuation_db: float
    resistance_ohm: float
    gm_s: float
    cutoff_error: float
    tolerance_ripple_db: float
    tolerance_attenuation_db: float
    mim: Mim
    # one cell's own differential capacitance at its input and output, and the run that measured it; zero for a
    # design whose cells have not been measured
    cell_input_f: float = 0.0
    cell_output_f: float = 0.0
    cells_measured_by: str = ""
    # repeated transconductors in parallel with the input cell, biased from the gain control; their outputs load
    # node 1. Zero for a design without a [transconductor] gain_high_db.
    gain_cells: int = 0

    @property
    def stopband_hz(self):
        return self.edge_hz * self.stopband_ratio


def ordinal(number):
    if number % 100 in (11, 12, 13):
        return f"{number}th"
    return f"{number}{ {1: 'st', 2: 'nd', 3: 'rd'}.get(number % 10, 'th')}"


def check_order(order, where):
    """Refuse an order that the ladder synthesis does not build, with the reason"""
    if order < 1:
        raise SpecError(f"{where}: 'order' must be a positive whole number, not {order}")
    if order == 1:
        raise SpecError(f"{where}: a 1st-order low-pass has no transmission zero, so it has no elliptic "
                        "response; give an odd order from 3 to 9")
    if order % 2 == 0:
        raise SpecError(
            f"{where}: a {ordinal(order)}-order elliptic response cannot be built as a doubly terminated "
            "ladder with equal terminations without the modified (type b or c) response, which Rotaxa "
            "does not synthesise; give an odd order from 3 to 9")
    if order > ORDERS[-1]:
        raise SpecError(
            f"{where}: orders above {ORDERS[-1]} are not synthesised, because the zero-shifting extraction "
            "loses accuracy in double precision there (at a stopband ratio of 2, 11th-order ladders leave a "
            "remainder at a transmission zero, and some 13th-order ladders miss their prototype's response)")


def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def _number(table, key, where, integer=False):
    if key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: '{key}' must be a number, not {value!r}")
    if integer and not isinstance(value, int):
        raise SpecError(f"{where}: '{key}' must be a whole number")
    return value


def _table(document, key, where):
    if key not in document:
        raise SpecError(f"{where}: missing table [{key}]")
    if not isinstance(document[key], dict):
        raise SpecError(f"{where}: '{key}' must be a table")
    return document[key]


def known_kits():
    return sorted(path.stem for path in KITS.glob("*.toml") if not path.stem.endswith("_devices"))


def load_kit(name, where="kit"):
    if not isinstance(name, str) or name not in known_kits():
        known = ", ".join(known_kits())
        raise SpecError(f"{where}: unknown kit '{name}' (Rotaxa has data for: {known})")
    data = _read_toml(KITS / f"{name}.toml")
    mim = data["mim"]
    return Mim(mim["device"], mim["farad_per_um2"], mim["edge_growth_um"],
               mim["min_side_um"], mim["gap_um"], mim["grid_um"])


def read_document(path):
    return _read_toml(path)


def gain_cell_count(gain_db, gm, gm_high):
    """Cells of gm_high each that, in parallel with the input cell of gm, lift the doubly terminated ladder's
    passband gain of 20 log10(1/2) to gain_db"""
    for name, value in (("gain_db", gain_db), ("gm", gm), ("gm_high", gm_high)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"the gain cell count needs a number for {name}, not {value!r}")
    if not gm > 0 or not gm_high > 0:
        raise SpecError(f"the gain cell count needs positive transconductances, not {gm!r} and {gm_high!r}")
    ratio = 10 ** ((gain_db - PASSBAND_DB) / 20)
    # within a millionth of a whole count, the whole count holds
    return max(0, math.ceil((ratio - 1) * gm / gm_high - 1e-6))


def load_design(path):
    document = _read_toml(path)
    where = str(path)
    for key in ("name", "kit"):
        if key not in document:
            raise SpecError(f"{where}: missing key '{key}'")
    name = document["name"]
    if not isinstance(name, str) or not name.isidentifier():
        raise SpecError(f"{where}: 'name' must be a plain identifier")
    mim = load_kit(document["kit"], where)
    filter_table = _table(document, "filter", where)
    tolerance = _table(document, "tolerance", where)
    design = Design(
        name=name,
        kit=document["kit"],
        order=_number(filter_table, "order", f"{where} [filter]", integer=True),
        ripple_db=_number(filter_table, "ripple_db", f"{where} [filter]"),
        edge_hz=_number(filter_table, "edge_hz", f"{where} [filter]"),
        stopband_ratio=_number(filter_table, "stopband_ratio", f"{where} [filter]"),
        attenuation_db=_number(filter_table, "attenuation_db", f"{where} [filter]"),
        resistance_ohm=_number(filter_table, "resistance_ohm", f"{where} [filter]"),
        gm_s=_number(filter_table, "gm_s", f"{where} [filter]"),
        cutoff_error=_number(tolerance, "cutoff_error", f"{where} [tolerance]"),
        tolerance_ripple_db=_number(tolerance, "ripple_db", f"{where} [tolerance]"),
        tolerance_attenuation_db=_number(tolerance, "attenuation_db", f"{where} [tolerance]"),
        mim=mim,
    )

    if "cells" in document:
        cells = _table(document, "cells", where)
        design.cell_input_f = _number(cells, "input_capacitance_f", f"{where} [cells]")
        design.cell_output_f = _number(cells, "output_capacitance_f", f"{where} [cells]")
        if not isinstance(cells.get("measured_by"), str) or not cells["measured_by"].strip():
            raise SpecError(f"{where} [cells]: 'measured_by' must name the run that measured the capacitances")
        design.cells_measured_by = cells["measured_by"]
        for key in ("cell_input_f", "cell_output_f"):
            if not 0 <= getattr(design, key) < 1e-12:
                raise SpecError(f"{where} [cells]: a cell's capacitance must lie from 0 to 1 pF, not "
                                f"{getattr(design, key):g} F")

    table = document.get("transconductor")
    if isinstance(table, dict) and "gain_high_db" in table:
        where_t = f"{where} [transconductor]"
        gain_db = table["gain_high_db"]
        if isinstance(gain_db, bool) or not isinstance(gain_db, (int, float)):
            raise SpecError(f"{where_t}: 'gain_high_db' must be a number")
        design.gain_cells = gain_cell_count(gain_db, design.gm_s, _number(table, "gm_high_s", where_t))

    # check ranges before any work is done
    check_order(design.order, where)
    positive = ("ripple_db", "edge_hz", "attenuation_db", "resistance_ohm", "gm_s",
                "tolerance_ripple_db", "tolerance_attenuation_db")
    for key in positive:
        if not getattr(design, key) > 0:
            raise SpecError(f"{where}: '{key}' must be positive")
    if design.stopband_ratio <= 1:
        raise SpecError(f"{where}: 'stopband_ratio' must be above 1")
    if not 0 <= design.cutoff_error < 0.2:
        raise SpecError(f"{where}: 'cutoff_error' must lie from 0 to 0.2")
    if abs(design.gm_s * design.resistance_ohm - 1) > 1e-9:
        raise SpecError(f"{where}: gm_s must equal 1/resistance_ohm in a gyrator ladder")
    return design
