"""The ota bench's search on stand-in cells"""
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
