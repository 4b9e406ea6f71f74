"""Ladder synthesis from the filter specification"""
import json
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import element_table, figures, netlist, ngspice
from .capacitors import CapacitorError, choose_unit
from .ladder import cell_node_capacitance, from_ladder, response
from .prototype import SynthesisError, elliptic_prototype, ladder_elements, synthesise_ladder
from .spec import SpecError, ordinal

SWEEP_END_HZ = 100e6
PASSBAND_GAIN_DB = 20 * math.log10(0.5)
CUTOFF_TOLERANCE = 0.002
GAIN_TOLERANCE_DB = 0.05
ERROR_POINTS = 7
# a figure this close to its limit counts as on it, because the unrounded ladder's ripple equals the
# prototype's by construction and the model and ngspice differ from it by less
TIE_DB = 1e-4


@dataclass
class Synthesis:
    design: object
    prototype: object
    ladder: object
    design_edge_hz: float
    ideal: object
    cutoff_hz: float
    capacitors: object
    sizes_tried: int
    gm_tuned: float
    replica_unity_hz: float
    nominal: dict
    worst_ripple_db: float
    worst_attenuation_db: float
    comparison: list

    @property
    def rounded(self):
        return self.capacitors.circuit(self.gm_tuned)


def model_figures(circuit, design):
    """Figures of the nodal model on grids at least as fine as the ideal AC run"""
    f_pass, f_stop = design.edge_hz, design.stopband_hz
    passband = np.linspace(1.0, f_pass, 5001)
    transition = np.linspace(f_pass, f_stop, 2501)[1:]
    stopband = np.geomspace(f_stop, SWEEP_END_HZ, 2001)
    frequencies = np.concatenate([passband, transition, stopband[1:]])
    gain = figures.gain_db(response(circuit, frequencies))
    result = {
        "ripple_db": figures.ripple_db(frequencies, gain, f_pass),
        "atten_db": figures.attenuation_db(frequencies, gain, f_pass, f_stop, SWEEP_END_HZ),
        "passband_gain_db": figures.passband_gain_db(frequencies, gain),
    }
    result["cutoff_hz"] = model_cutoff(circuit, frequencies, gain)
    return result


def model_cutoff(circuit, frequencies=None, gain=None):
    """Half-power frequency of the model, refined between grid points"""
    if frequencies is None:
        frequencies = np.geomspace(1.0, SWEEP_END_HZ, 4001)
        gain = figures.gain_db(response(circuit, frequencies))
    coarse = figures.cutoff_hz(frequencies, gain)
    level = gain[0] - figures.HALF_POWER_DB
    index = int(np.searchsorted(frequencies, coarse))
    low, high = frequencies[max(index - 1, 0)], frequencies[min(index, len(frequencies) - 1)]
    if low == high:
        return coarse
    return brentq(lambda f: figures.gain_db(response(circuit, [f]))[0] - level, low, high, xtol=1e-3)


def _worst_over_error(circuit, design, stop_early=True):
    """Worst ripple and attenuation for cutoff errors within the tolerance, ends first"""
    delta = design.cutoff_error
    errors = [-delta, delta] + list(np.linspace(-delta, delta, ERROR_POINTS)[1:-1])
    ripple, attenuation = -np.inf, np.inf
    for error in errors:
        result = model_figures(circuit.scaled(1 + error), design)
        ripple = max(ripple, result["ripple_db"])
        attenuation = min(attenuation, result["atten_db"])
        if stop_early and (ripple > design.tolerance_ripple_db + TIE_DB
                           or attenuation < design.tolerance_attenuation_db - TIE_DB):
            break
    return ripple, attenuation


def digits(value, limit):
    """Decimals enough to show on which side of its limit a figure lies"""
    for places in range(3, 9):
        if f"{value:.{places}f}" != f"{limit:.{places}f}":
            return places
    return 9


def _figure(value, limit, unit="dB"):
    places = digits(value, limit)
    return f"{value:.{places}f} {unit}", f"{limit:.{places}f} {unit}"


