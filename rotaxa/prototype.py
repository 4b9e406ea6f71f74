"""Elliptic prototype and ladder synthesis"""
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as P
from scipy import signal, special

from .ladder import from_ladder, response


# the remainder check only catches a gross failure; the ladder's response is held to the prototype's
REMAINDER_TOLERANCE = 1e-3
# relative to the larger of the response and the stopband floor, about 0.009 dB at the floor
RESPONSE_TOLERANCE = 1e-3
CHECK_POINTS = 2001


class SynthesisError(ValueError):
    pass


@dataclass
class Prototype:
    order: int
    ripple_db: float
    stopband_ratio: float
    stopband_db: float
    numerator: np.ndarray
    denominator: np.ndarray
    zeros: np.ndarray


@dataclass
class Ladder:
    """Doubly terminated ladder, normalised to 1 ohm and 1 rad/s"""
    shunt: list
    series_l: list
    series_c: list
    load: float
    zero_frequencies: list


def stopband_attenuation(order, ripple_db, stopband_ratio):
    """Minimum stopband loss that the degree equation allows"""
    if order < 1 or stopband_ratio <= 1 or ripple_db <= 0:
        raise SynthesisError("an elliptic prototype needs order >= 1, ripple > 0 and a stopband ratio above 1")
    k = 1.0 / stopband_ratio
    nome = np.exp(-np.pi * special.ellipk(1 - k**2) / special.ellipk(k**2))
    nome1 = nome**order

    # sum the theta series for the modulus of the characteristic function
    m = np.arange(1, 40)
    k1 = 4 * np.sqrt(nome1) * np.prod(((1 + nome1 ** (2 * m)) / (1 + nome1 ** (2 * m - 1))) ** 4)
    epsilon2 = 10 ** (ripple_db / 10) - 1
    return 10 * np.log10(1 + epsilon2 / k1**2)


def elliptic_prototype(order, ripple_db, stopband_ratio):
    stopband_db = stopband_attenuation(order, ripple_db, stopband_ratio)
    zeros, poles, gain = signal.ellipap(order, ripple_db, stopband_db)
    numerator, denominator = signal.zpk2tf(zeros, poles, gain)
    return Prototype(order, ripple_db, stopband_ratio, stopband_db,
                     np.real(numerator), np.real(denominator), zeros)


def ladder_elements(ladder):
    """Normalised elements by name, in ladder order from the source: C1, L1, C2, C3, L2, C4, ..."""
    elements = {}
    for i, shunt in enumerate(ladder.shunt):
        elements[f"C{2 * i + 1}"] = shunt
        if i < len(ladder.series_l):
            elements[f"L{i + 1}"] = ladder.series_l[i]
            elements[f"C{2 * i + 2}"] = ladder.series_c[i]
    return elements


def _mirror(coefficients):
    """p(-s) from ascending coefficients"""
    signs = (-1.0) ** np.arange(len(coefficients))
    return coefficients * signs


def _polynomial_sqrt(coefficients):
    """Square root of a polynomial with a positive leading term, ascending order"""
    descending = np.trim_zeros(np.asarray(coefficients, float)[::-1], "f")
    degree = len(descending) - 1
    if degree % 2:
        raise SynthesisError("the reflection polynomial is not a perfect square")
    half = degree // 2
    root = np.zeros(half + 1)
    root[0] = np.sqrt(descending[0])
    for i in range(1, half + 1):
        known = sum(root[j] * root[i - j] for j in range(1, i))
        root[i] = (descending[i] - known) / (2 * root[0])
    residual = P.polysub(P.polymul(root[::-1], root[::-1]), descending[::-1])
    if np.max(np.abs(residual)) > 1e-6 * np.max(np.abs(descending)):
        raise SynthesisError("the reflection polynomial is not a perfect square")
    return root[::-1]


def _at(ascending, s):
    return P.polyval(s, ascending)


def _divide_exact(numerator, divisor):
    quotient, remainder = P.polydiv(numerator, divisor)
    scale = np.max(np.abs(numerator))
    if remainder.size and np.max(np.abs(remainder)) > REMAINDER_TOLERANCE * scale:
        raise SynthesisError("the ladder extraction left a remainder at a transmission zero")
    return quotient


