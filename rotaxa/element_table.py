"""Comparison with the published element table"""
import math
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .prototype import ladder_elements

PUBLISHED = Path(__file__).parent / "data" / "published_table.toml"

SCALE = {"ohm": 1.0, "kohm": 1e3, "H": 1.0, "kH": 1e3, "mH": 1e-3, "F": 1.0, "nF": 1e-9,
         "pF": 1e-12, "fF": 1e-15, "uS": 1e-6}
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6}
BASES = ("ohm", "H", "F", "S")
ROUNDING_NOISE = 1e-9

STAGES = {
    "normalised": "normalised (1 ohm, 1 rad/s)",
    "impedance": "impedance scaled",
    "frequency": "frequency scaled",
    "active": "gm-C",
}

KINDS = {"agrees": "agrees", "value": "value", "unit": "unit misprint",
         "unit and value": "unit misprint and value"}


@dataclass
class Row:
    stage: str
    element: str
    label: str
    printed: str
    unit: str
    published: float
    computed: float
    resolution: float

    @property
    def relative(self):
        return (self.published - self.computed) / self.computed

    @property
    def agrees(self):
        """Equal to the printed precision: within half a unit of the last printed digit"""
        return abs(self.published - self.computed) <= 0.5 * self.resolution * (1 + 1e-9)

    @property
    def power(self):
        """Change of unit prefix, in powers of ten, that brings the published value nearest the computed one"""
        if self.published <= 0 or self.computed <= 0:
            return 0
        return 3 * round(math.log10(self.computed / self.published) / 3)

    @property
    def read_relative(self):
        return (self.published * 10**self.power - self.computed) / self.computed

    @property
    def read_agrees(self):
        scale = 10**self.power
        return abs(self.published * scale - self.computed) <= 0.5 * self.resolution * scale * (1 + 1e-9)

    @property
    def kind(self):
        if self.agrees:
            return "agrees"
        if self.power == 0:
            return "value"
        return "unit" if self.read_agrees else "unit and value"


def load_published(path=PUBLISHED):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def describes(design, published=None):
    """True for the design that the published table belongs to"""
    published = published or load_published()
    return (design.order == published["order"]
            and math.isclose(design.ripple_db, published["ripple_db"], rel_tol=1e-9)
            and math.isclose(design.stopband_ratio, published["stopband_ratio"], rel_tol=1e-9))


def computed_values(ladder, resistance, edge_hz, gm):
    """Every entry of the table from the synthesised ladder"""
    w = 2 * math.pi * edge_hz
    normalised = {"R1": 1.0, "R2": ladder.load, **ladder_elements(ladder)}
    values = {}
    for element, value in normalised.items():
        kind = element[0]
        values[("normalised", element)] = value
        values[("impedance", element)] = value * resistance if kind in "RL" else value / resistance
        if kind == "R":
            values[("frequency", element)] = value * resistance
        elif kind == "L":
            values[("frequency", element)] = value * resistance / w
        else:
            values[("frequency", element)] = value / (resistance * w)
    for element in normalised:
        if element[0] == "C":
            values[("active", element)] = values[("frequency", element)]
        elif element[0] == "L":
            values[("active", "C" + element)] = values[("frequency", element)] * gm**2
    values[("active", "gm1")] = gm
    values[("active", "gm2")] = gm
    return values


def compare(ladder, published=None):
    published = published or load_published()
    values = computed_values(ladder, published["resistance_ohm"], published["edge_hz"],
                             published["gm_s"])
    rows = []
    for entry in published["entry"]:
        key = (entry["stage"], entry["element"])
        if key not in values:
            raise ValueError(f"the published table names an unknown entry {key}")
        scale = SCALE[entry["unit"]]
        digits = Decimal(entry["printed"])
        resolution = float(Decimal(1).scaleb(digits.as_tuple().exponent)) * scale
        rows.append(Row(entry["stage"], entry["element"], entry["label"], entry["printed"],
                        entry["unit"], float(digits) * scale, values[key], resolution))
    return rows