def failed_checks(nominal, worst, design):
    """The checks of a ladder that miss their limits, each as a phrase with its figure and limit"""
    ripple, attenuation = worst
    error = f"for a cutoff error within +/-{design.cutoff_error:.1%}"
    checks = [
        ("nominal ripple", nominal["ripple_db"], design.ripple_db, "max"),
        ("nominal attenuation", nominal["atten_db"], design.attenuation_db, "min"),
        (f"worst ripple {error}", ripple, design.tolerance_ripple_db, "max"),
        (f"worst attenuation {error}", attenuation, design.tolerance_attenuation_db, "min"),
    ]
    failed = []
    for name, value, limit, sense in checks:
        if sense == "max" and value > limit + TIE_DB:
            figure, bound = _figure(value, limit)
            failed.append(f"{name} {figure} is above its limit of {bound}")
        elif sense == "min" and value < limit - TIE_DB:
            figure, bound = _figure(value, limit)
            failed.append(f"{name} {figure} is below its limit of {bound}")
    return failed


def synthesise(design, log=print):
    """Every number of the synthesis; raises SpecError before anything is written"""
    highest = SWEEP_END_HZ / 10
    if design.stopband_hz > highest:
        raise SpecError(f"the stopband edge, {design.stopband_hz / 1e6:g} MHz, is above its limit of "
                        f"{highest / 1e6:g} MHz, a decade below the {SWEEP_END_HZ / 1e6:g} MHz end of the AC sweeps")
    try:
        prototype = elliptic_prototype(design.order, design.ripple_db, design.stopband_ratio)
    except SynthesisError as error:
        raise SpecError(str(error)) from None
    if prototype.stopband_db < design.attenuation_db:
        reached, limit = _figure(prototype.stopband_db, design.attenuation_db)
        raise SpecError(
            f"no {ordinal(design.order)}-order elliptic low-pass with {design.ripple_db:g} dB ripple reaches "
            f"{limit} at a stopband ratio of {design.stopband_ratio:g} (its minimum stopband attenuation "
            f"is {reached})")
    log(f"prototype: order {design.order}, {design.ripple_db:g} dB ripple, stopband ratio "
        f"{design.stopband_ratio:g}")
    if element_table.describes(design):
        published = element_table.load_published()["stopband_db"]
        log(f"  minimum stopband attenuation {prototype.stopband_db:.3f} dB (published K_S {published} dB)")
    else:
        log(f"  minimum stopband attenuation {prototype.stopband_db:.3f} dB (no published figure is known "
            "for this design)")
    try:
        ladder = synthesise_ladder(prototype)
    except SynthesisError as error:
        raise SpecError(str(error)) from None
    log("ladder, normalised to 1 ohm and 1 rad/s: " + ", ".join(
        f"{name} {value:.6f}" for name, value in ladder_elements(ladder).items()))

    # design edge and the ideal capacitances
    design_edge = design.edge_hz * (1 + design.cutoff_error)
    ideal = from_ladder(ladder, design.resistance_ohm, design_edge)
    cutoff = model_cutoff(ideal)
    log(f"design edge: delta {design.cutoff_error:.1%}, edge {design_edge / 1e6:.4f} MHz, "
        f"-3 dB at {cutoff / 1e6:.4f} MHz ({cutoff / design_edge:.4f} times the edge)")
    failed = failed_checks(model_figures(ideal, design), _worst_over_error(ideal, design, stop_early=False),
                           design)
    if failed:
        raise SpecError("the unrounded ladder misses: " + "; ".join(failed))

    # replica integrator: unity gain at the design edge
    replica_farad = 1 / (2 * math.pi * design_edge * design.resistance_ohm)

    # the cells' own capacitance, which the MIM units need not supply
    cells = cell_node_capacitance(design.order, design.cell_input_f, design.cell_output_f, design.gain_cells)
    for k, farad in cells.items():
        if farad >= ideal.node[k]:
            raise SpecError(f"the cells put {farad * 1e15:.1f} fF on node {k}, at least its whole "
                            f"{ideal.node[k] * 1e15:.1f} fF, so no capacitor is left to build there")
    if design.cell_output_f >= replica_farad:
        raise SpecError(f"the replica cell's output capacitance, {design.cell_output_f * 1e15:.1f} fF, is at least "
                        f"the replica's whole {replica_farad * 1e15:.1f} fF")

    failures = {}

    def misses(capacitors):
        if capacitors.side_um not in failures:
            circuit = capacitors.circuit(design.gm_s)
            circuit = circuit.scaled(cutoff / model_cutoff(circuit))
            nominal = model_figures(circuit, design)
            failed = failed_checks(nominal, (-np.inf, np.inf), design)
            failures[capacitors.side_um] = failed or failed_checks(nominal, _worst_over_error(circuit, design),
                                                                   design)
        return failures[capacitors.side_um]

    def explain(sets):
        nearest = min(sets, key=lambda c: len(misses(c)))
        return f"the {nearest.side_um:.2f} um unit, which misses fewest checks, has " + "; ".join(misses(nearest))

    try:
        capacitors, tried = choose_unit(ideal, replica_farad, design.mim, lambda c: not misses(c), explain,
                                        cells, design.cell_output_f)
    except CapacitorError as error:
        raise SpecError(str(error)) from None
    gm_tuned = design.gm_s * cutoff / model_cutoff(capacitors.circuit(design.gm_s))
    rounded = capacitors.circuit(gm_tuned)
    nominal = model_figures(rounded, design)
    worst = _worst_over_error(rounded, design, stop_early=False)
    replica_unity = gm_tuned / (2 * math.pi * capacitors.replica_total_farad)
    comparison = element_table.compare(ladder) if element_table.describes(design) else None
    return Synthesis(design, prototype, ladder, design_edge, ideal, cutoff, capacitors, tried,
                     gm_tuned, replica_unity, nominal, worst[0], worst[1], comparison)


