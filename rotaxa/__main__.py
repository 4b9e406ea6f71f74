"""Rotaxa command line"""
import argparse
import json
import sys
import time
from pathlib import Path

from . import cells, element_table, layout, layout_rules, sizing, study, synth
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


def _sized(path):
    design = load_design(path)
    targets = sizing.load_targets(read_document(path), str(path))
    table = kit_data.load(design.kit)
    return design, table, sizing.size(table, targets)


def _size(arguments):
    started = time.monotonic()
    print(f"rotaxa size: {arguments.design}")
    _, table, result = _sized(arguments.design)
    for note in result.notes:
        print(f"  {note}")
    build = Path(arguments.build)
    (build / "size").mkdir(parents=True, exist_ok=True)
    (build / "size" / "sizing.json").write_text(json.dumps(sizing.summary(result), indent=2) + "\n")
    _, failures = cells.check(result, table, build, arguments.design, corners=("tt", "ss", "ff"))
    print(f"wrote {build / 'netlist'} and {build / 'size'} in {time.monotonic() - started:.1f} s")
    if failures:
        print(f"rotaxa size: {len(failures)} devices off their prediction or out of region", file=sys.stderr)
        return 1
    return 0


def _layout(arguments):
    _, _, result = _sized(arguments.design)
    for cell in (result.ota, result.bias):
        gds = layout.build_layout(cells.layout_description(cell), Path(arguments.build) / "layout")
        print(f"wrote {gds}")
    return 0


def _study(arguments, name, run, render):
    """Size the cells, run one study on their netlists and write its table"""
    _, _, result = _sized(arguments.design)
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
    _, _, result = _sized(arguments.design)
    messages = []
    for cell in (result.ota, result.bias):
        description = cells.layout_description(cell)
        gds = Path(arguments.build) / "layout" / f"{cell.name}.gds"
        found = layout_rules.check_rings(gds, cell.name) + layout_rules.check_pairs(description)
        print(f"layout rules: {cell.name}: " + ("rings and matched pairs hold" if not found else "; ".join(found)))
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
    ("layout", "lay out gm_ota and gm_bias with Magic", _layout, False, True),
    ("layout-rules", "check guard rings and common-centroid pairs", _layout_rules, False, True),
    ("sweep", "sweep vtune over the corners and crossings, outside CI", _sweep, True, True),
    ("reference-study", "compare the bias reference's spread with a candidate", _reference_study, True, True),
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
            kit_data.KitError) as error:
        print(f"rotaxa: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
