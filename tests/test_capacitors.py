"""MIM unit choice and rounding"""
import pytest

from rotaxa.capacitors import CapacitorError, candidate_sides, choose_unit, quantise, unit_farad
from rotaxa.spec import load_kit


@pytest.fixture(scope="module")
def mim():
    return load_kit("sky130A")


def test_unit_capacitance_by_hand(mim):
    # 10 um drawn grows to 10.15 um at 2 fF/um2
    assert unit_farad(mim, 10.0) == pytest.approx(2e-15 * 10.15**2)


def test_rounding_keeps_halves_and_bridges_whole(mim, ladder_at_edge):
    capacitors = quantise(ladder_at_edge, 3.18e-12, mim, 10.0)
    assert all(n % 2 == 0 and n >= 2 for n in capacitors.node_units.values())
    assert capacitors.replica_units % 2 == 0
    # each half of a bridging capacitor holds twice its differential value
    unit = capacitors.unit_farad
    for key, units in capacitors.bridge_units.items():
        assert units == round(2 * ladder_at_edge.bridge[key] / unit)
    assert capacitors.area_um2 == pytest.approx(capacitors.units * 12.0**2)


def test_unit_below_the_minimum_fails(mim, ladder_at_edge):
    with pytest.raises(CapacitorError):
        quantise(ladder_at_edge, 3e-12, mim, 0.5)


def test_candidates_leave_the_smallest_capacitor_two_units(mim, ladder_at_edge):
    sides = candidate_sides(mim, ladder_at_edge)
    assert sides[0] == mim.min_side_um
    assert 2 * unit_farad(mim, sides[-1]) <= 2 * min(ladder_at_edge.bridge.values()) * (1 + 1e-9)


def _pair(mim, circuit, larger_side_smaller_area):
    """Two sides whose areas rank with or against their sizes"""
    sets = [quantise(circuit, 3e-12, mim, side) for side in candidate_sides(mim, circuit)[::25]]
    for small in sets:
        for large in sets:
            if large.side_um > small.side_um and (large.area_um2 < small.area_um2) == larger_side_smaller_area \
                    and large.area_um2 != small.area_um2:
                return small, large
    raise AssertionError("no such pair among the candidates")


@pytest.mark.parametrize("larger_side_smaller_area", [True, False])
def test_least_area_wins_in_either_order(mim, ladder_at_edge, larger_side_smaller_area):
    small, large = _pair(mim, ladder_at_edge, larger_side_smaller_area)
    passing = {small.side_um, large.side_um}
    chosen, _ = choose_unit(ladder_at_edge, 3e-12, mim, lambda c: c.side_um in passing)
    expected = min((small, large), key=lambda c: c.area_um2)
    print(f"passing {sorted(passing)} um, chose {chosen.side_um} um")
    assert chosen.side_um == expected.side_um


def test_no_passing_unit_fails(mim, ladder_at_edge):
    with pytest.raises(CapacitorError, match="no MIM unit"):
        choose_unit(ladder_at_edge, 3e-12, mim, lambda capacitors: False)


def test_failed_search_says_why(mim, ladder_at_edge):
    with pytest.raises(CapacitorError, match="no MIM unit among .* sizes keeps the figures after rounding; "
                                             "every unit misses") as raised:
        choose_unit(ladder_at_edge, 3e-12, mim, lambda capacitors: False,
                    lambda sets: f"every unit misses, {len(sets)} of them")
    print(raised.value)