def _side(value, limit, sense, unit="dB"):
    """A figure, how far it lies from its limit and on which side"""
    figure, bound = _figure(value, limit, unit)
    places = digits(value, limit)
    gap = f"{abs(value - limit):.{places}f} {unit}"
    if value == limit:
        return f"{figure}, on its limit"
    inside = value < limit if sense == "max" else value > limit
    side = ("under" if sense == "max" else "over") if inside else ("above" if sense == "max" else "below")
    tie = "" if inside else f", within the {TIE_DB:g} dB tie tolerance"
    return f"{figure}, {gap} {side} {bound}{tie}"


def report_capacitors(synthesis, log=print):
    design, capacitors = synthesis.design, synthesis.capacitors
    log(f"capacitor unit: {capacitors.side_um:.2f} um square {design.mim.device}, "
        f"{capacitors.unit_farad * 1e15:.1f} fF, {capacitors.pitch_um:.2f} um pitch; "
        f"{capacitors.units} units, {capacitors.area_um2:,.0f} um2 "
        f"(the least area that keeps the figures; {synthesis.sizes_tried} "
        f"size{'' if synthesis.sizes_tried == 1 else 's'} tried, smallest area first)")
    log(f"tolerance left for cutoff errors within +/-{design.cutoff_error:.1%}: "
        f"ripple {_side(synthesis.worst_ripple_db, design.tolerance_ripple_db, 'max')}; "
        f"attenuation {_side(synthesis.worst_attenuation_db, design.tolerance_attenuation_db, 'min')}")
    log(f"at the nominal cutoff: ripple {_side(synthesis.nominal['ripple_db'], design.ripple_db, 'max')}; "
        f"attenuation {_side(synthesis.nominal['atten_db'], design.attenuation_db, 'min')}")
    log(f"transconductors tuned to gm = {synthesis.gm_tuned * 1e6:.3f} uS for a -3 dB frequency "
        f"of {synthesis.cutoff_hz / 1e6:.4f} MHz")
    if design.cells_measured_by:
        log(f"cells' own capacitance: {design.cell_input_f * 1e15:.2f} fF at the input and "
            f"{design.cell_output_f * 1e15:.2f} fF at the output of each, measured by {design.cells_measured_by}")
    else:
        log("cells' own capacitance: not measured, so the MIM units carry every node")
    log("fully differential capacitor set (MIM, then the cells' share, against the ideal total):")
    for row in capacitor_rows(synthesis):
        log(f"  {row['name']:<5} {row['kind']:<9} {row['between']:<24} {row['units']:>3} units "
            f"{row['farad'] * 1e12:7.3f} pF + {row['cells'] * 1e15:5.1f} fF  (ideal {row['ideal'] * 1e12:.3f} pF)")
    log(f"  replica unity-gain target {synthesis.replica_unity_hz / 1e6:.4f} MHz")


