"""Elliptic prototype and ladder synthesis"""
import numpy as np
import pytest
from scipy import signal

from rotaxa.ladder import from_ladder, response
from rotaxa.prototype import (RESPONSE_TOLERANCE, Ladder, SynthesisError, _polynomial_sqrt,
                              elliptic_prototype, response_error, stopband_attenuation, synthesise_ladder)


def test_attenuation_beside_published_ks(prototype):
    print(f"minimum stopband attenuation {prototype.stopband_db:.4f} dB")
    assert prototype.stopband_db == pytest.approx(53.875, abs=0.001)


def test_stopband_edge_lands_on_the_ratio(prototype):
    # scipy's own prototype must reach the attenuation exactly at 1.5 times the edge
    _, h = signal.freqs(prototype.numerator, prototype.denominator, [1.5, 1.4999])
    loss = -20 * np.log10(np.abs(h))
    assert loss[0] == pytest.approx(prototype.stopband_db, abs=1e-3)
    assert loss[1] < prototype.stopband_db


def test_ladder_tanks_resonate_at_the_zeros(ladder, prototype):
    zeros = sorted({round(abs(z.imag), 9) for z in prototype.zeros}, reverse=True)
    for l, c, zero in zip(ladder.series_l, ladder.series_c, zeros):
        assert 1 / np.sqrt(l * c) == pytest.approx(zero, rel=1e-9)
    # the lower zero, nearest the passband, belongs to the second tank
    assert 1 / np.sqrt(ladder.series_l[1] * ladder.series_c[1]) == pytest.approx(1.5574, abs=1e-4)
    assert ladder.load == pytest.approx(1.0, rel=1e-9)


def test_ladder_response_equals_the_transfer_function(ladder, prototype):
    circuit = from_ladder(ladder, 20e3, 2.5e6)
    frequencies = np.array([1e5, 1.2e6, 2.5e6, 3.0e6, 3.75e6, 6e6, 20e6])
    _, h = signal.freqs(prototype.numerator, prototype.denominator, frequencies / 2.5e6)
    # the double termination halves the voltage
    assert np.allclose(response(circuit, frequencies), h / 2, rtol=1e-9, atol=1e-12)


def test_plan_element_values(ladder):
    assert ladder.shunt == pytest.approx([1.97687, 2.49161, 1.71889], abs=1e-5)
    assert ladder.series_c[0] == pytest.approx(0.18824, abs=1e-5)
    assert ladder.series_l[1] == pytest.approx(0.79362, abs=1e-5)


def test_unreachable_attenuation_is_visible():
    assert stopband_attenuation(5, 1.0, 1.1) < 80


@pytest.mark.parametrize("order, ripple, ratio", [(0, 1, 1.5), (5, 0, 1.5), (5, 1, 1.0)])
def test_bad_prototype_arguments(order, ripple, ratio):
    with pytest.raises(SynthesisError):
        elliptic_prototype(order, ripple, ratio)


def test_even_orders_are_refused():
    with pytest.raises(SynthesisError, match="odd-order"):
        synthesise_ladder(elliptic_prototype(4, 1.0, 1.5))


def test_response_check_catches_a_wrong_element(ladder, prototype):
    damaged = Ladder(list(ladder.shunt), list(ladder.series_l), list(ladder.series_c), ladder.load,
                     ladder.zero_frequencies)
    damaged.shunt[1] *= 1.01
    error = response_error(damaged, prototype)
    print(f"C3 one percent high: error {error:.2e}, clean {response_error(ladder, prototype):.1e}")
    assert error > RESPONSE_TOLERANCE > response_error(ladder, prototype)


def test_polynomial_root_of_a_square():
    root = np.array([3.0, 2.0, 1.0])
    square = np.polynomial.polynomial.polymul(root, root)
    assert np.allclose(_polynomial_sqrt(square), root)


@pytest.mark.parametrize("coefficients", [[1.0, 0.0, 0.0, 1.0], [1.0, 3.0, 1.0]])
def test_polynomial_root_of_a_non_square_fails(coefficients):
    with pytest.raises(SynthesisError):
        _polynomial_sqrt(coefficients)
