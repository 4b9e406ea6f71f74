"""Synthesis command line"""
import json
import subprocess
import sys

import pytest

from rotaxa.synth import TIE_DB

CASES = {
    "unreachable.toml": "reaches",
    "garbled.toml": "not valid TOML",
    "missing_key.toml": "missing key 'edge_hz'",
    "nokit.toml": "unknown kit 'nokit'",
}


def synth(root, design, build):
    return subprocess.run([sys.executable, "-m", "rotaxa", "synth", str(design), "--build", str(build)],
                          cwd=root, capture_output=True, text=True)


@pytest.mark.parametrize("case, message", CASES.items())
def test_bad_input_is_refused_and_writes_nothing(root, tmp_path, case, message):
    build = tmp_path / "build"
    result = synth(root, root / "tests" / "cases" / case, build)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not build.exists()


def test_missing_file_is_refused(root, tmp_path):
    result = synth(root, tmp_path / "absent.toml", tmp_path / "build")
    assert result.returncode == 2 and "no such file" in result.stderr


@pytest.fixture(scope="module")
def synthesised(root, tmp_path_factory):
    build = tmp_path_factory.mktemp("synth") / "build"
    result = synth(root, root / "designs" / "lpf5.toml", build)
    print(result.stdout)
    return result, build / "synth" / "lpf5"


def test_synthesis_meets_the_four_figures(synthesised):
    result, folder = synthesised
    assert result.returncode == 0, result.stdout + result.stderr
    assert "53.875 dB (published K_S 53.875 dB)" in result.stdout
    assert "all four figures met" in result.stdout
    measured = json.loads((folder / "ideal_ac.json").read_text())
    summary = json.loads((folder / "synth.json").read_text())
    assert measured["ripple_db"] <= 1.0
    assert measured["atten_db"] >= 40.0
    assert measured["passband_gain_db"] == pytest.approx(-6.02, abs=0.05)
    assert measured["cutoff_hz"] == pytest.approx(summary["cutoff_hz"], rel=0.002)


def test_synthesis_prints_margin_unit_and_capacitors(synthesised):
    result, folder = synthesised
    for text in ("delta 3.0%", "capacitor unit:", "tolerance left", "2C2", "2C4", "C_rep",
                 "replica unity-gain target", "disagree with the published Table 2"):
        assert text in result.stdout
    summary = json.loads((folder / "synth.json").read_text())
    assert summary["design_edge_hz"] == pytest.approx(2.575e6)
    # the worst ripple over the cutoff error lies on the design's 1.08 dB tolerance limit (1.0801 dB), which the
    # synthesis decides with its stated tie tolerance
    assert summary["model"]["worst_ripple_db"] <= 1.08 + TIE_DB
    assert summary["model"]["worst_atten_db"] >= 41.0


def test_ideal_model_agrees_with_ngspice(synthesised):
    _, folder = synthesised
    measured = json.loads((folder / "ideal_ac.json").read_text())
    model = json.loads((folder / "synth.json").read_text())["model"]["nominal"]
    assert measured["ripple_db"] == pytest.approx(model["ripple_db"], abs=0.01)
    assert measured["atten_db"] == pytest.approx(model["atten_db"], abs=0.1)


def test_committed_element_table_is_current(root, tmp_path):
    output = tmp_path / "element_table.md"
    subprocess.run([sys.executable, "-m", "rotaxa", "element-table", "designs/lpf5.toml", str(output)],
                   cwd=root, check=True, capture_output=True)
    committed = (root / "doc" / "element_table.md").read_text()
    fresh = output.read_text().replace(str(output), "doc/element_table.md")
    assert committed == fresh


def test_lpf5_figures_are_unchanged(synthesised):
    result, folder = synthesised
    summary = json.loads((folder / "synth.json").read_text())
    measured = json.loads((folder / "ideal_ac.json").read_text())
    print(f"{summary['prototype']['stopband_db']:.3f} dB, ripple {measured['ripple_db']:.3f} dB, "
          f"attenuation {measured['atten_db']:.2f} dB, {summary['unit']['units']} units")
    assert round(summary["prototype"]["stopband_db"], 3) == 53.875
    # 0.930 dB and 49.03 dB before the cells' own capacitance, recorded in designs/lpf5.toml, was subtracted at
    # each node; the unit then moved from 11.10 um to 11.07 um and gm from 50.616 uS to 50.753 uS (0.919 dB,
    # 48.80 dB, 144 units). The CMFB compensation capacitors raised each cell's output capacitance from 6.86 fF to
    # 69.05 fF, and the unit moved to 11.69 um and gm to 48.641 uS (0.987 dB, 46.55 dB, 122 units). The two gain
    # cells' outputs on node 1 then moved the unit to 10.93 um and gm to 51.07 uS.
    assert round(measured["ripple_db"], 3) == 0.998
    assert round(measured["atten_db"], 2) == 47.94
    assert summary["unit"]["units"] == 144
    assert "5th" in result.stdout or "order 5" in result.stdout
