"""The filter benches' searches and figures on a stand-in lpf5 of ideal cells

The stand-in cells (tests/cases/filter_standin.sp) have gm = gm_floor + gm_top (vtune + 0.3) / 2.4, the cell
capacitance that designs/lpf5.toml records, and a MIM unit of the synthesis' own model, so that the filter is the
synthesis' rounded ladder and its figures are the synthesis' model figures.
"""
import copy
import json
import re

import pytest

from rotaxa import cap_array, filter_netlist, synth
from rotaxa.ngspice import run

F_PASS, F_STOP = 2.5e6, 3.75e6
NO_AC_FIGURE = ("ripple_db", "atten_db", "idd_ma", "vtune_v")


@pytest.fixture(scope="module")
def synthesis(design):
    return synth.synthesise(design, log=lambda *_: None)


def filter_and_block(path, folder):
    """The filter's netlist and its capacitor block's schematic, both written from the synthesis output at path"""
    text = filter_netlist.write(path, folder, "designs/lpf5.toml").read_text()
    document = filter_netlist.read_synthesis(path)
    block = cap_array.schematic(filter_netlist.capacitors(document, path), document["unit"], "designs/lpf5.toml",
                                str(path))
    return f"{text}\n{block}"


@pytest.fixture(scope="module")
def netlist(synthesis, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    (folder / "synth.json").write_text(json.dumps(synth.summary(synthesis), default=float))
    return filter_and_block(folder / "synth.json", folder)


def bench(root, folder, netlist, deck, at=None, **parameters):
    """A bench deck on the stand-in filter, with the values that signoff would supply"""
    standin = (root / "tests" / "cases" / "filter_standin.sp").read_text()
    for name, value in parameters.items():
        standin, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", standin, flags=re.MULTILINE)
        assert count == 1, name
    title, body = (root / "benches" / deck).read_text().split("\n", 1)
    values = {"vdd": 1.8, "f_pass": F_PASS, "f_stop": F_STOP, "ripple_max": 1.5, "atten_min": 40.0, **(at or {})}
    for name, value in values.items():
        body = body.replace("{" + name + "}", repr(value))
    (folder / "bench.sp").write_text(f"{title}\n{standin.split(chr(10), 1)[1]}\n{netlist}\n{body}")
    log = run(folder / "bench.sp", folder)
    (folder / "run.log").write_text(log)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}, log


def hand_vtune(gm, gm_top=100e-6, gm_floor=1e-6):
    """The stand-in's tuning law solved for vtune"""
    return 2.4 * (gm - gm_floor) / gm_top - 0.3


def stand_in_gm(vtune, gm_top=100e-6, gm_floor=1e-6):
    """The stand-in's tuning law"""
    return gm_floor + gm_top * (vtune + 0.3) / 2.4


def test_replica_target_of_the_deck_is_the_synthesis(root, synthesis):
    deck = (root / "benches" / "ac.sp").read_text()
    target = float(re.search(r"^let funity = (\S+)$", deck, re.MULTILINE).group(1))
    print(f"deck {target:.7g} Hz, synthesis {synthesis.replica_unity_hz:.7g} Hz")
    assert target == pytest.approx(synthesis.replica_unity_hz, rel=1e-6)


def test_ac_bench_reads_the_synthesis_figures(root, tmp_path, netlist, synthesis):
    figures, _ = bench(root, tmp_path, netlist, "ac.sp")
    nominal = synthesis.nominal
    # the replica's unity-gain frequency equals the target where gm = gm_tuned, which the stand-in's law puts at
    vtune = hand_vtune(synthesis.gm_tuned)
    print(f"ripple {figures['ripple_db']:.4f} dB (synthesis {nominal['ripple_db']:.4f}), attenuation "
          f"{figures['atten_db']:.3f} dB (synthesis {nominal['atten_db']:.3f}), vtune {figures['vtune_v']:.5f} V "
          f"(hand {vtune:.5f}), idd {figures['idd_ma']:.5f} mA")
    assert figures["ripple_db"] == pytest.approx(nominal["ripple_db"], abs=0.01)
    assert figures["atten_db"] == pytest.approx(nominal["atten_db"], abs=0.01)
    # 14 halvings of a 2.4 V window leave 0.15 mV
    assert figures["vtune_v"] == pytest.approx(vtune, abs=2e-4)
    # twelve cells at 30 uA and the bias at 40 uA
    assert figures["idd_ma"] == pytest.approx(12 * 0.030 + 0.040, rel=1e-6)


