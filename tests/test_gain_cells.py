"""The gain cells' count, from the stretch row's gain, and their load on node 1"""
import math

import pytest

from rotaxa.ladder import cell_node_capacitance
from rotaxa.spec import PASSBAND_DB, SpecError, gain_cell_count, load_design


def test_design_count_by_hand(design):
    # 10^((2.6 + 6.0206) / 20) = 2.6977 times gm: 1.6977 x 50 uS / 70 uS = 1.21 cells, so 2
    assert design.gain_cells == 2
    assert gain_cell_count(2.6, 50e-6, 70e-6) == 2


def test_passband_of_the_doubly_terminated_ladder():
    assert PASSBAND_DB == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("cells, above", [(2, False), (2, True), (1, False), (1, True)])
def test_count_either_side_of_a_whole_number(cells, above):
    # the gain at which exactly `cells` cells of 70 uS lift 50 uS to the ratio, then 0.01 dB past it
    gain = 20 * math.log10(1 + cells * 70 / 50) + PASSBAND_DB + (0.01 if above else -0.01)
    assert gain_cell_count(gain, 50e-6, 70e-6) == cells + (1 if above else 0)


def test_no_gain_cell_below_the_passband_gain():
    assert gain_cell_count(-8.0, 50e-6, 70e-6) == 0


@pytest.mark.parametrize("gain, gm, gm_high", [("2.6", 50e-6, 70e-6), (2.6, 0.0, 70e-6), (2.6, 50e-6, -1.0),
                                               (float("nan"), 50e-6, 70e-6), (True, 50e-6, 70e-6)])
def test_garbled_count_inputs_fail(gain, gm, gm_high):
    with pytest.raises(SpecError):
        gain_cell_count(gain, gm, gm_high)


def test_garbled_design_gain_fails(root, tmp_path):
    text = (root / "designs" / "lpf5.toml").read_text().replace("gain_high_db = 2.6", 'gain_high_db = "2.6"')
    (tmp_path / "lpf5.toml").write_text(text)
    with pytest.raises(SpecError, match="gain_high_db"):
        load_design(tmp_path / "lpf5.toml")


def test_design_without_the_gain_row_has_no_gain_cells(root, tmp_path):
    text = (root / "designs" / "lpf5.toml").read_text().replace("gain_high_db = 2.6\n", "")
    (tmp_path / "lpf5.toml").write_text(text)
    assert load_design(tmp_path / "lpf5.toml").gain_cells == 0


@pytest.mark.parametrize("count", [0, 2])
def test_gain_cells_load_node_1_alone(count):
    plain = cell_node_capacitance(5, 10e-15, 70e-15)
    loaded = cell_node_capacitance(5, 10e-15, 70e-15, count)
    assert loaded[1] == pytest.approx(plain[1] + count * 70e-15)
    assert all(loaded[k] == plain[k] for k in range(2, 6))
