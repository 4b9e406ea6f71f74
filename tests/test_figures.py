"""Filter figures and ngspice output reading"""
import numpy as np
import pytest

from rotaxa import figures
from rotaxa.figures import MeasurementError

F_PASS, F_STOP, F_END = 2.5e6, 3.75e6, 100e6


def sweep(gains_pass, gains_stop):
    """A response with given passband and stopband gains on exact band edges"""
    passband = np.linspace(1.0, F_PASS, len(gains_pass))
    stopband = np.geomspace(F_STOP, F_END, len(gains_stop))
    return (np.concatenate([passband, stopband]),
            np.concatenate([np.asarray(gains_pass, float), np.asarray(gains_stop, float)]))


@pytest.mark.parametrize("gains", [[-6, -6.5, -7.2, -6.1], [-7.2, -6.5, -6.0, -6.1],
                                   [-6.1, -7.2, -6.5, -6.0]])
def test_ripple_takes_highest_and_lowest_in_any_order(gains):
    frequencies, gain = sweep(gains, [-60, -60])
    assert figures.ripple_db(frequencies, gain, F_PASS) == pytest.approx(1.2)


def test_ripple_counts_the_edge_point():
    frequencies, gain = sweep([-6.0, -6.2, -6.1, -7.53], [-60, -60])
    assert figures.ripple_db(frequencies, gain, F_PASS) == pytest.approx(1.53)


def test_ripple_needs_the_edge_in_the_sweep():
    frequencies = np.array([1.0, 1e6, 2.483e6, 4e6])
    with pytest.raises(MeasurementError, match="f_pass"):
        figures.ripple_db(frequencies, np.zeros(4), F_PASS)


def test_ripple_needs_a_start_near_dc():
    frequencies = np.array([1e6, 2e6, 2.5e6])
    with pytest.raises(MeasurementError, match="DC"):
        figures.ripple_db(frequencies, np.zeros(3), F_PASS)


@pytest.mark.parametrize("stop", [[-47, -60, -55], [-60, -55, -47], [-55, -47, -60]])
def test_attenuation_takes_the_highest_stopband_gain(stop):
    frequencies, gain = sweep([-6.0, -7.0], stop)
    assert figures.attenuation_db(frequencies, gain, F_PASS, F_STOP, F_END) == pytest.approx(41.0)


@pytest.mark.parametrize("passband", [[-6.0, -7.0], [-7.0, -6.0]])
def test_attenuation_is_against_the_passband_maximum(passband):
    frequencies, gain = sweep(passband, [-50, -55])
    assert figures.attenuation_db(frequencies, gain, F_PASS, F_STOP, F_END) == pytest.approx(44.0)


def test_attenuation_ignores_the_transition_band():
    frequencies = np.array([1.0, F_PASS, 3.0e6, F_STOP, F_END])
    gain = np.array([-6.0, -7.0, -20.0, -50.0, -60.0])
    assert figures.attenuation_db(frequencies, gain, F_PASS, F_STOP, F_END) == pytest.approx(44.0)


@pytest.mark.parametrize("missing", [F_STOP, F_END])
def test_attenuation_needs_both_stopband_ends(missing):
    frequencies = np.array([1.0, F_PASS, F_STOP, F_END])
    frequencies[frequencies == missing] *= 1.001
    with pytest.raises(MeasurementError):
        figures.attenuation_db(frequencies, np.array([0, 0, -50, -60.0]), F_PASS, F_STOP, F_END)


def test_cutoff_by_hand():
    # a one-pole response crosses its half-power point at the pole
    frequencies = np.linspace(1.0, 3e6, 30001)
    gain = -10 * np.log10(1 + (frequencies / 1e6) ** 2) - 6.0206
    assert figures.cutoff_hz(frequencies, gain) == pytest.approx(1e6, rel=1e-5)


def test_cutoff_that_never_comes_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        figures.cutoff_hz([1.0, 2.0, 3.0], [0.0, -1.0, -2.0])


@pytest.mark.parametrize("frequencies, gain", [
    ([1.0, 2.0, 2.0], [0, 0, 0]),
    ([1.0, 2.0, 3.0], [0, np.nan, 0]),
    ([1.0], [0.0]),
    ([1.0, 2.0, 3.0], [0, 0]),
])
def test_garbled_responses_fail(frequencies, gain):
    with pytest.raises(MeasurementError):
        figures.passband_gain_db(frequencies, gain)


@pytest.mark.parametrize("response", [[1.0, 0.0], [0j, 0.5 - 0.5j]])
def test_zero_magnitude_fails(response):
    print(response)
    with pytest.raises(MeasurementError, match="zero magnitude"):
        figures.gain_db(response)


def test_judge_just_past_each_bound():
    limits = {"ripple_db": (None, 1.0), "atten_db": (40.0, None), "cutoff_hz": (1.0, 2.0)}
    inside = {"ripple_db": 0.999, "atten_db": 40.001, "cutoff_hz": 1.5}
    outside = {"ripple_db": 1.001, "atten_db": 39.999, "cutoff_hz": 2.001}
    assert all(row[-1] for row in figures.judge(inside, limits))
    assert not any(row[-1] for row in figures.judge(outside, limits))
    assert not figures.judge({"cutoff_hz": 0.999}, {"cutoff_hz": (1.0, 2.0)})[0][-1]


@pytest.mark.parametrize("value", [None, float("nan")])
def test_judge_fails_a_missing_figure(value):
    figures_read = {} if value is None else {"ripple_db": value}
    assert not figures.judge(figures_read, {"ripple_db": (None, 1.0)})[0][-1]


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency h h\n 1.0e3 0.5 -0.1\n 2.0e3 0.4 -0.2\n")
    frequencies, values = figures.read_wrdata(path)
    assert list(frequencies) == [1e3, 2e3]
    assert values[1] == pytest.approx(0.4 - 0.2j)


@pytest.mark.parametrize("text", [
    "",
    " frequency h h\n",
    " frequency h h\n 1.0e3 0.5 -0.1\n 2.0e3 0.4\n",
    " frequency h h\n 1.0e3 0.5 -0.1\n 2.0e3 0.4 nonsense\n",
    " frequency h h\n 1.0e3 0.5 -0.1\n 2.0e3 nan 0.1\n",
    " 1.0e3 0.5 -0.1\n 2.0e3 0.4 -0.2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        figures.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        figures.read_wrdata(tmp_path / "absent.txt")


def test_sweeps_join_without_repeating_shared_points():
    first = (np.array([1.0, 2.0]), np.array([1, 2], complex))
    second = (np.array([2.0, 3.0]), np.array([2, 3], complex))
    frequencies, values = figures.join_sweeps([second, first])
    assert list(frequencies) == [1.0, 2.0, 3.0]
    assert list(values) == [1, 2, 3]


@pytest.mark.parametrize("order", [0, 1])
def test_sweeps_join_points_exactly_at_the_tolerance(order):
    # pick a pair whose spacing is exactly 1e-12 of the later frequency in floating point
    later = 1e12 / 2 ** 14
    earlier = later - 2.0 ** -14
    assert later - earlier == 1e-12 * later
    first = (np.array([1.0, earlier]), np.array([1, 2], complex))
    second = (np.array([later, 1e8]), np.array([5, 3], complex))
    frequencies, values = figures.join_sweeps([second, first] if order else [first, second])
    print(list(frequencies))
    assert list(frequencies) == [1.0, earlier, 1e8]
    assert list(values) == [1, 2, 3]
