"""The mismatch bench's figures on stand-in cells"""
import math
import re

import pytest

from rotaxa.ngspice import SimulationError, run

FIGURES = ("gm_ratio", "i_unit_ua")


def figures(log, required=FIGURES):
    """Each 'name = number' line of a log, once; a garbled, repeated or missing figure fails"""
    found = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", log, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is printed as '{value}', not as a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is printed as {value}")
        if name in found:
            raise ValueError(f"{name} is printed more than once")
        found[name] = number
    missing = [name for name in required if name not in found]
    if missing:
        raise ValueError(f"no line for {', '.join(missing)} in the log")
    return found


def substitute(text, pattern, replacement, count):
    """re.subn on whole lines, failing unless exactly count lines matched"""
    text, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert found == count, f"{pattern} matched {found} lines, not {count}"
    return text


def hold_through_capacitors(body):
    """Each held output (xa's, xb's and xc's) held at vcm through 1 F, so that it floats at DC"""
    return substitute(body, r"^(vo\w+) (o\w+) cmb 0$", r"c\1 \2 \1_cap 1\n\1 \1_cap cmb 0", 6)


def bench(root, folder, cell_a="", cell_b="", change=None, required=FIGURES, cell_c="", cell_d="", **parameters):
    """The bench deck on the stand-in cells, with the values that signoff would supply"""
    standin = (root / "tests" / "cases" / "mismatch_standin.sp").read_text()
    for name, value in parameters.items():
        standin = substitute(standin, rf"^\.param {name} = .*$", f".param {name} = {value}", 1)
    deck = (root / "benches" / "mismatch.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("{vdd}", "1.8").replace("{vtune}", "0.875").replace("{gm_target}", "50e-6")
    body = body.replace("{1 / gm_target}", "{1 / 50e-6}")
    # give each cell its own stand-in parameters
    body = substitute(body, r"^(xa .* gm_ota)$", rf"\1 {cell_a}", 1)
    body = substitute(body, r"^(xb .* gm_ota)$", rf"\1 {cell_b}", 1)
    body = substitute(body, r"^(xc .* gm_ota)$", rf"\1 {cell_c}", 1)
    body = substitute(body, r"^(xd .* gm_ota)$", rf"\1 {cell_d}", 1)
    if change:
        body = change(body)
    (folder / "bench.sp").write_text(f"{title}\n{standin.split(chr(10), 1)[1]}\n{body}")
    return figures(run(folder / "bench.sp", folder), required)


# gm ratio
@pytest.mark.parametrize("skew_a, skew_b", [(0.02, 0), (0, 0.02), (-0.02, 0)])
def test_planted_gm_difference_is_the_ratio(root, tmp_path, skew_a, skew_b):
    found = bench(root, tmp_path, f"skew={skew_a}", f"skew={skew_b}")
    hand = (1 + skew_a) / (1 + skew_b)
    print(f"skew a {skew_a:+g}, b {skew_b:+g}: bench {found['gm_ratio']:.6f}, hand {hand:.6f}")
    assert found["gm_ratio"] == pytest.approx(hand, rel=1e-5)


@pytest.mark.parametrize("cell_a, cell_b", [("skew=0.02 imbalance=0.2", ""), ("skew=0.02", "imbalance=0.2")])
def test_common_mode_output_current_is_left_out(root, tmp_path, cell_a, cell_b):
    found = bench(root, tmp_path, cell_a, cell_b)
    print(f"cell a '{cell_a}', cell b '{cell_b}': gm_ratio {found['gm_ratio']:.6f}")
    assert found["gm_ratio"] == pytest.approx(1.02, rel=1e-5)


def test_gm_is_read_well_below_a_pole(root, tmp_path):
    pole_hz = 1e6
    found = bench(root, tmp_path, f"pole_time={1 / (2 * math.pi * pole_hz)!r}")
    # The real part of one pole at 10 kHz is 1 / (1 + (f / fp) ^ 2).
    hand = 1 / (1 + (1e4 / pole_hz) ** 2)
    print(f"cell a with a {pole_hz / 1e6:g} MHz input pole: bench {found['gm_ratio']:.6f}, hand at 10 kHz {hand:.6f}")
    assert found["gm_ratio"] == pytest.approx(1, abs=1e-3)


def test_offset_current_leaves_held_outputs_in_mode(root, tmp_path):
    # 1 uA into the stand-in's output resistors would move each floating output 0.9 V from vcm
    found = bench(root, tmp_path, "skew=0.02", offset_current=1e-6)
    print(f"1 uA offset in each cell, outputs held: gm_ratio {found['gm_ratio']:.6f}")
    assert found["gm_ratio"] == pytest.approx(1.02, rel=1e-5)


def test_floating_outputs_leave_the_mode(root, tmp_path):
    found = bench(root, tmp_path, "skew=0.02", change=hold_through_capacitors, required=("i_unit_ua",),
                  offset_current=1e-6)
    print(f"1 uA offset in each cell, outputs through 1 F: figures {sorted(found)}")
    assert "gm_ratio" not in found


# cascade: xc driven from xd's outputs
@pytest.mark.parametrize("cell_a, cell_c, hand", [("", "skew=0.02", 1.02), ("skew=0.02", "", 1 / 1.02)])
def test_planted_cascade_difference_is_the_cascade_ratio(root, tmp_path, cell_a, cell_c, hand):
    found = bench(root, tmp_path, cell_a, cell_c=cell_c, required=FIGURES + ("gm_ratio_cascade",))
    print(f"cell a '{cell_a}', cell c '{cell_c}': bench {found['gm_ratio_cascade']:.6f}, hand {hand:.6f}")
    assert found["gm_ratio_cascade"] == pytest.approx(hand, rel=1e-5)


def test_driving_cell_gm_leaves_the_cascade_ratio(root, tmp_path):
    # xc's gm is read against its own input, so a skew of the driving cell xd moves its input, not the ratio
    found = bench(root, tmp_path, cell_d="skew=0.3", required=FIGURES + ("gm_ratio_cascade",))
    print(f"cell d 'skew=0.3': cascade ratio {found['gm_ratio_cascade']:.6f}")
    assert found["gm_ratio_cascade"] == pytest.approx(1, rel=1e-5)


@pytest.mark.parametrize("current", [10e-9, -10e-9])
def test_cascade_offset_is_the_driving_cell_common_mode(root, tmp_path, current):
    # the current into each of xd's outputs flows to vcm through its 1 MOhm common-mode resistor; the
    # differential load carries none of it
    found = bench(root, tmp_path, cell_d=f"cm_current={current!r}", required=FIGURES + ("cascade_cm_offset_mv",))
    hand = current * 1e6 * 1e3
    print(f"{current * 1e9:+g} nA into each of xd's outputs: bench {found['cascade_cm_offset_mv']:.6f} mV, "
          f"hand {hand:+.6f} mV")
    assert found["cascade_cm_offset_mv"] == pytest.approx(hand, rel=1e-4)


@pytest.mark.parametrize("cell_c", ["skew=9", "skew=-0.9"])
def test_cascade_cell_far_from_target_prints_no_ratio(root, tmp_path, cell_c):
    found = bench(root, tmp_path, cell_c=cell_c, required=("i_unit_ua",))
    print(f"cell c '{cell_c}': figures {sorted(found)}")
    assert "gm_ratio" not in found and "gm_ratio_cascade" not in found


# mode check
@pytest.mark.parametrize("skew_a, skew_b, gm_value", [
    (9, 0, 50e-6), (-0.9, 0, 50e-6), (0, 9, 50e-6), (0, -0.9, 50e-6), (0, 0, 500e-6),
    (1.1, 0, 50e-6), (0, -0.55, 50e-6)])
def test_cell_far_from_target_prints_no_ratio(root, tmp_path, skew_a, skew_b, gm_value):
    found = bench(root, tmp_path, f"skew={skew_a}", f"skew={skew_b}", required=("i_unit_ua",), gm_value=gm_value)
    gm_a, gm_b = (gm_value * (1 + skew) * 1e6 for skew in (skew_a, skew_b))
    print(f"gm a {gm_a:g} uS, b {gm_b:g} uS against 50 uS: figures {sorted(found)}")
    assert "gm_ratio" not in found


def test_cells_within_a_factor_of_two_print_their_ratio(root, tmp_path):
    found = bench(root, tmp_path, "skew=0.9", "skew=-0.45")
    hand = 1.9 / 0.55
    print(f"gm a 95 uS, b 27.5 uS: bench {found['gm_ratio']:.6f}, hand {hand:.6f}")
    assert found["gm_ratio"] == pytest.approx(hand, rel=1e-5)


# unit current
@pytest.mark.parametrize("unit_current, boost_slope", [(1.5e-6, 1e-6), (2.2e-6, 4e-6)])
def test_unit_current_is_the_vc1_port_current_without_boost(root, tmp_path, unit_current, boost_slope):
    found = bench(root, tmp_path, unit_current=unit_current, boost_slope=boost_slope)
    boosted = (unit_current + boost_slope * (0.875 - 0.5)) * 1e6
    print(f"unit {unit_current * 1e6:g} uA, {boosted:g} uA with the boost at vtune 0.875 V: "
          f"bench {found['i_unit_ua']:g} uA")
    assert found["i_unit_ua"] == pytest.approx(unit_current * 1e6, abs=1e-5)


# reader
@pytest.mark.parametrize("log", [
    "gm_ratio = 1.02x\ni_unit_ua = 1.5\n",
    "gm_ratio = nan\ni_unit_ua = 1.5\n",
    "gm_ratio = \ni_unit_ua = 1.5\n",
    "gm_ratio = 1.02 1.03\ni_unit_ua = 1.5\n",
    "gm_ratio = 1.02\ni_unit_ua = inf\n",
    "gm_ratio = 1.02\ngm_ratio = 1.03\ni_unit_ua = 1.5\n",
    "gm_ratio = 1.02\n",
    "",
])
def test_garbled_or_missing_output_fails_the_reader(log):
    print(f"log {log!r}")
    with pytest.raises(ValueError):
        figures(log)


def test_log_cut_before_the_current_fails_the_reader(root, tmp_path):
    bench(root, tmp_path)
    log = (tmp_path / "bench.log").read_text()
    cut = log[:log.index("i_unit_ua")]
    print(f"log cut after {len(cut)} of {len(log)} characters")
    with pytest.raises(ValueError, match="i_unit_ua"):
        figures(cut)


def test_missing_cell_fails_the_run(root, tmp_path):
    def absent_bias(body):
        return substitute(body, r"^xbias .*$", "xbias vtune vc1 vc2 vcm vbnc vbpc vdd 0 gm_bias_absent", 1)

    print("gm_bias replaced by a subcircuit that does not exist")
    with pytest.raises(SimulationError):
        bench(root, tmp_path, change=absent_bias)
