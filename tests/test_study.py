"""vtune sweep reading"""
import pytest

from rotaxa import study
from rotaxa.figures import MeasurementError


def log(gms, offsets=None, count=None):
    count = study.POINTS if count is None else count
    offsets = offsets or {}
    lines = []
    for k in range(count):
        vtune = study.START + k * study.STEP
        gm = gms.get(k, k * 1e-6)
        lines.append(f"step {vtune:.3f} {gm:.6e} {offsets.get(k, 0.001)} 4e-05")
    return "\n".join(lines)


def test_rising_sweep_is_monotonic_and_in_mode():
    summary = study.summarise(study.read_steps(log({})))
    assert summary["monotonic"] and summary["in_mode"]
    assert summary["current_max"] == pytest.approx(40e-6)


@pytest.mark.parametrize("dip", [5, 40])
def test_a_fall_is_found_wherever_it_is(dip):
    summary = study.summarise(study.read_steps(log({dip: (dip - 2) * 1e-6})))
    print(f"falls at {summary['falls']}")
    assert not summary["monotonic"]


@pytest.mark.parametrize("offset, held", [(0.049, True), (-0.051, False)])
def test_mode_just_past_fifty_millivolts(offset, held):
    summary = study.summarise(study.read_steps(log({}, offsets={10: offset})))
    assert summary["in_mode"] is held


@pytest.mark.parametrize("text", [log({}, count=study.POINTS - 1), log({}).replace("4e-05", "oops", 1),
                                  log({}).replace(" 4e-05", "", 1)])
def test_short_or_garbled_sweep_fails(text):
    with pytest.raises(MeasurementError):
        study.read_steps(text)


def test_reference_line_is_read():
    assert study.read_reference("x\nreference 1.5e-06 1.25e-06\n") == (1.5e-06, 1.25e-06)


@pytest.mark.parametrize("text", ["", "reference 1.5e-06\n", "reference 1.5e-06 nan?\n",
                                  "reference 1e-6 1e-6\nreference 1e-6 1e-6\n"])
def test_missing_or_garbled_reference_line_fails(text):
    with pytest.raises(MeasurementError):
        study.read_reference(text)
