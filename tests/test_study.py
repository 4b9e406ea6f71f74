"""vtune sweep and reference study reading"""
import pytest

from rotaxa import sizing, study
from rotaxa.figures import MeasurementError


def log(gms, offsets=None, count=None, start=study.START):
    count = study.POINTS if count is None else count
    offsets = offsets or {}
    lines = []
    for k in range(count):
        vtune = start + k * study.STEP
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


def test_gm_at_the_ends_is_read_from_their_steps():
    low, high = study.read_ends(study.read_steps(log({6: 0.3e-6, 42: 71e-6})))
    print(f"gm {low * 1e6:.2f} uS at 0 V and {high * 1e6:.2f} uS at 1.8 V")
    assert (low, high) == (pytest.approx(0.3e-6), pytest.approx(71e-6))


@pytest.mark.parametrize("missing", [0.0, 1.8])
def test_a_sweep_without_an_end_fails(missing):
    rows = [row for row in study.read_steps(log({})) if abs(row[0] - missing) > study.STEP / 4]
    print(f"{len(rows)} steps without {missing:g} V")
    with pytest.raises(MeasurementError):
        study.read_ends(rows)


def test_a_sweep_off_the_grid_has_no_ends():
    rows = study.read_steps(log({}, start=study.START + study.STEP / 2))
    with pytest.raises(MeasurementError):
        study.read_ends(rows)


def test_sweep_table_holds_the_ends():
    text = study.render({"tt": study.read_steps(log({}))}, "generator")
    row = next(line for line in text.splitlines() if line.startswith("| tt |"))
    print(row)
    assert row == "| tt | 6.00 | 42.00 | 48.00 | yes | yes | 40.0 to 40.0 |"


def test_reference_line_is_read():
    assert study.read_reference("x\nreference 1.5e-06\n") == 1.5e-06


@pytest.mark.parametrize("text", ["", "reference\n", "reference 1.5e-06 1.25e-06\n", "reference nan?\n",
                                  "reference -1e-6\n", "reference 1e-6\nreference 1e-6\n"])
def test_missing_or_garbled_reference_line_fails(text):
    with pytest.raises(MeasurementError):
        study.read_reference(text)


def test_reference_table_holds_spread_and_cell_current():
    results = {"tt": (1.0e-6, 18e-6, 22.5e-6), "ss": (0.8e-6, 14.4e-6, 18e-6), "ff": (1.2e-6, 21.6e-6, 27e-6)}
    text = study.render_reference(results, "generator")
    print(text.splitlines()[-1])
    assert "| 0.800 | 14.4 | 18.0 |" in text
    assert text.splitlines()[-1] == "Largest over least reference current: 1.50."
    assert f"{sizing.CELL_UNITS} tail units" in text
