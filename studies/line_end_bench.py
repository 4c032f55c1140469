#!/usr/bin/env python3
"""Line ends and terminations on the transistor-level sparam bench at every corner.

Each variant copies today's build (build/da) and changes it: terminations of res_high_po at
several values; symmetric half sections, each end spiral the library's nearest to half its
section's inductance, alone and with those terminations; or m-derived half sections (section
II-A of the reference paper) between a line's end spiral and its port or termination: a
series spiral of m L / 2 and, at the port or termination node, a shunt arm of a spiral of
(1 - m^2) / (2 m) L in series with a MIM of m C / 2, where L and C are those of the end
section (lines.yaml of the build). The spirals are the library's nearest to each value, the
MIM is sized as the padding is. The padding stays as built, so this is no new synthesis. The
sparam bench then runs at the seven corners; the worst ripple, lowest S21, highest S11 and S22
and widest group-delay spread over the corners are printed for each variant and written as a
table to WORK/table.rst (doc/line_end_table.rst is a copy).
Run from the project's root after railda build designs/da.sized.yaml --out build/da:
    python3 studies/line_end_bench.py [WORK] [WORKERS]
"""

import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from railda import core as cells
from railda import corners, ngspice
from railda.design import LIBRARY, LIMITS, read_sized, spiral_table
from railda.kit import read_passive_facts
from railda.report import rst_table
from railda.specification import read_specification
from railda.spiral import load_library

BUILD = Path("build/da")
SIZED = Path("designs/da.sized.yaml")

# the four line ends: the end spiral's instance, which of its nodes is the end, and the section
ENDS = {
    "gate port": ("xgate0", 0, ("gate", 1)),
    "gate termination": ("xgate3", 1, ("gate", 3)),
    "drain termination": ("xdrain0", 0, ("drain", 1)),
    "drain port": ("xdrain3", 1, ("drain", 3)),
}


def nearest(table, inductance_nh):
    """The library spiral whose inductance lies nearest `inductance_nh`."""
    return min(table, key=lambda name: abs(table[name].inductance_nh - inductance_nh))


def half_section(m, section, table, facts):
    """Series spiral, shunt spiral and shunt MIM (side, count, fF) of one m-derived half section."""
    inductance, capacitance = section["inductance_nh"], section["capacitance_ff"]
    series = nearest(table, m * inductance / 2)
    shunt = nearest(table, (1 - m * m) / (2 * m) * inductance)
    target = m * capacitance / 2
    side, count = cells.mim_plates(target, facts)
    return series, shunt, side, count, target


def symmetric_ends(lines_text, ends, sections, table):
    """da_lines.spice with each named end spiral the library's nearest to half its section's L."""
    out = []
    added = []
    for line in lines_text.splitlines():
        words = line.split()
        chosen = [name for name in ends if words and words[0] == ENDS[name][0]]
        if chosen:
            half = nearest(table, sections[ENDS[chosen[0]][2]]["inductance_nh"] / 2)
            added.append(f"{chosen[0]}: {words[-1][:-3]} becomes {half}")
            words[-1] = f"{half}_pi"
            line = " ".join(words)
        out.append(line)
    if len(added) != len(ends):
        raise ValueError(f"found {len(added)} of the {len(ends)} ends in da_lines.spice")
    return "\n".join(out) + "\n", added


