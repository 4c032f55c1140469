#!/usr/bin/env python3
"""Line pairs, line ends and terminations compared on the transistor-level sparam bench at every corner.

Each variant is a copy of the sized design with its spirals, line ends or terminations
changed, built by railda build (so the synthesis pads it to Z0 and holds r, and derives any
m-derived half section), and the sparam bench runs on it at the seven corners. The line pairs
are every pair of spiral lists that the half-turn grid allows within 2% of r (choose_spirals
with every_pair); they set the gate cutoff's placement. A variant that the synthesis refuses
is a row with the refusal. The worst ripple, lowest S21, highest S11 and S22 and widest
group-delay spread over the corners go to WORK/table.rst (doc/line_end_table.rst is a copy).
Every variant shares the sized design's cells and bias, so their measurement at the corners
is made once and reused.
Run from the project's root after railda build designs/da.sized.yaml --out build/da:
    python3 studies/line_end_bench.py [WORK] [WORKERS]
"""

import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from railda import core, corners, design, ngspice, synthesis
from railda.design import LIBRARY, LIMITS, read_sized, spiral_table
from railda.tables import rst_table
from railda.specification import read_specification
from railda.spiral import load_library

BUILD = Path("build/da")
LEAST_STRIP_UM = core.LEAST_STRIP_UM
SIZED = Path("designs/da.sized.yaml")

# the summary over the corners: figure, the worse of two values, format
SUMMARY = (("s21_ripple_db", max, "{:.2f}"), ("s21_min_db", min, "{:.2f}"), ("s11_max_db", max, "{:.1f}"),
           ("s22_max_db", max, "{:.1f}"), ("gd_spread_ps", max, "{:.0f}"))


def bench_at_corners(build, folder, corner_list, workers):
    """The sparam bench's printed figures of a build at every corner: {corner: figures}."""
    def one(corner):
        printed, _ = corners.run_bench(corner, build, Path(folder) / corner.name)
        return corner.name, printed

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, corner_list))


def false_states(results, vdd):
    """Corners whose operating point no 1.2 V circuit can reach: a drain above VDD or a gate below ground."""
    found = []
    for corner, printed in results.items():
        nodes = {name: printed[name] for name in ("drain1_v", "drain2_v", "drain3_v", "gate1_v", "gate2_v", "gate3_v")}
        wrong = {name: value for name, value in nodes.items()
                 if value > vdd + 0.05 or value < -0.05}
        if wrong:
            found.append(f"{corner} ({', '.join(f'{name} {value:.2f} V' for name, value in wrong.items())})")
    return found


def worst_cells(results):
    """Each summary figure's worst value over the corners, as 'value (corner)'."""
    cells = []
    for key, pick, form in SUMMARY:
        corner = pick(results, key=lambda name: results[name][key])
        cells.append(f"{form.format(results[corner][key])} ({corner})")
    return cells


def short(names):
    return ", ".join(name.replace("spiral_", "") for name in names)


def ends_of(kind, m=None, names=synthesis.ENDS):
    entry = {"kind": kind, **({"m": m} if m is not None else {})}
    return {name: dict(entry) if name in names else {"kind": "whole"} for name in synthesis.ENDS}


def reuse_measurement(data, work):
    """Measure the cells and bias once; every variant's build reads the same figures."""
    specification = read_specification(data["specification"])
    _, core = read_sized(SIZED)
    bias = design.reference.read_bias(data, SIZED)
    bias_cell = design.reference.bias_netlist(bias, core, design.read_passive_facts(), specification.stages)
    facts = design.measure(core, bias_cell, ngspice.read_corners(LIMITS), specification, Path(work) / "measure")
    design.measure = lambda *arguments, **keywords: facts


def section_parts():
    """Each section's capacitance other than spiral oxide, from today's build."""
    lines = yaml.safe_load((BUILD / "lines.yaml").read_text())
    gate, drain = [], []
    for entry in lines["sections"]:
        parts = {key: value for key, value in entry["intrinsic_ff"].items() if key != "spiral_oxide"}
        (gate if entry["line"] == "gate" else drain).append(parts)
    return gate, drain


def synthesise(data, table, **options):
    specification = read_specification(data["specification"])
    return synthesis.choose_spirals(specification.z0_ohm, specification.r, table, *section_parts(), **options)


