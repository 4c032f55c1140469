"""Command line of the Railda sizing tool."""

import argparse
import sys

from railda.kit import KitError
from railda.spiral import SpiralError


def _spirals(arguments):
    from railda.layout.spirals import write_spiral
    from railda.spiral import load_library

    for spiral in load_library(arguments.library):
        gds, schematic = write_spiral(spiral, arguments.out)
        print(f"wrote {gds} and {schematic}")


def _spiral_table(arguments):
    from railda import report

    text = report.spiral_table(arguments.library, arguments.report, arguments.run_name)
    if arguments.out:
        with open(arguments.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


def _spiral_fixture(arguments):
    from railda import report

    text = report.spiral_capacitance_fixture(arguments.library, arguments.report)
    with open(arguments.out, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="railda", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    spirals = commands.add_parser("spirals", help="draw the spiral library and its schematics")
    spirals.add_argument("--library", default="designs/spirals.yaml")
    spirals.add_argument("--out", default="build/spirals")
    spirals.set_defaults(handler=_spirals)

    table = commands.add_parser("spiral-table", help="write the spiral datasheet table")
    table.add_argument("--library", default="designs/spirals.yaml")
    table.add_argument("--report", default="build/signoff/da/report.json")
    table.add_argument("--run", required=True, dest="run_name", help="name of the run that made the report")
    table.add_argument("--out")
    table.set_defaults(handler=_spiral_table)

    fixture = commands.add_parser("spiral-fixture", help="copy the spirals' extracted capacitance to a fixture")
    fixture.add_argument("--library", default="designs/spirals.yaml")
    fixture.add_argument("--report", default="build/signoff/da/report.json")
    fixture.add_argument("--out", default="tests/fixtures/spiral_pex.json")
    fixture.set_defaults(handler=_spiral_fixture)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (SpiralError, KitError, ValueError, OSError) as error:
        print(f"railda: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
