"""Command line of the Railda sizing tool."""

import argparse
import sys
from pathlib import Path

from railda.kit import KitError
from railda.ngspice import NgspiceError
from railda.spiral import SpiralError


def _spirals(arguments):
    from railda.layout.spirals import write_spiral
    from railda.spiral import load_library

    for spiral in load_library(arguments.library):
        gds, schematic = write_spiral(spiral, arguments.out)
        print(f"wrote {gds} and {schematic}")


def _runs(arguments, *names):
    """The run names of a table, or marks for them when the table is checked rather than written."""
    from railda import tables

    if arguments.check:
        return [tables.RUN_MARK] * len(names)
    missing = [name for name in names if not getattr(arguments, name)]
    if missing:
        raise ValueError("name the run that made the figures: " +
                         ", ".join("--" + name.replace("_name", "").replace("_", "-") for name in missing))
    return [getattr(arguments, name) for name in names]


def _write_or_check(text, arguments):
    from railda import tables

    if arguments.check:
        tables.check_generated(text, arguments.check)
        print(f"{arguments.check}: as generated from this build")
    else:
        _write(text, arguments.out)


def _write(text, out):
    if out:
        with open(out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


def _spiral_table(arguments):
    from railda import report

    run_name, = _runs(arguments, "run_name")
    _write_or_check(report.spiral_table(arguments.library, arguments.report, run_name), arguments)


def _spiral_fixture(arguments):
    from railda import report

    _write(report.spiral_capacitance_fixture(arguments.library, arguments.report), arguments.out)


def _size(arguments):
    from railda import design

    design.size(arguments.specification, arguments.out, arguments.work)
    print(f"wrote {arguments.out}")


def _build(arguments):
    from railda import design

    built = design.build(arguments.sized, arguments.out)
    print(f"built {arguments.out}")
    for section in built["gate"] + built["drain"]:
        print(f"{section.line} section {section.index}: L {section.inductance_nh:.3f} nH, "
              f"C {section.capacitance_ff:.1f} fF, padding {section.padding_ff:.1f} fF, "
              f"cutoff {section.cutoff_hz / 1e9:.2f} GHz")
    for kind, least in built["least_diode_capacitance"].items():
        print(f"{kind} diodes: {least['capacitance_ff']:.2f} fF at {least['corner']}, the least corner")
    for name, value in built["figures"].items():
        print(f"linear.{name} = {value:.3f}")


def _check_lines(arguments):
    from railda import linecheck
    from railda.specification import read_specification

    r = read_specification(arguments.specification).r
    ratios, worst = linecheck.check(arguments.netlist, r)
    for index, ratio in enumerate(ratios, 1):
        print(f"section {index}: fc_d / fc_g = {ratio:.4f}")
    for node, (series, arm, capacitance) in linecheck.half_sections(arguments.netlist).items():
        print(f"half section at {node}: series {series * 1e9:.3f} nH, arm {arm * 1e9:.3f} nH "
              f"and {capacitance * 1e15:.1f} fF")
    print(f"cutoff ratio within {worst:.2%} of r = {r}")


def _check_ladder(arguments):
    from railda import laddercheck
    from railda.specification import read_specification

    split = read_specification(arguments.specification).esd_split
    areas = laddercheck.read_ladder(arguments.netlist)
    for index, (n, p) in enumerate(zip(areas["n"], areas["p"]), 1):
        print(f"section {index}: n diode {n:g} um2, p diode {p:g} um2")
    # the netlist and the layout are each judged, so that a fault in both is named in both
    problems = []
    try:
        laddercheck.check(arguments.netlist, split)
        print("diode areas fall from section 1" if split == "decreasing" else "diode areas equal in every section")
    except laddercheck.NetlistError as error:
        problems.append(str(error))
    if arguments.layout:
        try:
            laddercheck.check_layout(arguments.layout, split, areas)
            print(f"the diodes of {arguments.layout} follow the split with the netlist's areas")
        except laddercheck.NetlistError as error:
            problems.append(str(error))
    if problems:
        raise laddercheck.NetlistError("; ".join(problems))


def _draw_ladder(arguments):
    from railda.layout import ladder

    gds = ladder.draw(arguments.tcl, arguments.out)
    print(f"wrote {gds}")


def _compare_linear(arguments):
    from railda import corners
    from railda.report import pending_keys

    listed = pending_keys(arguments.pending)
    deviations = corners.compare(arguments.sized, arguments.build, arguments.work)
    misses = []
    for corner, (s21, s11) in deviations.items():
        key = f"miss:linear_{corner}"
        inside = s21 <= corners.S21_LIMIT_DB and s11 <= corners.S11_LIMIT_DB
        state = "within" if inside else (f"outside, listed as {key}" if key in listed else "outside")
        if not inside and key not in listed:
            misses.append(corner)
        print(f"{corner}: S21 {s21:.3f} dB, S11 {s11:.3f} dB from the sparam bench, {state}")
    if misses:
        raise ValueError(f"linear model outside {corners.S21_LIMIT_DB} dB on S21 or "
                         f"{corners.S11_LIMIT_DB} dB on S11 at {', '.join(misses)}")


def _compare_p1db(arguments):
    from railda import compression
    from railda.report import pending_keys

    post = arguments.post or f"build/signoff/da/spec/p1db/{arguments.corner}/post.log"
    print(compression.compare(post, arguments.corner, arguments.build, arguments.work,
                              pending_keys(arguments.pending), compression.bench_options(arguments.bench)))


def _core_table(arguments):
    from railda import report

    signoff_run, compare_run = _runs(arguments, "signoff_run", "compare_run")
    _write_or_check(report.core_tables(arguments.sized, arguments.parts, arguments.values, arguments.operating,
                                       arguments.p1db, arguments.limits, signoff_run, compare_run), arguments)


def _line_table(arguments):
    from railda import report

    run_name, = _runs(arguments, "run_name")
    _write_or_check(report.line_table(arguments.lines, run_name), arguments)


def _ladder_table(arguments):
    from railda.layout import ladder

    run_name, = _runs(arguments, "run_name")
    _write_or_check(ladder.current_table(arguments.tcl, run_name), arguments)


def _check_servo(arguments):
    from concurrent.futures import ThreadPoolExecutor

    from railda import design, ngspice, servocheck

    data, core = design.read_sized(arguments.sized)
    if core.feed != "servo":
        print(f"{arguments.sized}: the {core.feed} feed places no servo, so no operating point of one is judged")
        return
    corners = ngspice.read_corners(design.LIMITS)

    def one(corner):
        bench = servocheck.bench_state(Path(arguments.runs) / "sparam" / corner.name / "run.log")
        start = servocheck.startup_state(corner, arguments.build, servocheck.line_ohms(data, corner),
                                         Path(arguments.work) / corner.name)
        return corner.name, servocheck.compare(bench, start, core.cell_form == "complementary")

    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(pool.map(one, corners))
    failed = []
    for name, (problems, apart) in results:
        print(f"{name}: operating point within {apart * 1e3:.1f} mV of the start-up from 0 V"
              if not problems else f"{name}: " + "; ".join(problems))
        failed += [name] if problems else []
    if failed:
        raise ValueError(f"the servo's operating point is no start-up state at {', '.join(failed)}")


def _check_oxide(arguments):
    from railda import report

    lines, misses = report.oxide_check(arguments.library, arguments.report, arguments.pending)
    print("\n".join(lines))
    if misses:
        raise ValueError(f"oxide capacitance outside 25% of extraction: {', '.join(misses)}")


def _table_output(parser, out):
    """Where a generated table of doc/ goes, or the committed table it is checked against."""
    parser.add_argument("--out", default=out)
    parser.add_argument("--check", help="compare with this committed table instead of writing; the run names may differ")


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
    table.add_argument("--run", dest="run_name", help="name of the run that made the report")
    _table_output(table, None)
    table.set_defaults(handler=_spiral_table)

    fixture = commands.add_parser("spiral-fixture", help="copy the spirals' extracted capacitance to a fixture")
    fixture.add_argument("--library", default="designs/spirals.yaml")
    fixture.add_argument("--report", default="build/signoff/da/report.json")
    fixture.add_argument("--out", default="tests/fixtures/spiral_pex.json")
    fixture.set_defaults(handler=_spiral_fixture)

    sizing = commands.add_parser("size", help="choose diodes and spirals for a specification")
    sizing.add_argument("specification")
    sizing.add_argument("--out", required=True, help="sized design to write")
    sizing.add_argument("--work", default="build/size", help="folder for ngspice runs")
    sizing.set_defaults(handler=_size)

    building = commands.add_parser("build", help="padding, pi-models, line table and netlists")
    building.add_argument("sized")
    building.add_argument("--out", required=True, help="build folder")
    building.set_defaults(handler=_build)

    checking = commands.add_parser("check-lines", help="cutoff ratio of an emitted netlist against r")
    checking.add_argument("netlist")
    checking.add_argument("--specification", required=True)
    checking.set_defaults(handler=_check_lines)

    ladder = commands.add_parser("check-ladder", help="diode areas of an emitted esd_ladder against the split")
    ladder.add_argument("netlist")
    ladder.add_argument("--specification", required=True)
    ladder.add_argument("--layout", help="the ladder's Magic Tcl, whose diode areas must be the netlist's")
    ladder.set_defaults(handler=_check_ladder)

    drawing = commands.add_parser("draw-ladder", help="run Magic on the ladder's Tcl to write esd_ladder.gds")
    drawing.add_argument("tcl", help="the Tcl that railda build rendered")
    drawing.add_argument("--out", help="folder of the GDS (default: the Tcl's)")
    drawing.set_defaults(handler=_draw_ladder)

    comparing = commands.add_parser("compare-linear", help="linear model against the sparam bench at every corner")
    comparing.add_argument("--sized", default="designs/da.sized.yaml")
    comparing.add_argument("--build", default="build/da")
    comparing.add_argument("--work", default="build/compare")
    comparing.add_argument("--pending", default="signoff/pending")
    comparing.set_defaults(handler=_compare_linear)

    steady = commands.add_parser("compare-p1db", help="P1dB of the sign-off run's bench against a steady-state drive")
    steady.add_argument("--corner", default="tt")
    steady.add_argument("--post", help="the bench's post script output (default: the sign-off run's at the corner)")
    steady.add_argument("--build", default="build/da")
    steady.add_argument("--work", default="build/compare_p1db")
    steady.add_argument("--bench", default="benches/p1db.sp", help="the P1dB bench, for its simulator options")
    steady.add_argument("--pending", default="signoff/pending")
    steady.set_defaults(handler=_compare_p1db)

    core_table = commands.add_parser("core-table", help="write the core's device and corner tables")
    core_table.add_argument("--sized", default="designs/da.sized.yaml")
    core_table.add_argument("--parts", default="build/da/core_parts.yaml")
    core_table.add_argument("--values", default="build/signoff/da/spec/values.csv")
    core_table.add_argument("--operating", default="build/compare/figures.yaml")
    core_table.add_argument("--p1db", default="build/signoff/da/spec/p1db",
                            help="the p1db bench's folder of the sign-off run, one folder a corner")
    core_table.add_argument("--limits", default="signoff/da.limits.toml")
    core_table.add_argument("--signoff-run", help="name of the sign-off run")
    core_table.add_argument("--compare-run", help="name of the compare-linear run")
    _table_output(core_table, "doc/core_table.rst")
    core_table.set_defaults(handler=_core_table)

    lines = commands.add_parser("line-table", help="write the section table of a built design")
    lines.add_argument("--lines", default="build/da/lines.yaml")
    lines.add_argument("--run", dest="run_name", help="name of the run that made the table")
    _table_output(lines, "doc/line_table.rst")
    lines.set_defaults(handler=_line_table)

    currents = commands.add_parser("ladder-table", help="write the ladder's HBM current table")
    currents.add_argument("--tcl", default="build/da/esd_ladder.tcl")
    currents.add_argument("--run", dest="run_name", help="name of the run that made the table")
    _table_output(currents, "doc/esd_ladder_currents.rst")
    currents.set_defaults(handler=_ladder_table)

    servo = commands.add_parser("check-servo", help="a servo feed's operating point against a start-up from 0 V")
    servo.add_argument("--sized", default="designs/da.sized.yaml")
    servo.add_argument("--build", default="build/da")
    servo.add_argument("--runs", default="build/signoff/da/spec", help="the sign-off run's bench folders")
    servo.add_argument("--work", default="build/check_servo")
    servo.add_argument("--workers", type=int, default=2)
    servo.set_defaults(handler=_check_servo)

    oxide = commands.add_parser("check-oxide", help="pi-model oxide capacitance against a sign-off report")
    oxide.add_argument("--library", default="designs/spirals.yaml")
    oxide.add_argument("--report", default="build/signoff/da/report.json")
    oxide.add_argument("--pending", default="signoff/pending")
    oxide.set_defaults(handler=_check_oxide)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (SpiralError, KitError, NgspiceError, ValueError, OSError) as error:
        print(f"railda: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