def test_supply_current_just_past_its_limit_is_read_as_such(root, tmp_path, netlist):
    # 12 x 80 uA + 40.5 uA = 1.0005 mA, just above the 1.0 mA row
    figures, _ = bench(root, tmp_path, netlist, "ac.sp", cell_current="80u", bias_current="40.5u")
    print(f"idd {figures['idd_ma']:.6f} mA")
    assert figures["idd_ma"] == pytest.approx(1.0005, abs=1e-6)
    assert figures["idd_ma"] > 1.0


def test_lossy_cells_read_the_model_ripple_just_past_its_limit(root, tmp_path, netlist, synthesis, design):
    # output conductance that the nodal model puts just above the 1.5 dB row (second calculation); the model
    # takes the gm that the bench tuned to, from the stand-in's law, because the attenuation at f_stop moves by
    # about 0.2 dB per 1e-3 of gm and the bisection leaves gm within 6e-5. gm runs from 30 uS, because at 26 uS
    # (vtune 0.3 V on the default law) these losses take the DC gain 1 dB low and the search leaves its mode there.
    conductance = 5.52e-7
    figures, _ = bench(root, tmp_path, netlist, "ac.sp", output_conductance=conductance, gm_floor=30e-6,
                       gm_top=40e-6)
    circuit = synthesis.rounded
    circuit.output_conductance = conductance
    circuit.gm = stand_in_gm(figures["vtune_v"], 40e-6, 30e-6)
    model = synth.model_figures(circuit, design)
    print(f"gout {conductance:g} S, gm {circuit.gm * 1e6:.4f} uS: bench ripple {figures['ripple_db']:.4f} dB, "
          f"model {model['ripple_db']:.4f} dB; attenuation {figures['atten_db']:.3f} dB, model {model['atten_db']:.3f} dB")
    assert model["ripple_db"] > 1.5
    assert figures["ripple_db"] == pytest.approx(model["ripple_db"], abs=0.01)
    assert figures["atten_db"] == pytest.approx(model["atten_db"], abs=0.01)
    assert figures["ripple_db"] > 1.5


def test_halved_bridge_keeps_the_replica_target_and_loses_attenuation(root, tmp_path, synthesis, design):
    # the damage of the fault entry, on the stand-in: 2C4 at 6 of its 13 units, model as second calculation
    damaged = copy.deepcopy(synthesis.capacitors)
    key = filter_netlist.lowest_zero_bridge(design.order, synthesis.ladder.zero_frequencies)
    damaged.bridge_units[key] //= 2
    summary = synth.summary(synthesis)
    for row in summary["capacitors"]:
        if row["name"] == "2" + filter_netlist.bridge_name(key):
            row["units"] = damaged.bridge_units[key]
    (tmp_path / "synth.json").write_text(json.dumps(summary, default=float))
    netlist = filter_and_block(tmp_path / "synth.json", tmp_path)
    figures, _ = bench(root, tmp_path, netlist, "ac.sp")
    model = synth.model_figures(damaged.circuit(stand_in_gm(figures["vtune_v"])), design)
    print(f"2C4 at {damaged.bridge_units[key]} units: bench {figures['atten_db']:.3f} dB, model {model['atten_db']:.3f} dB")
    assert figures["atten_db"] == pytest.approx(model["atten_db"], abs=0.01)
    assert figures["atten_db"] < 40


@pytest.mark.parametrize("gm_top, gm_floor", [(40e-6, 1e-6), (100e-6, 60e-6)])
def test_ac_bench_prints_no_figure_when_the_replica_is_not_bracketed(root, tmp_path, netlist, gm_top, gm_floor):
    # 40 uS at most never reaches the 50.75 uS target; 60 uS at least is past it at -0.3 V already
    figures, log = bench(root, tmp_path, netlist, "ac.sp", gm_top=gm_top, gm_floor=gm_floor)
    print(f"gm from {gm_floor * 1e6:g} uS by {gm_top * 1e6:g} uS: figures {sorted(figures)}")
    assert not set(NO_AC_FIGURE) & set(figures)
    assert "ac: done" in log


@pytest.mark.parametrize("step, leaves", [(0.045, False), (0.055, True)])
def test_ac_bench_judges_the_output_common_mode_at_each_step(root, tmp_path, netlist, step, leaves):
    # every cell's common mode moves by step above vtune 0.6 V, which the bisection passes through
    figures, log = bench(root, tmp_path, netlist, "ac.sp", mode_step=step, mode_from=0.6)
    print(f"common mode moved {step * 1e3:g} mV: figures {sorted(figures)}")
    assert bool(set(NO_AC_FIGURE) & set(figures)) is not leaves
    assert "ac: done" in log