def synthesise_ladder(prototype):
    """Shunt-C-first ladder of an odd-order elliptic low-pass by zero shifting"""
    if prototype.order % 2 == 0:
        raise SynthesisError("the zero-shifting extraction builds odd-order ladders only")
    numerator = prototype.numerator[::-1].copy()
    denominator = prototype.denominator[::-1].copy()
    numerator /= denominator[-1]
    denominator /= denominator[-1]

    # reflection polynomial from Feldtkeller's equation
    reflection2 = P.polysub(P.polymul(denominator, _mirror(denominator)),
                            P.polymul(numerator, _mirror(numerator)))
    even = -reflection2[2::2]
    root = _polynomial_sqrt(even)
    reflection = np.zeros(2 * len(root))
    reflection[1::2] = root

    # pick the sign that gives a pole of the input admittance at infinity
    minus = np.trim_zeros(P.polysub(denominator, reflection), "b")
    plus = np.trim_zeros(P.polyadd(denominator, reflection), "b")
    admittance_num, admittance_den = (minus, plus) if len(minus) > len(plus) else (plus, minus)

    zero_frequencies = sorted({round(abs(z.imag), 12) for z in prototype.zeros}, reverse=True)
    shunt, series_l, series_c = [], [], []
    num, den = admittance_num, admittance_den
    for wz in zero_frequencies:
        s = 1j * wz

        # remove part of the shunt capacitor so that the rest has a zero at the transmission zero
        capacitance = (_at(num, s) / _at(den, s) / s).real
        shunt.append(capacitance)
        num = P.polysub(num, P.polymul([0, capacitance], den))
        num = np.trim_zeros(num, "b")
        tank = np.array([wz**2, 0, 1.0])
        rest = _divide_exact(num, tank)

        # remove the series tank at its pole
        residue = (_at(den, s) / (_at(rest, s) * s)).real
        series_c.append(1 / residue)
        series_l.append(residue / wz**2)
        impedance_num = P.polysub(den, P.polymul([0, residue], rest))
        impedance_num = _divide_exact(np.trim_zeros(impedance_num, "b"), tank)
        num, den = rest, impedance_num

    # last shunt capacitor and the load
    num = np.trim_zeros(num, "b")
    den = np.trim_zeros(den, "b")
    if len(num) != 2 or len(den) != 1:
        raise SynthesisError("the ladder extraction did not end in a capacitor and a load")
    shunt.append(num[1] / den[0])
    load = den[0] / num[0]
    for value in shunt + series_l + series_c:
        if not value > 0:
            raise SynthesisError("the ladder extraction gave a non-positive element")
    ladder = Ladder(shunt, series_l, series_c, load, zero_frequencies)
    error = response_error(ladder, prototype)
    if error > RESPONSE_TOLERANCE:
        raise SynthesisError(f"the extracted ladder's response misses the prototype's by {error:.2e} of the "
                             f"larger of the two and the stopband floor (tolerance {RESPONSE_TOLERANCE:g})")
    return ladder


def response_error(ladder, prototype):
    """Largest difference of the ladder's response from the prototype's, against the stopband floor"""
    omega = np.concatenate([np.linspace(0.0, 1.0, CHECK_POINTS),
                            np.linspace(1.0, prototype.stopband_ratio, CHECK_POINTS)[1:],
                            np.geomspace(prototype.stopband_ratio, 100.0, CHECK_POINTS)[1:]])
    # normalised to 1 ohm and 1 rad/s; the double termination halves the voltage
    circuit = from_ladder(ladder, 1.0, 1 / (2 * np.pi))
    built = 2 * response(circuit, omega / (2 * np.pi))
    _, wanted = signal.freqs(prototype.numerator, prototype.denominator, omega)
    floor = 10 ** (-prototype.stopband_db / 20)
    return float(np.max(np.abs(built - wanted) / np.maximum(np.abs(wanted), floor)))
