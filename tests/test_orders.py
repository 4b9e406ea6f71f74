"""Ladder synthesis of every odd order"""
import json
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from rotaxa import synth
from rotaxa.ladder import from_ladder, response, signal_flow
from rotaxa.netlist import bridge_name, node_name
from rotaxa.prototype import (SynthesisError, elliptic_prototype, ladder_elements, response_error,
                              synthesise_ladder)
from rotaxa.spec import SpecError, check_order, load_design, ordinal

ORDER_CASES = {3: "order3.toml", 7: "order7.toml", 9: "order9.toml"}
CELL_COUNTS = {3: 7, 5: 11, 7: 15, 9: 19}


def run_synth(root, case, build):
    return subprocess.run([sys.executable, "-m", "rotaxa", "synth", str(root / "tests" / "cases" / case),
                           "--build", str(build)], cwd=root, capture_output=True, text=True)


@pytest.mark.parametrize("order", sorted(ORDER_CASES))
def test_ladder_against_scipy_ellip(root, order):
    design = load_design(root / "tests" / "cases" / ORDER_CASES[order])
    prototype = elliptic_prototype(design.order, design.ripple_db, design.stopband_ratio)
    ladder = synthesise_ladder(prototype)
    passband = np.linspace(1e-3, 1.0, 2001)
    stopband = np.geomspace(design.stopband_ratio, 100.0, 2001)
    omega = np.concatenate([passband, stopband])
    # normalised ladder: 1 ohm, 1 rad/s, and the double termination halves the voltage
    circuit = from_ladder(ladder, 1.0, 1 / (2 * np.pi))
    ladder_db = 20 * np.log10(2 * np.abs(response(circuit, omega / (2 * np.pi))))
    numerator, denominator = signal.ellip(order, design.ripple_db, prototype.stopband_db, 1.0, analog=True)
    _, reference = signal.freqs(numerator, denominator, omega)
    difference = np.max(np.abs(ladder_db - 20 * np.log10(np.abs(reference))))
    print(f"order {order}: largest difference from scipy.signal.ellip {difference:.2e} dB")
    assert difference <= 0.01
    assert passband[-1] == 1.0 and stopband[0] == design.stopband_ratio


@pytest.mark.parametrize("order", [3, 5, 7, 9])
def test_cell_and_element_counts(order):
    flow = signal_flow(order)
    ladder = synthesise_ladder(elliptic_prototype(order, 0.5, 1.5))
    names = list(ladder_elements(ladder))
    print(f"order {order}: {len(flow)} cells, elements {' '.join(names)}")
    assert len(flow) == CELL_COUNTS[order]
    assert len(ladder.series_l) == (order - 1) // 2
    assert names[-1] == f"C{order}" and len(names) == order + (order - 1) // 2
    assert all(flow[name][2] in range(1, order + 1) for name in flow)


def test_capacitor_names_follow_the_ladder():
    assert [node_name(k) for k in range(1, 8)] == ["C1", "CL1", "C3", "CL2", "C5", "CL3", "C7"]
    assert [bridge_name((k, k + 2)) for k in (1, 3, 5, 7)] == ["C2", "C4", "C6", "C8"]


@pytest.fixture(scope="module", params=sorted(ORDER_CASES))
def synthesised(request, root, tmp_path_factory):
    order = request.param
    build = tmp_path_factory.mktemp(f"order{order}") / "build"
    result = run_synth(root, ORDER_CASES[order], build)
    print(result.stdout)
    name = load_design(root / "tests" / "cases" / ORDER_CASES[order]).name
    return order, result, build / "synth" / name


def test_other_orders_meet_the_ideal_figures(synthesised):
    order, result, folder = synthesised
    assert result.returncode == 0, result.stdout + result.stderr
    assert "all four figures met" in result.stdout
    measured = json.loads((folder / "ideal_ac.json").read_text())
    summary = json.loads((folder / "synth.json").read_text())
    print(f"order {order}: ripple {measured['ripple_db']:.5f} dB, attenuation {measured['atten_db']:.3f} dB, "
          f"-3 dB {measured['cutoff_hz'] / 1e6:.5f} MHz, gain {measured['passband_gain_db']:.4f} dB, "
          f"minimum stopband attenuation {summary['prototype']['stopband_db']:.3f} dB")
    assert measured["cutoff_hz"] == pytest.approx(summary["cutoff_hz"], rel=0.002)
    assert measured["passband_gain_db"] == pytest.approx(-6.0206, abs=0.05)