@pytest.mark.parametrize("offset, leaves", [(0.095, False), (0.105, True)])
def test_ac_bench_judges_the_replica_output_offset(root, tmp_path, netlist, offset, leaves):
    # with its slow DC feedback the replica's output offset equals its input offset, against the 100 mV window
    figures, log = bench(root, tmp_path, netlist, "ac.sp", input_offset=offset)
    print(f"input offset {offset * 1e3:g} mV: figures {sorted(figures)}")
    assert ("vtune_v" in figures) is not leaves
    assert ("output offset leaves its 100 mV window" in log) is leaves


def test_ac_bench_judges_the_offset_only_within_a_factor_of_two_of_the_target(root, tmp_path, netlist):
    # gm of 11 uS at 0.3 V and a step of 31 uS at 0.8 V, so the search visits 0.3 V at a replica gain of 0.22;
    # an output offset current of 2.5 uA over gm gives 227 mV there and 49 mV at the tuned point (51.07 uS)
    figures, log = bench(root, tmp_path, netlist, "ac.sp", gm_top=40e-6, gm_jump=31e-6, jump_at=0.8,
                         offset_current=2.5e-6)
    step = re.search(r"step at vtune 0\.3 V: replica gain (\S+), offset (\S+) mV", log)
    print(f"step at 0.3 V: gain {step.group(1)}, offset {step.group(2)} mV; figures {sorted(figures)}")
    assert float(step.group(1)) < 0.5 and abs(float(step.group(2))) > 100
    assert "vtune_v" in figures


def test_replica_inputs_sit_at_vcm_whatever_its_outputs_do(root, tmp_path, netlist, synthesis):
    # every output common mode 20 mV above vcm and gm rising 0.5% per mV of input common mode: the replica, whose
    # inputs the bench holds at vcm, keeps its nominal law, so the search finds the hand value of gm_tuned
    figures, _ = bench(root, tmp_path, netlist, "ac.sp", mode_step=0.02, mode_from=-1, cm_slope=5)
    print(f"vtune {figures['vtune_v']:.5f} V, hand {hand_vtune(synthesis.gm_tuned):.5f} V")
    assert figures["vtune_v"] == pytest.approx(hand_vtune(synthesis.gm_tuned), abs=2e-4)


def test_ac_bench_refuses_a_tuned_point_where_the_replica_does_not_read_unity(root, tmp_path, netlist):
    # gm steps from 46.8 uS to 66.8 uS at 0.8 V, across the 50.75 uS target, so the bisection ends on the step
    figures, log = bench(root, tmp_path, netlist, "ac.sp", gm_jump=20e-6, jump_at=0.8)
    print(f"figures {sorted(figures)}")
    assert "vtune_v" not in figures
    assert "at its target frequency at the tuned point" in log


@pytest.mark.parametrize("deck, at", [("ac.sp", None), ("tune.sp", {"fc_target": 2.0e6})])
@pytest.mark.parametrize("change_db, leaves", [(0.95, False), (1.05, True), (-1.05, True)])
def test_benches_judge_the_dc_gain_at_each_step(root, tmp_path, netlist, deck, at, change_db, leaves, design):
    # the gain cells, each at a share of a filter cell's gm, move the DC gain from -6.02 dB by change_db, against the
    # 1 dB window
    share = (10 ** (change_db / 20) - 1) / design.gain_cells
    figures, log = bench(root, tmp_path, netlist, deck, at=at, gain_share=share)
    print(f"{deck}: DC gain moved {change_db:+g} dB: figures {sorted(figures)}")
    assert ("vtune_v" in figures) is not leaves


def test_tune_bench_finds_the_hand_calculated_vtune(root, tmp_path, netlist, synthesis, design):
    # the -3 dB frequency is proportional to gm, so fc_target needs gm_tuned fc_target / f_3dB
    target = 2.0e6
    gm = synthesis.gm_tuned * target / synth.model_cutoff(synthesis.rounded)
    figures, _ = bench(root, tmp_path, netlist, "tune.sp", at={"fc_target": target})
    print(f"vtune {figures['vtune_v']:.5f} V, hand {hand_vtune(gm):.5f} V")
    assert figures["vtune_v"] == pytest.approx(hand_vtune(gm), abs=2e-4)