def add_half_sections(lines_text, ends, m, sections, table, facts, merged=False):
    """da_lines.spice with an m-derived half section at each named end.

    merged: the end spiral and the half section's series arm become one spiral, the library's
    nearest to (1 + m) L / 2, as if the line ended at the middle of its end section's series arm.
    """
    out = []
    added = []
    for line in lines_text.splitlines():
        words = line.split()
        chosen = [name for name in ends if words and words[0] == ENDS[name][0]]
        if not chosen:
            out.append(line)
            continue
        name = chosen[0]
        instance, position, key = ENDS[name]
        section = sections[key]
        series, shunt, side, count, target = half_section(m, section, table, facts)
        tag = name.replace(" ", "_")
        multiple = f" m={count}" if count > 1 else ""
        if merged:
            whole = nearest(table, (1 + m) * section["inductance_nh"] / 2)
            end = words[1 + position]
            words[-1] = f"{whole}_pi"
            out.append(" ".join(words))
            out += [f"x{tag}_shunt {end} {tag}_arm sub {shunt}_pi",
                    f"x{tag}_mim {tag}_arm sub {cells.MIM} w={side:g} l={side:g}{multiple}"]
            added.append(f"{name}: end spiral {whole}, shunt {shunt} and {target:.0f} fF")
            continue
        end = words[1 + position]
        inner = f"{end}_half"
        words[1 + position] = inner
        out.append(" ".join(words))
        out += [f"x{tag}_series {end} {inner} sub {series}_pi",
                f"x{tag}_shunt {end} {tag}_arm sub {shunt}_pi",
                f"x{tag}_mim {tag}_arm sub {cells.MIM} w={side:g} l={side:g}{multiple}"]
        added.append(f"{name}: series {series}, shunt {shunt} and {target:.0f} fF")
    if len(added) != len(ends):
        raise ValueError(f"found {len(added)} of the {len(ends)} ends in da_lines.spice")
    return "\n".join(out) + "\n", added


# the terminations as res_high_po: parallel 5.73 um strips, whose length follows
# R = 72.75 + 56.6 l ohm at tt (measured at l = 1.0, 1.6 and 2.4 um on 2026-12-21 with the deck of
# studies/termination_resistors.py); four strips at the gate, six carry the drain's current
HIGH_POLY_OHM = (72.75, 56.6)


def high_poly_strip(target_ohm, strips):
    offset, per_um = HIGH_POLY_OHM
    length = (target_ohm * strips - offset) / per_um
    if length < 0.5:
        raise ValueError(f"{target_ohm} ohm in {strips} strips needs {length:.2f} um of res_high_po")
    return f"sky130_fd_pr__res_high_po w=5.73 l={length:.2f} m={strips}"


def high_poly_terminations(core_text, gate_ohm=34.0, drain_ohm=44.0):
    lines = {"xgate_termination": f"xgate_termination gt vb VSS {high_poly_strip(gate_ohm, 4)}",
             "xdrain_termination": f"xdrain_termination VDD dt VSS {high_poly_strip(drain_ohm, 6)}"}
    out = []
    for line in core_text.splitlines():
        words = line.split()
        if words and words[0] in lines:
            line = lines[words[0]]
        out.append(line)
    if sum(line in lines.values() for line in out) != 2:
        raise ValueError("both terminations must be found in da_core.spice")
    return "\n".join(out) + "\n"


def bench_at_corners(build, folder, corner_list, workers):
    """The sparam bench's printed figures of a build at every corner: {corner: figures}."""
    def one(corner):
        printed, _ = corners.run_bench(corner, build, Path(folder) / corner.name)
        return corner.name, printed

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, corner_list))


# the summary over the corners: figure, the worse of two values, format
SUMMARY = (("s21_ripple_db", max, "{:.2f}"), ("s21_min_db", min, "{:.2f}"), ("s11_max_db", max, "{:.1f}"),
           ("s22_max_db", max, "{:.1f}"), ("gd_spread_ps", max, "{:.0f}"))


def worst_cells(results):
    """Each summary figure's worst value over the corners, as 'value (corner)'."""
    cells = []
    for key, pick, form in SUMMARY:
        corner = pick(results, key=lambda name: results[name][key])
        cells.append(f"{form.format(results[corner][key])} ({corner})")
    return cells


