"""Rotaxa command line"""
import argparse
import dataclasses
import hashlib
import json
import sys
import time
from pathlib import Path

from . import cap_array, cells, element_table, filter_netlist, layout, layout_rules, sizing, study, synth, tuning
from .kits import characterise as kit_data
from .prototype import elliptic_prototype, synthesise_ladder
from .figures import MeasurementError
from .ngspice import SimulationError
from .spec import SpecError, load_design, read_document


def _synth(arguments):
    started = time.monotonic()
    design = load_design(arguments.design)
    folder = Path(arguments.build) / "synth" / design.name
    print(f"rotaxa synth: {arguments.design}")
    _, _, met = synth.run(design, folder, arguments.design)
    print(f"ideal AC run: {'all four figures met' if met else 'FIGURES MISSED'} "
          f"({time.monotonic() - started:.1f} s)")
    return 0 if met else 1


def _calibration_key(design, targets):
    """What the reference calibration depends on: the targets, the kit's device table and the sizing code"""
    digest = hashlib.sha256()
    for path in (kit_data.table_path(design.kit), Path(sizing.__file__), Path(cells.__file__)):
        digest.update(path.read_bytes())
    return {"kit": design.kit, "targets": dataclasses.asdict(targets), "inputs": digest.hexdigest()}


def _sized(path, build="build", log=print):
    """The sizing with its reference calibrated by operating-point runs, reused from build/size when current"""
    design = load_design(path)
    targets = sizing.load_targets(read_document(path), str(path))
    table = kit_data.load(design.kit)
    cache = Path(build) / "size" / "reference.json"
    key = _calibration_key(design, targets)
    if cache.is_file():
        stored = json.loads(cache.read_text())
        if stored.get("key") == key:
            return design, table, sizing.size(table, targets, stored["scale"], stored["currents"], stored["gates"])
    result = cells.calibrate(table, targets, build, str(path), log)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "scale": result.reference_scale, "currents": result.reference_current,
                                 "gates": result.reference_gate}, indent=2) + "\n")
    return design, table, result


def _size(arguments):
    started = time.monotonic()
    print(f"rotaxa size: {arguments.design}")
    _, table, result = _sized(arguments.design, arguments.build)
    for note in result.notes:
        print(f"  {note}")
    build = Path(arguments.build)
    (build / "size").mkdir(parents=True, exist_ok=True)
    (build / "size" / "sizing.json").write_text(json.dumps(sizing.summary(result), indent=2) + "\n")
    netlists, failures = cells.check(result, table, build, arguments.design, corners=("tt", "ss", "ff"))
    _tuning_figures(arguments.design, result, netlists, build)
    print(f"wrote {build / 'netlist'} and {build / 'size'} in {time.monotonic() - started:.1f} s")
    if failures:
        print(f"rotaxa size: {len(failures)} devices off their prediction or out of region", file=sys.stderr)
        return 1
    return 0


def tuning_rows(design_path, result, netlists, build):
    """gm at the ends of the control range that the specification's tuning rows need, or None without a table"""
    design = load_design(design_path)
    limits = Path("signoff") / f"{design.name}.limits.toml"
    if not limits.is_file():
        return None
    synthesis = synth.synthesise(design, log=lambda *_: None)
    c_in, c_out, g_out = tuning.measure_cell_capacitance(netlists, Path(build) / "size" / "capacitance",
                                                          result.vtune_tuned)
    cells_at_nodes = tuning.cell_node_capacitance(design.order, c_in, c_out, design.gain_cells)
    figures = tuning.tuning_figures(synthesis, limits, tuning.mim_corners(design.kit), cells_at_nodes)
    figures.update({"c_in_f": c_in, "c_out_f": c_out, "g_out_s": g_out, "vtune_v": result.vtune_tuned,
                    "limits": str(limits)})
    return figures


def _tuning_figures(design_path, result, netlists, build):
    figures = tuning_rows(design_path, result, netlists, build)
    if figures is None:
        print("  no specification table for this design, so no tuning figures")
        return
    print(f"  cell capacitance at vtune {figures['vtune_v']:.3f} V: input {figures['c_in_f'] * 1e15:.2f} fF, "
          f"output {figures['c_out_f'] * 1e15:.2f} fF")
    print(f"  gm_tune_floor: {figures['gm_floor_s'] * 1e6:.2f} uS puts the -3 dB point at "
          f"{figures['floor_target_hz'] / 1e6:g} MHz at {figures['floor_corner']}")
    print(f"  gm_tune_ceiling: {figures['gm_ceiling_s'] * 1e6:.2f} uS puts it at "
          f"{figures['ceiling_target_hz'] / 1e6:g} MHz at {figures['ceiling_corner']}")
    (Path(build) / "size" / "tuning.json").write_text(json.dumps(figures, indent=2) + "\n")


def _synthesis_output(arguments):
    """The design and the path of its synthesis output in the build folder"""
    design = load_design(arguments.design)
    return design, Path(arguments.build) / "synth" / design.name / "synth.json"


def _netlist(arguments):
    """The filter's transistor-level netlist from the synthesis output"""
    _, synthesis = _synthesis_output(arguments)
    path = filter_netlist.write(synthesis, Path(arguments.build) / "netlist", arguments.design)
    print(f"wrote {path}")
    return 0