def test_other_orders_name_every_element(synthesised):
    order, result, folder = synthesised
    summary = json.loads((folder / "synth.json").read_text())
    names = [row["name"] for row in summary["capacitors"]]
    expected = ([node_name(k) for k in range(1, order + 1)]
                + ["2" + bridge_name((k, k + 2)) for k in range(1, order - 1, 2)] + ["C_rep"])
    assert names == expected
    assert list(summary["ladder"]["elements"]) == list(
        ladder_elements(synthesise_ladder(elliptic_prototype(order, summary["prototype"]["ripple_db"],
                                                             summary["prototype"]["stopband_ratio"]))))
    for name in expected:
        assert f"  {name} " in result.stdout
    netlist = next(folder.glob("*_ideal.spice")).read_text()
    assert sum(line.startswith("xg_") for line in netlist.splitlines()) == CELL_COUNTS[order]


def test_other_orders_know_no_published_figure(synthesised):
    _, result, folder = synthesised
    assert "no published figure is known" in result.stdout
    assert "published K_S" not in result.stdout
    assert "Table 2" not in result.stdout
    table = (folder / "element_table.md").read_text()
    assert "No published element table is known" in table and "Disagreements" not in table


def test_element_table_step_has_nothing_to_compare(root, tmp_path):
    output = tmp_path / "table.md"
    result = subprocess.run([sys.executable, "-m", "rotaxa", "element-table", "tests/cases/order7.toml",
                             str(output)], cwd=root, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "no published table is known" in result.stdout
    assert "Disagreements" not in output.read_text()


@pytest.mark.parametrize("case, words, absent", [
    ("order2.toml", "2nd-order elliptic response cannot be built as a doubly terminated ladder", "attenuation"),
    ("order4.toml", "4th-order elliptic response cannot be built as a doubly terminated ladder", "attenuation"),
    ("order6.toml", "6th-order elliptic response cannot be built as a doubly terminated ladder", "attenuation"),
    ("order10.toml", "10th-order elliptic response cannot be built as a doubly terminated ladder", "attenuation"),
    ("order4.toml", "without the modified (type b or c) response", "ripple"),
    ("order1.toml", "1st-order low-pass has no transmission zero", "attenuation"),
    ("order11.toml", "orders above 9 are not synthesised", "attenuation"),
    ("nominal_attenuation.toml", "nominal attenuation 46.956 dB is below its limit of 48.000 dB", "ripple"),
    ("nominal_attenuation.toml", "nominal attenuation", "worst"),
    ("order3_unreachable.toml", "no 3rd-order elliptic low-pass with 0.5 dB ripple reaches 60.000 dB", "3th"),
    ("tiny_capacitors.toml", "the smallest capacitor, 2.33 fF, is below two of the smallest MIM units (5.29 fF)",
     "attenuation"),
    ("high_edge.toml", "the stopband edge, 1500 MHz, is above its limit of 10 MHz", "ripple"),
])
def test_refusals_name_the_failing_check_alone(root, tmp_path, case, words, absent):
    build = tmp_path / "build"
    result = run_synth(root, case, build)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert words in result.stderr
    assert absent not in result.stderr and "Traceback" not in result.stderr
    assert not build.exists()


@pytest.mark.parametrize("order, ripple, ratio, words", [
    (11, 1.0, 2.0, "remainder at a transmission zero"),
    (11, 0.1, 2.0, "remainder at a transmission zero"),
    (13, 0.5, 1.2, "misses the prototype"),
])
def test_extraction_above_order_nine_loses_accuracy(order, ripple, ratio, words):
    # the reason that the order check gives for refusing orders above 9
    with pytest.raises(SynthesisError, match=words) as raised:
        synthesise_ladder(elliptic_prototype(order, ripple, ratio))
    print(f"order {order}, {ripple} dB, ratio {ratio}: {raised.value}")


@pytest.mark.parametrize("ripple, ratio", [(0.1, 2.0), (1.0, 2.0), (0.5, 1.05)])
def test_ninth_order_extraction_holds_at_high_attenuation(ripple, ratio):
    prototype = elliptic_prototype(9, ripple, ratio)
    error = response_error(synthesise_ladder(prototype), prototype)
    print(f"order 9, {ripple} dB, ratio {ratio}, {prototype.stopband_db:.1f} dB: error {error:.1e}")
    assert error < 1e-4


@pytest.mark.parametrize("order", [0, -1, 1, 2, 8, 10, 11, 13])
def test_order_check_refuses(order):
    with pytest.raises(SpecError):
        check_order(order, "case")


@pytest.mark.parametrize("order", [3, 5, 7, 9])
def test_order_check_accepts(order):
    check_order(order, "case")


def test_ordinals():
    assert [ordinal(n) for n in (1, 2, 3, 4, 5, 7, 9, 11, 12, 13, 21, 22, 23)] == [
        "1st", "2nd", "3rd", "4th", "5th", "7th", "9th", "11th", "12th", "13th", "21st", "22nd", "23rd"]