def _engineering(value, unit):
    return f"{value / SCALE[unit]:.6g} {unit}"


def _percent(fraction):
    # Print rounding noise as zero, because its digits differ between machines and the committed table must not.
    if abs(fraction) < ROUNDING_NOISE:
        fraction = 0.0
    return f"{100 * fraction:+.3g}%"


def unit_with_prefix(unit, power):
    """The unit whose prefix is power decades above the given unit's"""
    base = next(b for b in BASES if unit.endswith(b) and unit[: -len(b)] in PREFIXES)
    exponent = PREFIXES[unit[: -len(base)]] + power
    prefix = next((p for p, e in PREFIXES.items() if e == exponent), None)
    return f"{prefix}{base}" if prefix is not None else f"1e{exponent} {base}"


def reading(row):
    """The printed digits read with the unit prefix nearest the computed value, where that differs"""
    if row.power == 0:
        return ""
    return f"{row.printed} {unit_with_prefix(row.unit, row.power)}, {_percent(row.read_relative)}"


def render_unpublished(design, stopband_db, generator):
    return "\n".join([
        "# Element table comparison",
        "",
        f"Generated by `{generator}`. Do not edit by hand.",
        "",
        f"No published element table is known for this design (order {design.order}, "
        f"{design.ripple_db:g} dB ripple, stopband ratio {design.stopband_ratio:g}), so there is nothing "
        "to compare its ladder with. Its minimum stopband attenuation is "
        f"{stopband_db:.3f} dB, and no published figure is known for it.",
    ]) + "\n"


def render(rows, stopband_db, published=None, generator="python3 -m rotaxa element-table"):
    published = published or load_published()
    disagreeing = [row for row in rows if not row.agrees]
    counts = {kind: sum(row.kind == kind for row in disagreeing) for kind in ("unit", "value", "unit and value")}
    lines = [
        "# Element table comparison",
        "",
        f"Generated by `{generator}`. Do not edit by hand.",
        "",
        f"The ladder that Rotaxa synthesises is compared here with \"{published['title']}\", "
        f"{published['table']}, at R = 20 kOhm, 2.5 MHz and gm = 50 uS. A published value agrees "
        "when it lies within half a unit of its last printed digit. Published values are listed "
        "as printed and are never adjusted. Labels are the symbols printed in the table.",
        "",
        "Where a published value lies nearer the computed one with another unit prefix, "
        "its printed digits are also read in that unit. An entry that agrees only in that reading is a unit misprint. An "
        "entry that disagrees in the reading nearest to it disagrees in value, whether or not its "
        "unit is misprinted too.",
        "",
        f"The prototype's minimum stopband attenuation is {stopband_db:.3f} dB, against the "
        f"published K_S of {published['stopband_db']} dB.",
        "",
        f"## Disagreements ({len(disagreeing)} of {len(rows)} entries)",
        "",
        f"{counts['unit']} entries are unit misprints only, {counts['value']} disagree in value as printed, "
        f"and {counts['unit and value']} disagree in value when read in another unit as well.",
        "",
        "| Stage | Element | Printed label | Published | Rotaxa | Relative difference | "
        "Read in another unit | Kind |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in disagreeing:
        lines.append(f"| {STAGES[row.stage]} | {row.element} | {row.label} | {row.printed} {row.unit} "
                     f"| {_engineering(row.computed, row.unit)} | {_percent(row.relative)} "
                     f"| {reading(row)} | {KINDS[row.kind]} |")
    lines += ["", "## Every entry", "",
              "| Stage | Element | Printed label | Published | Rotaxa | Relative difference | Agrees |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {STAGES[row.stage]} | {row.element} | {row.label} | {row.printed} {row.unit} "
                     f"| {_engineering(row.computed, row.unit)} | {_percent(row.relative)} "
                     f"| {'yes' if row.agrees else 'no'} |")
    return "\n".join(lines) + "\n"