def capacitor_rows(synthesis):
    capacitors, ideal = synthesis.capacitors, synthesis.ideal
    order = ideal.order
    rows = []
    for k in sorted(capacitors.node_units):
        units = capacitors.node_units[k]
        rows.append({"name": netlist.node_name(k), "kind": "floating",
                     "between": f"{netlist.net(k, 'p', order)}-{netlist.net(k, 'n', order)}", "units": units,
                     "farad": units * capacitors.unit_farad, "cells": capacitors.cell_node_farad.get(k, 0.0),
                     "ideal": ideal.node[k]})
    for key in sorted(capacitors.bridge_units):
        units = capacitors.bridge_units[key]
        rows.append({"name": "2" + netlist.bridge_name(key), "kind": "bridging",
                     "between": f"{netlist.net(key[0], 'p', order)}-{netlist.net(key[1], 'p', order)}, "
                                f"{netlist.net(key[0], 'n', order)}-{netlist.net(key[1], 'n', order)}",
                     "units": units, "farad": units * capacitors.unit_farad, "cells": 0.0,
                     "ideal": 2 * ideal.bridge[key]})
    rows.append({"name": "C_rep", "kind": "floating", "between": "rep_outp-rep_outn",
                 "units": capacitors.replica_units, "farad": capacitors.replica_farad,
                 "cells": capacitors.replica_cell_farad,
                 "ideal": 1 / (2 * math.pi * synthesis.design_edge_hz * synthesis.design.resistance_ohm)})
    return rows


def report_comparison(synthesis, log=print):
    if synthesis.comparison is None:
        log("element table: no published table is known for this design, so there is nothing to compare")
        return
    disagreeing = [row for row in synthesis.comparison if not row.agrees]
    log(f"element table: {len(disagreeing)} of {len(synthesis.comparison)} entries disagree with "
        "the published Table 2 (listed, never adjusted):")
    for row in disagreeing:
        other = element_table.reading(row)
        log(f"  {element_table.STAGES[row.stage]:<28} {row.element:<4} published {row.printed} {row.unit}, "
            f"Rotaxa {row.computed / element_table.SCALE[row.unit]:.6g} {row.unit} "
            f"({element_table._percent(row.relative)}{'; read as ' + other if other else ''}); "
            f"{element_table.KINDS[row.kind]}")


def summary(synthesis):
    design, capacitors = synthesis.design, synthesis.capacitors
    return {
        "generator": "python3 -m rotaxa synth",
        "design": design.name,
        "prototype": {"order": design.order, "ripple_db": design.ripple_db,
                      "stopband_ratio": design.stopband_ratio,
                      "stopband_db": synthesis.prototype.stopband_db},
        "ladder": {"elements": ladder_elements(synthesis.ladder), "load": synthesis.ladder.load,
                   "zeros": synthesis.ladder.zero_frequencies},
        "edge_hz": design.edge_hz,
        "cutoff_error": design.cutoff_error,
        "design_edge_hz": synthesis.design_edge_hz,
        "cutoff_hz": synthesis.cutoff_hz,
        "gm_s": design.gm_s,
        "gm_tuned_s": synthesis.gm_tuned,
        "unit": {"device": design.mim.device, "side_um": capacitors.side_um,
                 "farad": capacitors.unit_farad, "pitch_um": capacitors.pitch_um,
                 "units": capacitors.units, "area_um2": capacitors.area_um2},
        "capacitors": capacitor_rows(synthesis),
        "replica": {"units": capacitors.replica_units, "farad": capacitors.replica_farad,
                    "cell_farad": capacitors.replica_cell_farad, "unity_gain_hz": synthesis.replica_unity_hz},
        "cells": {"input_capacitance_f": design.cell_input_f, "output_capacitance_f": design.cell_output_f,
                  "gain_cells": design.gain_cells,
                  "measured_by": design.cells_measured_by or "not measured; the MIM units carry every node"},
        "model": {"nominal": synthesis.nominal, "worst_ripple_db": synthesis.worst_ripple_db,
                  "worst_atten_db": synthesis.worst_attenuation_db},
    }


IDEAL_TOLERANCE = {"ripple_db": TIE_DB, "atten_db": TIE_DB}


