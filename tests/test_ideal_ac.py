"""Review cases on the ideal netlist in ngspice"""
import numpy as np
import pytest
from scipy import signal

from rotaxa import figures, synth
from rotaxa.ladder import GmC, from_ladder
from rotaxa.ngspice import SimulationError, run

F_PASS, F_STOP = 2.5e6, 3.75e6
# per-cell output conductance that gives a true ripple of 1.53 dB, all of it at the edge
LOSSY_CONDUCTANCE = 1.5970e-7


def ideal_run(folder, circuit, pole_hz=0.0, output_conductance=0.0):
    return synth.run_ideal(folder, "lpf5", circuit, "tests/test_ideal_ac.py", F_PASS, F_STOP,
                           pole_hz, output_conductance)


def retuned_on_cutoff(folder, circuit, target_hz, pole_hz=0.0):
    """Scale every gm until the -3 dB point sits on the target, in a fixed number of steps"""
    for step in range(4):
        measured = ideal_run(folder, circuit, pole_hz)
        print(f"  step {step}: gm {circuit.gm * 1e6:.4f} uS, -3 dB at {measured['cutoff_hz'] / 1e6:.5f} MHz")
        circuit = circuit.scaled(target_hz / measured["cutoff_hz"])
    measured = ideal_run(folder, circuit, pole_hz)
    assert measured["cutoff_hz"] == pytest.approx(target_hz, rel=2e-4)
    return measured


@pytest.fixture(scope="module")
def nominal(tmp_path_factory, ladder_at_edge):
    return ideal_run(tmp_path_factory.mktemp("nominal"), ladder_at_edge)


def test_ngspice_against_scipy_at_one_frequency(tmp_path, ladder_at_edge, prototype):
    ideal_run(tmp_path, ladder_at_edge)
    frequencies, values = figures.read_wrdata(tmp_path / "ac_pass.txt")
    index = int(np.argmin(np.abs(frequencies - 2.0e6)))
    _, analytic = signal.freqs(prototype.numerator, prototype.denominator, [frequencies[index] / F_PASS])
    print(f"ngspice {values[index]:.6f}, scipy / 2 {analytic[0] / 2:.6f}")
    assert values[index] == pytest.approx(analytic[0] / 2, rel=1e-5)


def test_nominal_ladder_at_the_specified_edge(nominal):
    assert nominal["ripple_db"] == pytest.approx(1.0, abs=0.002)
    assert nominal["atten_db"] == pytest.approx(53.87, abs=0.05)
    assert nominal["passband_gain_db"] == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("pole_hz, expected_db", [(100e6, 4.7), (300e6, 2.0), (1e9, 1.3)])
def test_one_pole_per_cell_after_retuning(tmp_path, ladder_at_edge, nominal, pole_hz, expected_db):
    measured = retuned_on_cutoff(tmp_path, ladder_at_edge, nominal["cutoff_hz"], pole_hz)
    print(f"pole {pole_hz / 1e6:g} MHz: ripple {measured['ripple_db']:.3f} dB")
    assert measured["ripple_db"] == pytest.approx(expected_db, abs=0.1)


def _halved_c4(circuit):
    bridge = dict(circuit.bridge)
    bridge[(3, 5)] /= 2
    return GmC(dict(circuit.node), bridge, circuit.gm)


def test_halved_c4_retuned_on_its_own_cutoff(tmp_path, ladder_at_edge, nominal):
    measured = retuned_on_cutoff(tmp_path, _halved_c4(ladder_at_edge), nominal["cutoff_hz"])
    print(f"C4 halved, retuned on -3 dB: attenuation {measured['atten_db']:.2f} dB")
    assert measured["atten_db"] == pytest.approx(39.6, abs=0.15)


@pytest.mark.parametrize("edge_hz, expected_db", [(2.5e6, 33.9), (2.575e6, 31.2)])
def test_halved_c4_tuned_through_the_replica(tmp_path, ladder, edge_hz, expected_db):
    # the replica keeps gm/C_rep, so gm stays where the undamaged ladder had it
    measured = ideal_run(tmp_path, _halved_c4(from_ladder(ladder, 20e3, edge_hz)))
    print(f"C4 halved, edge {edge_hz / 1e6:g} MHz: attenuation {measured['atten_db']:.2f} dB")
    assert measured["atten_db"] == pytest.approx(expected_db, abs=0.15)
    assert 31.0 <= measured["atten_db"] <= 34.0


def test_lossy_ladder_fails_a_ripple_limit_of_one_and_a_half_db(tmp_path, ladder_at_edge):
    measured = ideal_run(tmp_path, ladder_at_edge, output_conductance=LOSSY_CONDUCTANCE)
    print(f"lossy ladder: ripple {measured['ripple_db']:.3f} dB")
    assert measured["ripple_db"] == pytest.approx(1.53, abs=0.005)
    (row,) = figures.judge(measured, {"ripple_db": (None, 1.5)})
    assert row[-1] is False


def test_broken_deck_voids_the_run(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run(deck, tmp_path)
