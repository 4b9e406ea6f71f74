"""The cells' own capacitance in the design file and its subtraction at each ladder node"""
import math
import re

import pytest

from rotaxa import synth
from rotaxa.spec import SpecError, load_design

C_IN, C_OUT = 10.19e-15, 69.05e-15


def variant(root, tmp_path, **values):
    """designs/lpf5.toml with some [cells] entries replaced, or removed where the value is None"""
    text = (root / "designs" / "lpf5.toml").read_text()
    for key, value in values.items():
        pattern = rf"^{key} = .*$\n"
        assert re.search(pattern, text, re.MULTILINE), key
        text = re.sub(pattern, "" if value is None else f"{key} = {value}\n", text, flags=re.MULTILINE)
    path = tmp_path / "lpf5.toml"
    path.write_text(text)
    return path


def test_a_design_without_cells_has_none(root):
    design = load_design(root / "tests" / "cases" / "order3.toml")
    assert (design.cell_input_f, design.cell_output_f, design.cells_measured_by) == (0.0, 0.0, "")


def test_the_recorded_cells_are_read(design):
    assert (design.cell_input_f, design.cell_output_f) == (C_IN, C_OUT)
    assert "cell_capacitance bench" in design.cells_measured_by


@pytest.mark.parametrize("values, says", [
    ({"measured_by": None}, "'measured_by' must name the run"),
    ({"measured_by": '" "'}, "'measured_by' must name the run"),
    ({"input_capacitance_f": None}, "missing key 'input_capacitance_f'"),
    ({"output_capacitance_f": '"7 fF"'}, "must be a number"),
    ({"input_capacitance_f": "-1e-18"}, "from 0 to 1 pF"),
    ({"output_capacitance_f": "1e-12"}, "from 0 to 1 pF"),
])
def test_garbled_cells_are_refused(root, tmp_path, values, says):
    with pytest.raises(SpecError) as error:
        load_design(variant(root, tmp_path, **values))
    print(error.value)
    assert says in str(error.value)


def test_just_under_a_picofarad_is_read(root, tmp_path):
    design = load_design(variant(root, tmp_path, output_capacitance_f="0.999e-12"))
    assert design.cell_output_f == 0.999e-12


def test_synthesis_subtracts_the_cells_at_each_node(design):
    result = synth.synthesise(design, log=lambda *_: None)
    capacitors = result.capacitors
    # by hand from the signal flow: node 1 takes the inputs of G_s and G_1a and the outputs of G_in, G_s and G_1c;
    # nodes 2 and 4 the inputs of two cells and the outputs of two; node 3 the inputs of G_1b, G_2a and the outputs
    # of G_1d, G_2c; node 5 the inputs of G_2b, G_l and the outputs of G_2d, G_l
    hand = {1: 2 * C_IN + 3 * C_OUT, 2: 2 * C_IN + 2 * C_OUT, 3: 2 * C_IN + 2 * C_OUT, 4: 2 * C_IN + 2 * C_OUT,
            5: 2 * C_IN + 2 * C_OUT}
    for k, farad in hand.items():
        assert capacitors.cell_node_farad[k] == pytest.approx(farad, rel=1e-12)
        built = capacitors.node_units[k] * capacitors.unit_farad + farad
        # floating capacitors round to an even count, so the built node lies within one unit of the ideal
        assert abs(built - result.ideal.node[k]) <= capacitors.unit_farad, k
    assert result.rounded.node[1] == pytest.approx(capacitors.node_units[1] * capacitors.unit_farad + hand[1])


def test_replica_target_counts_its_own_cell(design):
    result = synth.synthesise(design, log=lambda *_: None)
    capacitors = result.capacitors
    hand = result.gm_tuned / (2 * math.pi * (capacitors.replica_units * capacitors.unit_farad + C_OUT))
    print(f"replica target {result.replica_unity_hz:.1f} Hz, hand {hand:.1f} Hz")
    assert result.replica_unity_hz == pytest.approx(hand, rel=1e-12)
    summary = synth.summary(result)
    assert summary["replica"]["cell_farad"] == C_OUT
    assert summary["cells"]["measured_by"] == design.cells_measured_by


def test_cells_that_fill_a_node_are_refused(root, tmp_path):
    # 0.9 pF a pin puts 6.3 pF on node 1 (the outputs of G_in, G_s, G_1c and the two gain cells, the inputs of G_s and
    # G_1a), whose ideal capacitance is 6.11 pF, and 3.6 pF on node 2, whose ideal capacitance is 3.02 pF
    path = variant(root, tmp_path, input_capacitance_f="0.9e-12", output_capacitance_f="0.9e-12")
    with pytest.raises(SpecError) as error:
        synth.synthesise(load_design(path), log=lambda *_: None)
    print(error.value)
    assert "on node 1" in str(error.value)