def ideal_limits(synthesis):
    design = synthesis.design
    return {
        "ripple_db": (None, design.ripple_db),
        "atten_db": (design.attenuation_db, None),
        "cutoff_hz": (synthesis.cutoff_hz * (1 - CUTOFF_TOLERANCE), synthesis.cutoff_hz * (1 + CUTOFF_TOLERANCE)),
        "passband_gain_db": (PASSBAND_GAIN_DB - GAIN_TOLERANCE_DB, PASSBAND_GAIN_DB + GAIN_TOLERANCE_DB),
    }


def write_ideal(folder, name, circuit, source, f_pass, f_stop, pole_hz=0.0, output_conductance=0.0):
    """Ideal netlist and its AC deck in one run folder"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_name = f"{name}_ideal.spice"
    (folder / netlist_name).write_text(netlist.ideal_ladder(name, circuit, source, pole_hz,
                                                            output_conductance))
    deck = netlist.render("ideal_ac.sp.j2", name=name, netlist=netlist_name,
                          pass_points=int(round(f_pass / 1e3)) + 1, f_low=1, f_pass=f"{f_pass:.9g}",
                          transition_points=int(round((f_stop - f_pass) / 1e3)) + 1,
                          f_stop=f"{f_stop:.9g}", f_end=f"{SWEEP_END_HZ:.9g}")
    (folder / "ideal_ac.sp").write_text(deck)
    return folder / "ideal_ac.sp"


def measure_ideal(folder, f_pass, f_stop):
    """Figures of an ideal AC run from the files its deck wrote"""
    folder = Path(folder)
    sweeps = [figures.read_wrdata(folder / f"ac_{part}.txt")
              for part in ("pass", "transition", "stop")]
    frequencies, values = figures.join_sweeps(sweeps)
    gain = figures.gain_db(values)
    return {
        "ripple_db": figures.ripple_db(frequencies, gain, f_pass),
        "atten_db": figures.attenuation_db(frequencies, gain, f_pass, f_stop, SWEEP_END_HZ),
        "cutoff_hz": figures.cutoff_hz(frequencies, gain),
        "passband_gain_db": figures.passband_gain_db(frequencies, gain),
    }


def run_ideal(folder, name, circuit, source, f_pass, f_stop, pole_hz=0.0, output_conductance=0.0):
    deck = write_ideal(folder, name, circuit, source, f_pass, f_stop, pole_hz, output_conductance)
    for stale in Path(folder).glob("ac_*.txt"):
        stale.unlink()
    ngspice.run(deck, folder)
    return measure_ideal(folder, f_pass, f_stop)


def write(synthesis, folder, source):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "synth.json").write_text(json.dumps(summary(synthesis), indent=2, default=float) + "\n")
    generator = f"python3 -m rotaxa synth {source}"
    if synthesis.comparison is None:
        text = element_table.render_unpublished(synthesis.design, synthesis.prototype.stopband_db, generator)
    else:
        text = element_table.render(synthesis.comparison, synthesis.prototype.stopband_db, generator=generator)
    (folder / "element_table.md").write_text(text)
    name = synthesis.design.name
    (folder / f"{name}_ideal.spice").write_text(
        netlist.ideal_ladder(name, synthesis.rounded, source))


def run(design, folder, source, log=print):
    """Synthesise, write build/synth/NAME, run and judge the ideal AC sweep"""
    synthesis = synthesise(design, log)
    report_capacitors(synthesis, log)
    report_comparison(synthesis, log)
    write(synthesis, folder, source)
    log(f"wrote {folder}")
    log("ideal AC run in ngspice")
    measured = run_ideal(Path(folder) / "ac", design.name, synthesis.rounded, source,
                         design.edge_hz, design.stopband_hz)
    rows = figures.judge(measured, ideal_limits(synthesis), IDEAL_TOLERANCE)
    log(f"  ripple and attenuation within {TIE_DB:g} dB of their limits count as on them")
    for name, value, low, high, held in rows:
        places = max(digits(value, bound) for bound in (low, high) if bound is not None)
        bound = " and ".join(part for part in (
            f">= {low:.{places}f}" if low is not None else "",
            f"<= {high:.{places}f}" if high is not None else "") if part)
        log(f"  {name:<17} {value:.{places}f}  ({bound})  {'met' if held else 'MISSED'}")
    (Path(folder) / "ideal_ac.json").write_text(json.dumps(measured, indent=2) + "\n")
    return synthesis, measured, all(row[-1] for row in rows)
