"""The filter's transistor-level netlist, written from the synthesis output"""
import json
import re
import subprocess
import sys
from collections import Counter

import pytest

from rotaxa import cap_array, filter_netlist, synth
from rotaxa.filter_netlist import NetlistError

UNIT = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def summary(design):
    return synth.summary(synth.synthesise(design, log=lambda *_: None))


def written(tmp_path, summary):
    path = tmp_path / "synth.json"
    path.write_text(json.dumps(summary, default=float))
    return filter_netlist.write(path, tmp_path, "designs/lpf5.toml").read_text()


def instances(text, model):
    return [line.split() for line in text.splitlines() if line.startswith("x") and line.split()[-3 if model == UNIT
            else -1] == model]


def test_cells_and_ports(tmp_path, summary):
    text = written(tmp_path, summary)
    header = re.search(r"^\.subckt lpf5 (.*)$", text, re.MULTILINE).group(1).split()
    assert header == list(filter_netlist.PORTS)
    cells = {fields[0]: fields for fields in instances(text, "gm_ota")}
    assert sorted(cells) == sorted(["xg_in", "xg_s", "xg_1a", "xg_1b", "xg_1c", "xg_1d", "xg_2a", "xg_2b", "xg_2c",
                                    "xg_2d", "xg_l", "xg_rep", "xg_in_g1", "xg_in_g2"])
    # the gain cells alone take vgain's tail and range controls, and repeat G_in's pins
    gain = ["xg_in_g1", "xg_in_g2"]
    assert sorted(name for name, fields in cells.items() if fields[5:7] == ["vc1g", "vc2g"]) == gain
    assert all(fields[5:7] == ["vc1", "vc2"] for name, fields in cells.items() if name not in gain)
    assert all(cells[name][1:5] == cells["xg_in"][1:5] for name in gain)
    assert cells["xg_in"][1:5] == ["inp", "inn", "n1p", "n1n"]
    assert cells["xg_rep"][1:5] == ["rep_inp", "rep_inn", "rep_outp", "rep_outn"]
    assert cells["xg_s"][1:5] == ["n1p", "n1n", "n1n", "n1p"]
    assert len(instances(text, "gm_bias")) == 1
    assert " m=" not in text


def test_capacitors_are_one_block(tmp_path, summary):
    text = written(tmp_path, summary)
    assert instances(text, UNIT) == []
    blocks = [line.split() for line in text.splitlines() if line.startswith("x") and line.split()[-1] == "lpf5_caps"]
    assert len(blocks) == 1
    assert blocks[0][1:-1] == ["n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "n4p", "n4n", "outp", "outn", "rep_outp",
                               "rep_outn", "vss"]
    assert "* capacitors, 144 units in all:" in text


def block_schematic(summary):
    capacitors = filter_netlist.capacitors(summary)
    return cap_array.schematic(capacitors, summary["unit"], "designs/lpf5.toml", "synth.json")


def test_every_unit_is_an_instance(summary):
    text = block_schematic(summary)
    units = instances(text, UNIT)
    assert len(units) == summary["unit"]["units"] == 144
    side = f"{summary['unit']['side_um']:.2f}"
    assert all(fields[-2:] == [f"w={side}", f"l={side}"] for fields in units)
    pairs = Counter((fields[1], fields[2]) for fields in units)
    for row in summary["capacitors"]:
        if row["kind"] == "floating":
            plus, minus = row["between"].split("-")
            # two halves of opposite orientation
            assert pairs[(plus, minus)] == pairs[(minus, plus)] == row["units"] // 2, row["name"]
    # 2C4: 13 units a side, the larger half with its top plate on node 3, the same on both sides
    assert pairs[("n3p", "outp")] == pairs[("n3n", "outn")] == 7
    assert pairs[("outp", "n3p")] == pairs[("outn", "n3n")] == 6


@pytest.mark.parametrize("zeros, expected", [([2.33, 1.56], (3, 5)), ([1.56, 2.33], (1, 3))])
def test_lowest_zero_bridge_in_either_order(zeros, expected):
    assert filter_netlist.lowest_zero_bridge(5, zeros) == expected


def test_the_lowest_zero_is_named_in_the_netlist(tmp_path, summary):
    for text in (written(tmp_path, summary), block_schematic(summary)):
        assert "* 2C4: 13 units, n3p-outp and n3n-outn, each half, across the inductor of the lowest transmission " \
            "zero" in text


def damaged(summary, change):
    copy = json.loads(json.dumps(summary, default=float))
    change(copy)
    return copy


@pytest.mark.parametrize("change, says", [
    (lambda s: s["capacitors"].pop(0), "no capacitor C1"),
    (lambda s: s["capacitors"][1].update(units=11), "do not split into two halves"),
    (lambda s: s["capacitors"][5].update(units=0), "positive whole number"),
    (lambda s: s["capacitors"][5].update(units=5.0), "positive whole number"),
    (lambda s: s["capacitors"].append({"name": "C7", "units": 2}), "belong to no node"),
    (lambda s: s["unit"].pop("side_um"), "no 'side_um'"),
    (lambda s: s["ladder"].update(zeros=[1.5]), "transmission zeros"),
    (lambda s: s["prototype"].update(order=4), "must be odd"),
    (lambda s: s.update(design="lpf 5"), "plain identifier"),
    (lambda s: s["cells"].pop("gain_cells"), "no 'gain_cells'"),
    (lambda s: s["cells"].update(gain_cells=-1), "whole number from 0"),
    (lambda s: s["cells"].update(gain_cells=2.0), "whole number from 0"),
    (lambda s: s["cells"].update(gain_cells=True), "whole number from 0"),
])
def test_garbled_synthesis_output_fails(tmp_path, summary, change, says):
    with pytest.raises(NetlistError) as error:
        written(tmp_path, damaged(summary, change))
    print(error.value)
    assert says in str(error.value)


@pytest.mark.parametrize("content, says", [(None, "cannot be read"), ("{not json", "not valid JSON")])
def test_missing_or_unreadable_synthesis_fails(tmp_path, content, says):
    path = tmp_path / "synth.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(NetlistError) as error:
        filter_netlist.write(path, tmp_path, "designs/lpf5.toml")
    assert says in str(error.value)
    assert not (tmp_path / "lpf5.spice").exists()


def test_command_fails_without_a_synthesis(root, tmp_path):
    result = subprocess.run([sys.executable, "-m", "rotaxa", "netlist", "designs/lpf5.toml", "--build",
                             str(tmp_path)], cwd=root, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "run python3 -m rotaxa synth first" in result.stderr


@pytest.mark.parametrize("count", [0, 3])
def test_gain_cells_follow_the_synthesis_count(tmp_path, summary, count):
    text = written(tmp_path, damaged(summary, lambda s: s["cells"].update(gain_cells=count)))
    names = sorted(fields[0] for fields in instances(text, "gm_ota") if fields[5:7] == ["vc1g", "vc2g"])
    assert names == [f"xg_in_g{k}" for k in range(1, count + 1)]
