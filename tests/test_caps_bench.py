"""Capacitor bench of lpf5_caps (benches/caps.py)"""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rotaxa import cap_array, filter_netlist, synth, tuning

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import caps  # noqa: E402

UNIT = "sky130_fd_pr__cap_mim_m3_1"
KIT = {"typical": (2.00e-15, 0.19e-15), "high": (2.231e-15, 0.35e-15), "low": (1.778e-15, 0.03e-15)}
FILES = {"typical": "res_typical__cap_typical__lin.spice", "high": "res_high__cap_high__lin.spice",
         "low": "res_low__cap_low__lin.spice"}


def test_unit_against_the_hand_calculation():
    # 11.07 um square: area 122.5449 um2, perimeter 44.28 um; the hand figures in fF
    hand = {"typical": 2.00 * 122.5449 + 0.19 * 44.28, "high": 2.231 * 122.5449 + 0.35 * 44.28,
            "low": 1.778 * 122.5449 + 0.03 * 44.28}
    for corner, (area, perimeter) in KIT.items():
        value = tuning.unit_farad(11.07, area, perimeter) * 1e15
        print(f"{corner}: {value:.3f} fF, by hand {hand[corner]:.3f} fF")
        assert value == pytest.approx(hand[corner], abs=1e-3)
    assert hand["typical"] == pytest.approx(253.503, abs=1e-3)


@pytest.mark.parametrize("corner", sorted(FILES))
def test_corner_read_from_the_header(tmp_path, corner):
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "rescap" / FILES[corner]
    header = f"* run at a corner\n.include {path}\n.include other.spice\n"
    assert caps.corner_mim(header) == pytest.approx(KIT[corner], rel=1e-9)


def test_header_without_one_corner_file_fails():
    with pytest.raises(caps.BenchError, match="0 capacitor-corner files"):
        caps.corner_mim(".include models.spice\n")
    with pytest.raises(caps.BenchError, match="2 capacitor-corner files"):
        caps.corner_mim(".include a/res_high__cap_high__lin.spice\n.include b/res_low__cap_low__lin.spice\n")
    with pytest.raises(caps.BenchError, match="cannot be read"):
        caps.corner_mim(".include /nonexistent/res_high__cap_high__lin.spice\n")


BLOCK = f"""* lpf5_caps, extracted
.subckt lpf5_caps a b c vss
X0 a b {UNIT} l=11.07 w=11.07
X1 b a {UNIT} w=11.07
+ l=11.07
X2 vss vss {UNIT} l=11.07 w=11.07
X3 a c {UNIT} l=11.07 w=11.07
Cw0 b a 5.07006f
Cw1 a vss 40f
Cw2 a c 1e-15
Rfloat0 untied_substrate 0 1e15
.ends lpf5_caps
"""


