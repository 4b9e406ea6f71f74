"""Refusal checks of the synthesis and their tie tolerance"""
from types import SimpleNamespace

import pytest

from rotaxa import figures, synth

DESIGN = SimpleNamespace(ripple_db=1.0, attenuation_db=40.0, tolerance_ripple_db=1.08,
                         tolerance_attenuation_db=41.0, cutoff_error=0.03)
HELD = ({"ripple_db": 0.93, "atten_db": 49.0}, (1.07, 43.0))


def checks(ripple=0.93, attenuation=49.0, worst_ripple=1.07, worst_attenuation=43.0):
    return synth.failed_checks({"ripple_db": ripple, "atten_db": attenuation},
                               (worst_ripple, worst_attenuation), DESIGN)


def test_a_ladder_inside_every_limit_has_no_failed_check():
    assert checks() == []


@pytest.mark.parametrize("figure, value, words", [
    ("ripple", 1.0 + 2e-4, "nominal ripple 1.0002 dB is above its limit of 1.0000 dB"),
    ("attenuation", 40.0 - 2e-4, "nominal attenuation 39.9998 dB is below its limit of 40.0000 dB"),
    ("worst_ripple", 1.08 + 2e-4, "worst ripple for a cutoff error within +/-3.0% 1.0802 dB is above"),
    ("worst_attenuation", 41.0 - 2e-4, "worst attenuation for a cutoff error within +/-3.0% 40.9998 dB"),
])
def test_just_past_each_limit_names_that_check_alone(figure, value, words):
    failed = checks(**{figure: value})
    print(failed)
    assert len(failed) == 1 and failed[0].startswith(words)


@pytest.mark.parametrize("figure, value", [
    ("ripple", 1.0 + 0.5e-4), ("attenuation", 40.0 - 0.5e-4),
    ("worst_ripple", 1.08 + 0.5e-4), ("worst_attenuation", 41.0 - 0.5e-4),
])
def test_a_tie_within_the_tolerance_holds(figure, value):
    assert checks(**{figure: value}) == []


def test_two_failed_checks_are_both_named_and_nothing_else():
    failed = checks(ripple=1.2, worst_attenuation=39.0)
    print(failed)
    assert len(failed) == 2
    assert failed[0].startswith("nominal ripple") and failed[1].startswith("worst attenuation")


@pytest.mark.parametrize("value, limit, places", [(0.93, 1.0, 3), (1.00001, 1.0, 5), (0.9999999, 1.0, 7),
                                                   (1.0, 1.0, 9)])
def test_digits_show_the_side(value, limit, places):
    assert synth.digits(value, limit) == places
    assert synth.digits(limit, value) == places


def test_side_is_reported_for_a_tie_above_the_limit():
    text = synth._side(1.00003, 1.0, "max")
    print(text)
    assert text == "1.00003 dB, 0.00003 dB above 1.00000 dB, within the 0.0001 dB tie tolerance"
    assert synth._side(0.93, 1.0, "max") == "0.930 dB, 0.070 dB under 1.000 dB"
    assert synth._side(49.03, 40.0, "min") == "49.030 dB, 9.030 dB over 40.000 dB"


def test_ideal_run_judges_ripple_with_the_tie_tolerance():
    limits = {"ripple_db": (None, 1.0), "atten_db": (40.0, None)}
    tie = {"ripple_db": 1.0 + 0.5e-4, "atten_db": 40.0 - 0.5e-4}
    past = {"ripple_db": 1.0 + 2e-4, "atten_db": 40.0 - 2e-4}
    assert all(row[-1] for row in figures.judge(tie, limits, synth.IDEAL_TOLERANCE))
    assert not any(row[-1] for row in figures.judge(past, limits, synth.IDEAL_TOLERANCE))
    assert not any(row[-1] for row in figures.judge(tie, limits))