def _caps(arguments):
    """The capacitor block's schematic and its layout, drawn by Magic"""
    _, synthesis = _synthesis_output(arguments)
    spice, gds, plan = cap_array.build(synthesis, arguments.design, Path(arguments.build) / "netlist",
                                       Path(arguments.build) / "layout")
    dummies = sum(unit.dummy for unit in plan.units)
    print(f"{plan.name}: {len(plan.units) - dummies} units and {dummies} dummies on {plan.rows} rows of "
          f"{plan.columns}, {plan.width / 1000:.2f} um x {plan.height / 1000:.2f} um")
    print(f"wrote {spice}")
    print(f"wrote {gds}")
    return 0


def _caps_picture(arguments):
    """The capacitor block's floor plan, rendered from its GDS by KLayout"""
    block = filter_netlist.capacitor_block(load_design(arguments.design).name)
    gds = Path(arguments.build) / "layout" / f"{block}.gds"
    cap_array.picture(gds, arguments.output, block)
    print(f"wrote {arguments.output}")
    return 0


def _layout(arguments):
    _, _, result = _sized(arguments.design, arguments.build)
    for cell in (result.ota, result.bias, sizing.cmfb_cut(result.ota)):
        gds = layout.build_layout(cells.layout_description(cell), Path(arguments.build) / "layout")
        print(f"wrote {gds}")
    return 0


def _study(arguments, name, run, render):
    """Size the cells, run one study on their netlists and write its table"""
    _, _, result = _sized(arguments.design, arguments.build)
    netlists = cells.write_netlists(result, Path(arguments.build) / "netlist", arguments.design)
    print(f"rotaxa {name}: {arguments.design}")
    results = run(result, netlists, arguments.build)
    command = f"python3 -m rotaxa {name} {arguments.design} {arguments.output}"
    Path(arguments.output).write_text(render(results, command))
    print(f"wrote {arguments.output}")
    return 0


def _sweep(arguments):
    return _study(arguments, "sweep", lambda result, netlists, build: study.sweep(netlists, build), study.render)


def _reference_study(arguments):
    return _study(arguments, "reference-study", study.reference_spread, study.render_reference)


def _layout_rules(arguments):
    _, _, result = _sized(arguments.design, arguments.build)
    messages = []
    for cell in (result.ota, result.bias):
        description = cells.layout_description(cell)
        gds = Path(arguments.build) / "layout" / f"{cell.name}.gds"
        found = layout_rules.check_rings(gds, cell.name) + layout_rules.check_pairs(description)
        print(f"layout rules: {cell.name}: " + ("rings and matched pairs hold" if not found else "; ".join(found)))
        messages += found
    design, synthesis = _synthesis_output(arguments)
    document = filter_netlist.read_synthesis(synthesis)
    capacitors = filter_netlist.capacitors(document, synthesis)
    block = filter_netlist.capacitor_block(design.name)
    gds = Path(arguments.build) / "layout" / f"{block}.gds"
    units = layout_rules.read_units(gds, block)
    found = layout_rules.check_arrays(units, cap_array.expected_units(capacitors), cap_array.DUMMY_NET,
                                      cap_array.side_nm(document))
    print(f"layout rules: {block}: " + (f"{len(units)} units of one size, unit counts, interleaved halves "
                                                "and the dummy ring hold" if not found else "; ".join(found)))
    messages += found
    return 1 if messages else 0


def _element_table(arguments):
    design = load_design(arguments.design)
    prototype = elliptic_prototype(design.order, design.ripple_db, design.stopband_ratio)
    generator = f"python3 -m rotaxa element-table {arguments.design} {arguments.output}"
    if element_table.describes(design):
        rows = element_table.compare(synthesise_ladder(prototype))
        text = element_table.render(rows, prototype.stopband_db, generator=generator)
    else:
        print(f"rotaxa element-table: no published table is known for {arguments.design}, so there is "
              "nothing to compare its ladder with")
        text = element_table.render_unpublished(design, prototype.stopband_db, generator)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


# name, help, handler, whether it writes an output file, whether it builds
COMMANDS = [
    ("synth", "synthesise the ladder and run the ideal AC sweep", _synth, False, True),
    ("size", "size gm_ota and gm_bias and check their operating point", _size, False, True),
    ("netlist", "write the filter's transistor-level netlist from the synthesis", _netlist, False, True),
    ("layout", "lay out gm_ota and gm_bias with Magic", _layout, False, True),
    ("caps", "write the capacitor block lpf5_caps and draw it with Magic", _caps, False, True),
    ("caps-picture", "render the capacitor block's floor plan from its GDS", _caps_picture, True, True),
    ("layout-rules", "check guard rings, common-centroid pairs and the capacitor arrays", _layout_rules, False, True),
    ("sweep", "sweep vtune over the corners and crossings, outside CI", _sweep, True, True),
    ("reference-study", "report the bias reference's spread over the corners and crossings", _reference_study, True, True),
    ("element-table", "write the comparison with the published table", _element_table, True, False),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotaxa")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text, handler, writes, builds in COMMANDS:
        command = commands.add_parser(name, help=text)
        command.add_argument("design")
        if writes:
            command.add_argument("output")
        if builds:
            command.add_argument("--build", default="build")
        command.set_defaults(handler=handler)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except SpecError as error:
        print(f"rotaxa: error: {error}", file=sys.stderr)
        return 2
    except (SimulationError, MeasurementError, layout.LayoutError, layout_rules.RuleError,
            kit_data.KitError, tuning.TuningError, filter_netlist.NetlistError, cap_array.ArrayError) as error:
        print(f"rotaxa: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
