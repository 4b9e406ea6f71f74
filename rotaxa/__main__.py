"""Rotaxa command line"""
import argparse
import sys
import time
from pathlib import Path

from . import element_table, synth
from .prototype import elliptic_prototype, synthesise_ladder
from .figures import MeasurementError
from .ngspice import SimulationError
from .spec import SpecError, load_design


def _synth(arguments):
    started = time.monotonic()
    design = load_design(arguments.design)
    folder = Path(arguments.build) / "synth" / design.name
    print(f"rotaxa synth: {arguments.design}")
    _, _, met = synth.run(design, folder, arguments.design)
    print(f"ideal AC run: {'all four figures met' if met else 'FIGURES MISSED'} "
          f"({time.monotonic() - started:.1f} s)")
    return 0 if met else 1


def _element_table(arguments):
    design = load_design(arguments.design)
    prototype = elliptic_prototype(design.order, design.ripple_db, design.stopband_ratio)
    rows = element_table.compare(synthesise_ladder(prototype))
    generator = f"python3 -m rotaxa element-table {arguments.design} {arguments.output}"
    text = element_table.render(rows, prototype.stopband_db, generator=generator)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotaxa")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("synth", help="synthesise the ladder and run the ideal AC sweep")
    command.add_argument("design")
    command.add_argument("--build", default="build")
    command.set_defaults(handler=_synth)
    command = commands.add_parser("element-table", help="write the comparison with the published table")
    command.add_argument("design")
    command.add_argument("output")
    command.set_defaults(handler=_element_table)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except SpecError as error:
        print(f"rotaxa: error: {error}", file=sys.stderr)
        return 2
    except (SimulationError, MeasurementError) as error:
        print(f"rotaxa: simulation failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