def run_variant(name, lines_text, work, corner_list, workers, core_text=None):
    folder = Path(work) / name.replace(" ", "_").replace(",", "").replace("=", "")
    build = folder / "build"
    if build.exists():
        shutil.rmtree(build)
    shutil.copytree(BUILD, build, ignore=shutil.ignore_patterns("runs"))
    (build / "da_lines.spice").write_text(lines_text)
    if core_text is not None:
        (build / "da_core.spice").write_text(core_text)
    return bench_at_corners(build, folder, corner_list, workers)


def main(work="build/studies/line_end_bench", workers=6):
    data, _ = read_sized(SIZED)
    specification = read_specification(data["specification"])
    table = spiral_table(load_library(LIBRARY), specification.band_centre_hz)
    facts = read_passive_facts()
    lines = yaml.safe_load((BUILD / "lines.yaml").read_text())
    sections = {(entry["line"], entry["section"]): entry for entry in lines["sections"]}
    base = (BUILD / "da_lines.spice").read_text()
    corner_list = ngspice.read_corners(LIMITS)

    variants = [("whole end spirals (today)", base, [])]
    core_text = (BUILD / "da_core.spice").read_text()
    symmetric, symmetric_added = symmetric_ends(base, list(ENDS), sections, table)
    for gate_ohm, drain_ohm in ((34, 44), (38, 44), (34, 48), (38, 48), (42, 48), (32, 48), (36, 46),
                                (36, 48), (34, 50), (32, 50)):
        variants.append((f"terminations of res_high_po, {gate_ohm} and {drain_ohm} ohm", base,
                         [], high_poly_terminations(core_text, gate_ohm, drain_ohm)))
    for gate_ohm, drain_ohm in ((34, 44), (38, 48), (42, 48), (30, 44), (32, 44), (32, 42), (30, 40), (34, 40)):
        variants.append((f"symmetric half sections, terminations of res_high_po, {gate_ohm} and {drain_ohm} ohm",
                         symmetric, symmetric_added, high_poly_terminations(core_text, gate_ohm, drain_ohm)))
    variants.append(("symmetric half sections at all four ends", symmetric, symmetric_added))
    for m in (0.5, 0.6, 0.7):
        text, added = add_half_sections(base, list(ENDS), m, sections, table, facts, merged=True)
        variants.append((f"m-derived m={m} merged with the end spiral at all four ends", text, added))
    for m in (0.5, 0.6, 0.7):
        text, added = add_half_sections(base, list(ENDS), m, sections, table, facts)
        variants.append((f"m-derived m={m} at all four ends", text, added))
    for label, ends in (("ports", ["gate port", "drain port"]),
                        ("terminations", ["gate termination", "drain termination"])):
        text, added = add_half_sections(base, ends, 0.6, sections, table, facts)
        variants.append((f"m-derived m=0.6 at the {label}", text, added))

    print("variant | worst ripple dB | lowest S21 dB | highest S11 dB | highest S22 dB | widest gd spread ps")
    rows = []
    for name, text, added, *core_text in variants:
        for line in added:
            print(f"  {name}: {line}")
        results = run_variant(name, text, work, corner_list, workers, *core_text)
        cells = worst_cells(results)
        print(" | ".join([name, *cells]))
        print("  ripple by corner: " + ", ".join(f"{corner} {results[corner]['s21_ripple_db']:.2f}"
                                               for corner in results), flush=True)
        rows.append((name, cells[0], f"{results['ss_hot']['s21_ripple_db']:.2f}",
                     f"{results['ff_cold']['s21_ripple_db']:.2f}", *cells[1:]))
    header = ("Variant", "Worst ripple (dB)", "ss_hot", "ff_cold", "Lowest S21 (dB)", "Highest S11 (dB)",
              "Highest S22 (dB)", "Widest delay spread (ps)")
    Path(work).mkdir(parents=True, exist_ok=True)
    Path(work, "table.rst").write_text("\n".join([".. Generated by studies/line_end_bench.py; do not edit.", "",
                                                  *rst_table(header, rows)]) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:2], *(int(value) for value in sys.argv[2:3]))
