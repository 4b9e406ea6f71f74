"""The ota bench's search and figures on stand-in cells"""
import math
import re

import pytest

from rotaxa.ngspice import run


def bench(root, folder, gm_target=50e-6, **parameters):
    """The bench deck on the stand-in cells, with the values that signoff would supply"""
    standin = (root / "tests" / "cases" / "ota_standin.sp").read_text()
    for name, value in parameters.items():
        standin = re.sub(rf"^\.param {name} = .*$", f".param {name} = {value}", standin, flags=re.MULTILINE)
    deck = (root / "benches" / "ota.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("{vdd}", "1.8").replace("{gm_target}", repr(gm_target))
    (folder / "bench.sp").write_text(f"{title}\n{standin.split(chr(10), 1)[1]}\n{body}")
    log = run(folder / "bench.sp", folder)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def test_search_finds_the_hand_calculated_vtune(root, tmp_path):
    figures = bench(root, tmp_path)
    # gm = 100 uS (vtune + 0.3) / 2.4 equals 50 uS at vtune = 0.9 V
    print(f"vtune {figures['vtune_v']:.4f} V, gm {figures['gm_us']:.3f} uS")
    assert figures["vtune_v"] == pytest.approx(0.9, abs=2e-3)
    assert figures["gm_us"] == pytest.approx(50.0, rel=1e-3)
    assert figures["gm_monotonic"] == 1


def test_planted_dip_is_not_monotonic(root, tmp_path):
    figures = bench(root, tmp_path, dip_depth=20e-6)
    print(f"gm_monotonic {figures['gm_monotonic']:g}")
    assert figures["gm_monotonic"] == 0


@pytest.mark.parametrize("target", [120e-6, 0.5e-6])
def test_unbracketed_target_prints_no_tune_voltage(root, tmp_path, target):
    # gm runs from 1 uS to 101 uS, so both targets lie outside the window
    figures = bench(root, tmp_path, gm_target=target, gm_floor=1e-6)
    print(f"target {target * 1e6:g} uS: figures {sorted(figures)}")
    assert "vtune_v" not in figures and "gm_us" not in figures


def test_leaving_the_mode_prints_no_figure(root, tmp_path):
    figures = bench(root, tmp_path, mode_step=0.1)
    print(f"mode left above 1.5 V: figures {sorted(figures)}")
    assert "vtune_v" not in figures
    assert figures["gm_monotonic"] == 0


def differential(output_resistance, common_mode_resistance):
    """Resistance between outp and outn, with both common-mode resistors in series across it"""
    return 1 / (1 / output_resistance + 1 / (2 * common_mode_resistance))


# one case with the lag ahead, one with the lead ahead
@pytest.mark.parametrize("pole_hz, output_resistance", [(1.5e9, 20e6), (2e9, 10e6)])
def test_phase_error_is_lag_less_lead(root, tmp_path, pole_hz, output_resistance):
    resistance = differential(output_resistance, 1e12)
    figures = bench(root, tmp_path, pole_time=1 / (2 * math.pi * pole_hz),
                    output_resistance=output_resistance, common_mode_resistance=1e12)
    lag = math.degrees(math.atan(2.5e6 / pole_hz))
    lead = math.degrees(1 / (50e-6 * resistance))
    hand = abs(lag - lead)
    print(f"pole {pole_hz / 1e9:g} GHz, rout {resistance / 1e6:.4f} MOhm: lag {lag:.6f} deg, lead {lead:.6f} deg, "
          f"bench {figures['phase_err_deg']:.6f} deg, hand {hand:.6f} deg")
    # The bisection leaves gm within 1.2e-4 of 50 uS, which moves the lead by under 2e-5 deg.
    assert figures["phase_err_deg"] == pytest.approx(hand, abs=1e-4)


@pytest.mark.parametrize("output_resistance, common_mode_resistance", [(20e6, 1e12), (40e6, 1e12), (20e6, 1e6)])
def test_output_resistance_is_differential(root, tmp_path, output_resistance, common_mode_resistance):
    figures = bench(root, tmp_path, output_resistance=output_resistance,
                    common_mode_resistance=common_mode_resistance)
    hand = differential(output_resistance, common_mode_resistance) / 1e6
    print(f"rout {output_resistance / 1e6:g} MOhm, common mode {common_mode_resistance / 1e6:g} MOhm each: "
          f"bench {figures['rout_mohm']:g} MOhm, hand {hand:.6g} MOhm")
    assert figures["rout_mohm"] == pytest.approx(hand, rel=1e-5)


@pytest.mark.parametrize("tail_current", [57e-6, 100e-6])
def test_gm_deviation_of_a_tanh_pair(root, tmp_path, tail_current):
    figures = bench(root, tmp_path, tail_current=tail_current)
    hand = 100 * math.tanh(2 * 50e-6 * 0.1 / tail_current) ** 2
    # The 5 mV central difference reads the slope at 0 V low by (a h)^2 / 3 relative, a = 2 gm / itail.
    tolerance = 100 * (2 * 50e-6 * 0.005 / tail_current) ** 2 / 3
    print(f"tail {tail_current * 1e6:g} uA: bench {figures['gm_dev_pct']:.5f} %, hand {hand:.5f} %, "
          f"tolerance {tolerance:.5f} %")
    assert figures["gm_dev_pct"] == pytest.approx(hand, abs=tolerance)


# rising and falling, unequal at the two ends
@pytest.mark.parametrize("cell_current, cell_current_slope", [(20e-6, 5e-6), (30e-6, -5e-6)])
def test_cell_current_is_largest_over_vtune(root, tmp_path, cell_current, cell_current_slope):
    figures = bench(root, tmp_path, cell_current=cell_current, cell_current_slope=cell_current_slope)
    hand = max(cell_current, cell_current + cell_current_slope * 1.8) * 1e6
    print(f"idd {cell_current * 1e6:g} uA {cell_current_slope * 1e6:+g} uA/V vtune: "
          f"bench {figures['icell_ua']:g} uA, hand {hand:g} uA")
    assert figures["icell_ua"] == pytest.approx(hand, abs=1e-3)


def test_gm_at_the_ends_of_the_control_range(root, tmp_path):
    figures = bench(root, tmp_path)
    # gm = 100 uS (vtune + 0.3) / 2.4 gives 12.5 uS at 0 V and 87.5 uS at 1.8 V
    print(f"gm at 0 V {figures['gm_low_us']:.4f} uS, at 1.8 V {figures['gm_high_us']:.4f} uS")
    assert figures["gm_low_us"] == pytest.approx(12.5, rel=1e-4)
    assert figures["gm_high_us"] == pytest.approx(87.5, rel=1e-4)


def test_an_end_out_of_mode_prints_no_gm(root, tmp_path):
    figures = bench(root, tmp_path, mode_step=0.1)
    print(f"mode left above 1.5 V: figures {sorted(figures)}")
    assert "gm_high_us" not in figures
    assert figures["gm_low_us"] == pytest.approx(12.5, rel=1e-4)


# each gain cell of the stand-in gives gain_tail times its gm at vc2 = vgain = 0 V, gm_floor + gm_top 0.3 / 2.4
def gain_share_pct(gain_tail, cell_gm, gm_floor=1e-6, gm_top=100e-6):
    return 2 * gain_tail * (gm_floor + gm_top * 0.3 / 2.4) / cell_gm * 100


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_gain_cells_either_side_of_one_percent(root, tmp_path, share):
    # the cell's least gm is gm_floor, 1 uS at vtune -0.3 V, against 13.5 uS from each gain cell at full tail
    gain_tail = share / gain_share_pct(1.0, 1e-6)
    figures = bench(root, tmp_path, gm_floor=1e-6, gain_tail=gain_tail)
    print(f"gain_tail {gain_tail:.4e}: {figures['gain_off_pct']:.4f}%")
    assert figures["gain_off_pct"] == pytest.approx(share, rel=1e-3)
    assert (figures["gain_off_pct"] > 1) == (share > 1)


def test_gain_cells_off_read_nothing(root, tmp_path):
    figures = bench(root, tmp_path, gm_floor=1e-6)
    assert figures["gain_off_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("dip, least_gm", [(0.0, 30e-6), (60e-6, 26.25e-6)])
def test_gain_cells_read_where_the_cell_is_least(root, tmp_path, dip, least_gm):
    # without the dip the cell is least at -0.3 V (30 uS); a dip of 60 uS at 1.05 V puts it least there, at
    # 30 + 100 x 1.35 / 2.4 - 60 = 26.25 uS
    figures = bench(root, tmp_path, gm_floor=30e-6, dip_depth=dip, gain_tail=1e-3)
    expected = gain_share_pct(1e-3, least_gm, gm_floor=30e-6)
    print(f"dip {dip * 1e6:g} uS: {figures['gain_off_pct']:.5f}% against {expected:.5f}%")
    assert figures["gain_off_pct"] == pytest.approx(expected, rel=1e-3)


def test_cell_without_gm_at_an_end_reads_no_gain_share(root, tmp_path):
    # gm_floor 0: the cell has no gm at vtune -0.3 V, so the share is not read
    figures = bench(root, tmp_path, gm_floor=0, gain_tail=1e-3)
    assert "gain_off_pct" not in figures