def test_tune_bench_quotes_both_ends_when_the_target_is_not_bracketed(root, tmp_path, netlist, synthesis):
    # gm at most 41 uS: the cutoff scales with gm from gm_tuned at the synthesis' -3 dB frequency
    target = 3.0e6
    figures, _ = bench(root, tmp_path, netlist, "tune.sp", at={"fc_target": target}, gm_top=40e-6)
    per_siemens = synthesis.cutoff_hz / synthesis.gm_tuned
    low, high = (per_siemens * stand_in_gm(vtune, 40e-6) / 1e6 for vtune in (0.0, 1.8))
    print(f"figures {figures}; hand {low:.5f} MHz at 0 V and {high:.5f} MHz at 1.8 V")
    assert "vtune_v" not in figures
    assert figures["fc_at_0v_mhz"] == pytest.approx(low, rel=2e-3)
    assert figures["fc_at_1v8_mhz"] == pytest.approx(high, rel=2e-3)


@pytest.mark.parametrize("step, leaves", [(0.045, False), (0.055, True)])
def test_tune_bench_judges_the_output_common_mode_at_each_step(root, tmp_path, netlist, step, leaves):
    figures, _ = bench(root, tmp_path, netlist, "tune.sp", at={"fc_target": 2.0e6}, mode_step=step, mode_from=0.6)
    print(f"common mode moved {step * 1e3:g} mV: figures {sorted(figures)}")
    assert ("vtune_v" in figures) is not leaves


def test_garbled_deck_output_fails_the_run(root, tmp_path, netlist):
    from rotaxa.ngspice import SimulationError
    with pytest.raises(SimulationError):
        bench(root, tmp_path, netlist.replace("gm_ota", "gm_otx", 1), "ac.sp")


def test_mc_deck_runs_the_ac_search(root):
    # the mc deck is the ac deck with the limits read in and hold printed in place of the figures
    ac = (root / "benches" / "ac.sp").read_text()
    mc = (root / "benches" / "mc.sp").read_text().replace('echo "mc: ', 'echo "ac: ')

    def search(text):
        start = text.index("\nop\n")
        lines = text[start: text.index("\nif const.failed = 0\n", start)].splitlines()
        return [line for line in lines if line.strip() and not line.startswith("*")
                and "ripple_max" not in line and "atten_min" not in line]

    assert search(mc) == search(ac)


@pytest.mark.parametrize("change, expected", [
    ({}, 1),
    ({"output_conductance": 5.6e-7, "gm_floor": 30e-6, "gm_top": 40e-6}, 0),   # ripple 1.52 dB
    ({"gm_top": 40e-6}, 0),                                                     # not bracketed
    ({"mode_step": 0.055, "mode_from": 0.6}, 0),                                # leaves the mode
])
def test_mc_bench_holds_only_where_both_limits_hold(root, tmp_path, netlist, change, expected):
    figures, log = bench(root, tmp_path, netlist, "mc.sp", **change)
    print(f"{change}: hold {figures.get('hold')}")
    assert figures["hold"] == expected
    assert "mc: done" in log


@pytest.mark.parametrize("limit, offset, expected", [
    ("ripple_max", -0.001, 0), ("ripple_max", 0.001, 1), ("atten_min", 0.001, 0), ("atten_min", -0.001, 1)])
def test_mc_bench_limits_just_past_the_figures(root, tmp_path, netlist, synthesis, limit, offset, expected):
    # limits 1 mdB either side of the stand-in's own figures, which the ac bench reads within 0.01 dB of the model
    ac, _ = bench(root, tmp_path, netlist, "ac.sp")
    figure = ac["ripple_db"] if limit == "ripple_max" else ac["atten_db"]
    figures, _ = bench(root, tmp_path, netlist, "mc.sp", at={limit: figure + offset})
    print(f"{limit} {figure + offset:.6f} against {figure:.6f}: hold {figures['hold']}")
    assert figures["hold"] == expected


@pytest.mark.parametrize("change_db", [0.0, 1.05, -1.05])
def test_tune_bench_reads_the_dc_gain_at_vtune_0v3(root, tmp_path, netlist, design, change_db):
    # the gain cells at a share of a filter cell's gm each move the DC gain by 20 log10(1 + cells x share)
    share = (10 ** (change_db / 20) - 1) / design.gain_cells
    figures, _ = bench(root, tmp_path, netlist, "tune.sp", at={"fc_target": 2.0e6}, gain_share=share)
    print(f"gain cells at {share:+.4f} of a cell each: {figures['dc_gain_0v3_db']:.4f} dB")
    assert figures["dc_gain_0v3_db"] == pytest.approx(-6.0206 + change_db, abs=0.01)