def test_errors_by_hand():
    units, wires = caps.read_netlist(BLOCK)
    assert len(units) == 4 and len(wires) == 3
    area, perimeter = KIT["typical"]
    rows = [("C1", "a", "b", 2), ("C2", "a", "c", 1)]
    unit, results = caps.errors(rows, 11.07, units, wires, area, perimeter)
    # C1: two units and 5.07006 fF between its nets, 1% of 507.006 fF; C2: one unit and 1 fF; the 40 fF to vss
    # and the dummy count for neither
    assert unit * 1e15 == pytest.approx(253.503, abs=1e-3)
    assert results[0]["error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert results[1]["error_pct"] == pytest.approx(100 / 253.503, abs=1e-4)
    # a missing unit reads as the capacitor's share of it, not as a pass
    _, short = caps.errors([("C1", "a", "b", 3)], 11.07, units, wires, area, perimeter)
    assert short[0]["error_pct"] == pytest.approx((507.006 + 5.07006) / (3 * 253.503) * 100 - 100, abs=1e-3)


@pytest.mark.parametrize("values", [(-1.5, 1.2), (1.2, -1.5), (1.5, -1.2), (-1.2, 1.5)])
def test_worst_is_the_largest_either_way(values):
    results = [{"error_pct": value} for value in values]
    assert abs(caps.worst(results)["error_pct"]) == 1.5
    assert caps.worst(results)["error_pct"] == max(values, key=abs)


@pytest.mark.parametrize("text, message", [
    (BLOCK.replace("5.07006f", "five"), "not a number"),
    (BLOCK.replace("Cw2 a c 1e-15", "L1 a c 1n"), "does not read"),
    (BLOCK.replace("Rfloat0 untied_substrate 0 1e15", "R1 a c 10"), "does not read"),
    (BLOCK.replace("X3 a c " + UNIT, "X3 a c other_cap"), "not a sky130_fd_pr__cap_mim_m3_1"),
    (BLOCK.replace(".subckt lpf5_caps", ".subckt other"), "no subcircuit lpf5_caps"),
    ("+ l=1\n" + BLOCK, "continuation line comes first"),
    (".subckt lpf5_caps a b\nCw0 a b 1f\n.ends\n", "no sky130_fd_pr__cap_mim_m3_1 unit"),
    (BLOCK.replace("Cw0 b a 5.07006f", "Cw0 b a"), "not 'name a b value'"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(caps.BenchError, match=message):
        caps.read_netlist(text)


@pytest.fixture(scope="module")
def synthesis(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("caps")
    path = folder / "synth.json"
    path.write_text(json.dumps(synth.summary(synth.synthesise(design, log=lambda *_: None)), default=float))
    return path


def extracted(synthesis, extra):
    """The block's schematic as Magic writes an extraction (plain X lines), with extra wiring lines"""
    document = filter_netlist.read_synthesis(synthesis)
    capacitors = filter_netlist.capacitors(document)
    text = cap_array.schematic(capacitors, document["unit"], "designs/lpf5.toml", str(synthesis))
    lines = [line for line in text.splitlines() if not line.startswith(".ends")]
    return "\n".join(lines + extra + [".ends lpf5_caps", ""])


def run_bench(tmp_path, synthesis, netlist_text, corner="typical", header=True, pythonpath=None):
    netlist = tmp_path / "lpf5_caps.spice"
    netlist.write_text(netlist_text)
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "rescap" / FILES[corner]
    head = tmp_path / "header.spice"
    head.write_text(f".include {path}\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), CAPS_SYNTHESIS=str(synthesis))
    if header:
        environment["SIGNOFF_HEADER"] = str(head)
    else:
        environment.pop("SIGNOFF_HEADER", None)
    if pythonpath is not None:
        environment["PYTHONPATH"] = str(pythonpath)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "caps.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("cap_error_pct = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


def test_bench_on_the_schematic_reads_zero(tmp_path, synthesis):
    result = run_bench(tmp_path, synthesis, extracted(synthesis, []))
    print(result.stdout)
    assert result.returncode == 0
    assert figure(result) == pytest.approx(0.0, abs=1e-9)
    # 10.93 um square: 2 x 119.4649 + 0.19 x 43.72 = 247.237 fF
    assert "10.93 um square, 247.237 fF" in result.stdout


@pytest.mark.parametrize("corner", ["high", "low"])
def test_bench_at_the_capacitor_corners(tmp_path, synthesis, corner):
    # 1% of C1, 24 units, at the typical unit is 59.337 fF; at another corner the same wiring is that share of its unit
    unit = tuning.unit_farad(10.93, *KIT[corner])
    result = run_bench(tmp_path, synthesis, extracted(synthesis, ["Cw0 n1n n1p 59.3368f"]), corner)
    assert result.returncode == 0, result.stdout
    assert figure(result) == pytest.approx(59.3368e-15 / (24 * unit) * 100, abs=1e-4)


def test_bench_just_past_two_percent(tmp_path, synthesis):
    # C_rep, 12 units of 247.237 fF: 60.0 fF is 2.02%, which the row's 2% does not hold
    result = run_bench(tmp_path, synthesis, extracted(synthesis, ["Cw0 rep_outp rep_outn 60.0f",
                                                                   "Cw1 n1p n1n 30f"]))
    assert figure(result) == pytest.approx(60.0 / (12 * 247.237) * 100, abs=1e-3)
    assert figure(result) > 2


def test_bench_fails_without_its_inputs(tmp_path, synthesis):
    result = run_bench(tmp_path, synthesis, extracted(synthesis, []), header=False)
    assert result.returncode == 1 and "cap_error_pct" not in result.stdout
    result = run_bench(tmp_path, synthesis, "garbled\n")
    assert result.returncode == 1 and "caps: failed" in result.stdout and "cap_error_pct" not in result.stdout


def test_bench_reads_the_checkouts_rotaxa_before_an_installed_one(tmp_path, synthesis):
    # a decoy package earlier on PYTHONPATH stands for an installed rotaxa of another version
    decoy = tmp_path / "decoy" / "rotaxa"
    decoy.mkdir(parents=True)
    (decoy / "__init__.py").write_text('raise ImportError("the decoy rotaxa was imported")\n')
    result = run_bench(tmp_path, synthesis, extracted(synthesis, []), pythonpath=decoy.parent)
    print(result.stdout, result.stderr)
    assert result.returncode == 0 and "decoy" not in result.stderr
    assert figure(result) == pytest.approx(0.0, abs=1e-9)
