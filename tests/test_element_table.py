"""Published element table: unit misprints and value disagreements"""
from types import SimpleNamespace

import pytest

from rotaxa import element_table
from rotaxa.element_table import Row


def row(printed, unit, computed):
    published = float(printed) * element_table.SCALE[unit]
    digits = len(printed.split(".")[1]) if "." in printed else 0
    return Row("frequency", "C2", "C2", printed, unit, published, computed,
               10**-digits * element_table.SCALE[unit])


@pytest.mark.parametrize("printed, unit, computed, kind", [
    ("0.599", "pF", 0.5992e-12, "agrees"),
    ("7.381", "pF", 7.931e-12, "value"),
    ("0.599", "fF", 0.5992e-12, "unit"),
    ("0.539", "fF", 0.5992e-12, "unit and value"),
    ("0.12458", "nF", 124.58e-6, "unit"),
])
def test_kinds(printed, unit, computed, kind):
    entry = row(printed, unit, computed)
    print(printed, unit, entry.kind, element_table.reading(entry))
    assert entry.kind == kind


def test_misprinted_unit_lists_both_readings():
    entry = row("0.539", "fF", 0.599201e-12)
    assert element_table.reading(entry) == "0.539 pF, -10%"
    assert entry.relative == pytest.approx(-0.9991, abs=1e-4)


@pytest.mark.parametrize("computed, shown", [
    (20e3 / (1 - 2.1e-13), "+0%"),
    (20e3 / (1 + 0.9e-9), "+0%"),
    (20e3 / (1 - 0.9e-9), "+0%"),
    (20e3 / (1 + 1.1e-9), "+1.1e-07%"),
    (20e3 / (1 - 1.1e-9), "-1.1e-07%"),
])
def test_rounding_noise_prints_as_zero_and_a_difference_past_it_does_not(computed, shown):
    entry = row("20", "kohm", computed)
    print(computed, element_table._percent(entry.relative))
    assert element_table._percent(entry.relative) == shown


def test_prefix_steps_in_both_directions():
    assert element_table.unit_with_prefix("nF", 6) == "mF"
    assert element_table.unit_with_prefix("kohm", -3) == "ohm"
    assert element_table.unit_with_prefix("fF", -3) == "1e-18 F"


def test_only_the_published_design_is_compared():
    published = element_table.load_published()
    paper = SimpleNamespace(order=5, ripple_db=1.0, stopband_ratio=1.5)
    assert element_table.describes(paper, published)
    for other in (dict(order=7), dict(ripple_db=0.5), dict(stopband_ratio=1.4)):
        design = SimpleNamespace(**{**vars(paper), **other})
        assert not element_table.describes(design, published)


def test_committed_table_lists_misprints_and_values(root):
    text = (root / "doc" / "element_table.md").read_text()
    assert "| frequency scaled | C2 | C2 | 0.539 fF | 599.201 fF | -99.9% | 0.539 pF, -10% | unit misprint and value |" in text
    assert "| frequency scaled | C3 | C3 | 7.381 pF | 7.93103 pF | -6.94% |  | value |" in text