def variants(data, table, pairs):
    """(name, change of the sized design) for every variant, today's design first.

    A change may raise SynthesisError, as the synthesis of symmetric ends does where the grid
    holds no such lines within 2% of r.
    """
    def spirals(gate, drain):
        return lambda sized: sized.update(gate_spirals=gate, drain_spirals=drain)

    def symmetric(sized):
        ends = ends_of("symmetric")
        gate, drain = synthesise(sized, table, ends=synthesis.read_line_ends(ends))
        sized.update(gate_spirals=gate, drain_spirals=drain, line_ends=ends)

    def terminations(kind, gate_ohm, drain_ohm):
        return lambda sized: sized.update(terminations={"kind": kind, "gate_ohm": gate_ohm, "drain_ohm": drain_ohm})

    def line_ends(ends):
        return lambda sized: sized.update(line_ends=ends)

    def least_strip(length_um):
        # a study setting of the strips' least length, which railda build reads from railda.core
        return lambda sized: setattr(core, "LEAST_STRIP_UM", length_um)

    today = (data["gate_spirals"], data["drain_spirals"])
    result = [("the design before this step: whole ends, res_generic_po 34 and 44 ohm", [])]
    for gate, drain in pairs:
        if (gate, drain) != today:
            result.append((f"line pair gate {short(gate)}, drain {short(drain)}", [spirals(gate, drain)]))
    result.append(("symmetric half sections at all four ends", [symmetric]))
    for m in (0.5, 0.6, 0.7):
        result.append((f"m-derived half sections, m = {m:g}, at all four ends", [line_ends(ends_of("m_derived", m))]))
    for label, names in (("ports", ("gate_port", "drain_port")),
                         ("terminations", ("gate_termination", "drain_termination"))):
        result.append((f"m-derived half sections, m = 0.6, at the {label}",
                       [line_ends(ends_of("m_derived", 0.6, names))]))
    for gate_ohm, drain_ohm in ((30, 44), (38, 44), (34, 40), (34, 48), (38, 48)):
        result.append((f"res_generic_po {gate_ohm} and {drain_ohm} ohm",
                       [terminations("generic", gate_ohm, drain_ohm)]))
    for kind, device in (("high", "res_high_po"), ("xhigh", "res_xhigh_po")):
        for gate_ohm, drain_ohm in ((34, 44), (34, 48), (38, 48), (32, 44), (36, 46), (36, 48), (36, 50)):
            result.append((f"{device} {gate_ohm} and {drain_ohm} ohm", [terminations(kind, gate_ohm, drain_ohm)]))
    for gate_ohm, drain_ohm in ((35, 48), (37, 48), (37, 50), (40, 50)):
        result.append((f"res_xhigh_po {gate_ohm} and {drain_ohm} ohm", [terminations("xhigh", gate_ohm, drain_ohm)]))
    for gate_ohm, drain_ohm in ((36, 48), (32, 44), (37, 50)):
        result.append((f"res_xhigh_po {gate_ohm} and {drain_ohm} ohm, strips of 4 um or more",
                       [terminations("xhigh", gate_ohm, drain_ohm), least_strip(4.0)]))
    result.append(("m-derived half sections, m = 0.6, at the terminations, res_xhigh_po 36 and 48 ohm",
                   [line_ends(ends_of("m_derived", 0.6, ("gate_termination", "drain_termination"))),
                    terminations("xhigh", 36, 48)]))
    return result


def main(work="build/studies/line_end_bench", workers=6):
    work = Path(work)
    data, _ = read_sized(SIZED)
    data["specification"] = str(Path(data["specification"]).resolve())
    specification = read_specification(data["specification"])
    table = spiral_table(load_library(LIBRARY), specification.band_centre_hz)
    corner_list = ngspice.read_corners(LIMITS)
    reuse_measurement(data, work)
    pairs = synthesise(data, table, every_pair=True)
    print(f"{len(pairs)} line pairs within 2% of r: " + "; ".join(f"{short(g)} / {short(d)}" for g, d in pairs))

    header = ("Variant", "Worst ripple (dB)", "ss_hot", "ff_cold", "Lowest S21 (dB)", "Highest S11 (dB)",
              "Highest S22 (dB)", "Widest delay spread (ps)")
    rows = []
    for index, (name, changes) in enumerate(variants(data, table, pairs)):
        folder = work / f"variant{index:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        sized = copy.deepcopy(data)
        path = folder / "da.sized.yaml"
        try:
            for change in changes:
                change(sized)
            path.write_text(yaml.safe_dump(sized, sort_keys=False))
            design.build(path, folder / "build")
        except (design.DesignError, synthesis.SynthesisError) as error:
            print(f"{name}: {error}", flush=True)
            rows.append((name, f"none: {error}".replace(f"{path}: ", ""), "", "", "", "", "", ""))
            continue
        finally:
            core.LEAST_STRIP_UM = LEAST_STRIP_UM
        results = bench_at_corners(folder / "build", folder, corner_list, workers)
        wrong = false_states(results, specification.vdd)
        if wrong:
            print(f"{name}: false operating point at {'; '.join(wrong)}", flush=True)
            rows.append((name, f"none: false operating point at {'; '.join(wrong)}", "", "", "", "", "", ""))
            continue
        cells = worst_cells(results)
        print(" | ".join([name, *cells]), flush=True)
        print("  ripple by corner: " + ", ".join(f"{corner} {results[corner]['s21_ripple_db']:.2f}"
                                               for corner in results), flush=True)
        rows.append((name, cells[0], f"{results['ss_hot']['s21_ripple_db']:.2f}",
                     f"{results['ff_cold']['s21_ripple_db']:.2f}", *cells[1:]))
    work.mkdir(parents=True, exist_ok=True)
    (work / "table.rst").write_text("\n".join([".. Generated by studies/line_end_bench.py; do not edit.", "",
                                               *rst_table(header, rows)]) + "\n")
    print((work / "table.rst").read_text())


if __name__ == "__main__":
    main(*sys.argv[1:2], *(int(value) for value in sys.argv[2:3]))
