#!/usr/bin/env python3
"""Divided cells at the same current density against today's plain cell and step 7a's complementary cell.

Each divided variant is a cell 1/k times wider than its undivided one, with sources of twice its
fingers, whose series MIM (and, in the complementary cell, whose coupling MIM) is sized at tt from
the wide cell's measured input with the drain line's load, so that its gate section carries what
the undivided cell's does. Its lines come from railda size's own synthesis with gate sections down
to 0.9 of Z0 by the highest drain cutoff. Each is built into a copy of the project under
WORK/NAME and judged by `signoff run signoff/da.toml --only spec` there by studies/cell_forms.py's
own function. At -6 dBm a held drive of our own (railda compare-p1db's level deck, read
over its last 30 periods) gives each line node's swing, each divided gate's and their ratio k at
every corner. The table goes to OUT (doc/divided_cell_table.rst is its output).
Run from the project's root after a sign-off run of the default design:
    python3 studies/divided_cells.py WORK OUT.rst [NAME ...]
"""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from railda import compression, design, ngspice, synthesis
from railda.kit import read_passive_facts
from railda.specification import read_specification
from railda.tables import rst_table

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cell_forms import ROOT, complementary, reference, run_variant, summary  # noqa: E402

CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LINES = synthesis.LineChoice("highest_cutoff", 0.9)
BIAS_OHM = 200e3
NARROW = complementary(12, 1.1, 0.60)
LEVEL_DBM = -6.0


def measured(core, work):
    """The stage facts at tt of a core, and the sources' gate level that balances it."""
    specification = read_specification(ROOT / "designs/da.yaml")
    bias_cell = design.reference.bias_netlist(design.HAND_BIAS, core, read_passive_facts(), specification.stages)
    facts = design.measure(core, bias_cell, ngspice.read_corners(ROOT / design.LIMITS), specification, work)
    return facts["cells"][0]


def series_for(target_ff, behind_ff):
    """A MIM that in series with `behind_ff` gives `target_ff`."""
    return 1 / (1 / target_ff - 1 / behind_ff)


def divided(undivided, fingers, work, plain=False, length_um=None):
    """The cell of `fingers` (sources twice that) at the undivided cell's density, its MIMs sized so
    that its gate section carries what the undivided one's does; `length_um` lengthens the wide
    cell and so its replica."""
    target = measured(undivided, Path(work) / "narrow")
    share = fingers / undivided.cell.fingers
    cell = undivided.cell if length_um is None else dataclasses.replace(undivided.cell, length_um=length_um)
    wide = dataclasses.replace(undivided, cell=cell.with_fingers(fingers),
                               source=undivided.source.with_fingers(round(undivided.source.fingers * share)),
                               coupling_pf=undivided.coupling_pf * share)
    # the wide cell undivided, then once divided, so that the bias resistor's own capacitance counts
    first = measured(wide, Path(work) / "wide")
    core = dataclasses.replace(wide, division_pf=series_for(target["input_ff"], first["input_ff"]) / 1e3,
                               division_bias_ohm=BIAS_OHM)
    if not plain:
        behind = series_for(first["source_gate_ff"], first["coupling_ff"])
        core = dataclasses.replace(core, coupling_pf=series_for(target["source_gate_ff"], behind) / 1e3)
    again = measured(core, Path(work) / "divided")
    behind = series_for(again["input_ff"], again["division_ff"])
    core = dataclasses.replace(core, division_pf=series_for(target["input_ff"], behind) / 1e3)
    return core


def tapered(core, middle):
    return dataclasses.replace(core, taper=(core.cell.fingers, middle, core.cell.fingers))


VARIANTS = {
    "comp_12_7a_best": ("complementary, 12 + 24, 1.1 pF, 0.65 V, reference resistor 2.0 um (step 7a's best)",
                        lambda work: complementary(12, 1.1, 0.65), reference(2.0), None),
    "comp_16_divided": ("complementary, 16 + 32, k = 0.75", lambda work: divided(NARROW, 16, work), None, LINES),
    "comp_18_divided": ("complementary, 18 + 36, k = 2/3", lambda work: divided(NARROW, 18, work), None, LINES),
    "comp_20_divided": ("complementary, 20 + 40, k = 0.6", lambda work: divided(NARROW, 20, work), None, LINES),
    "comp_14_divided": ("complementary, 14 + 28, k = 6/7", lambda work: divided(NARROW, 14, work), None, LINES),
    "comp_15_divided": ("complementary, 15 + 30, k = 0.8", lambda work: divided(NARROW, 15, work), None, LINES),
    "comp_16_divided_r2.0": ("complementary, 16 + 32, k = 0.75, reference resistor 2.0 um",
                             lambda work: divided(NARROW, 16, work), reference(2.0), LINES),
    "comp_16_divided_taper": ("complementary, 16 + 32, k = 0.75, middle cell 14 + 28",
                              lambda work: tapered(divided(NARROW, 16, work), 14), None, LINES),
    "comp_18_divided_taper": ("complementary, 18 + 36, k = 2/3, middle cell 16 + 32",
                              lambda work: tapered(divided(NARROW, 18, work), 16), None, LINES),
    "comp_20_divided_taper": ("complementary, 20 + 40, k = 0.6, middle cell 18 + 36",
                              lambda work: tapered(divided(NARROW, 20, work), 18), None, LINES),
    "comp_16_divided_long": ("complementary, 16 + 32, k = 0.75, cells at L = 0.25 um",
                             lambda work: divided(NARROW, 16, work, length_um=0.25), None, LINES),
    "comp_18_divided_long": ("complementary, 18 + 36, k = 2/3, cells at L = 0.25 um",
                             lambda work: divided(NARROW, 18, work, length_um=0.25), None, LINES),
    "plain_27_divided": ("plain, 27 + 54, k = 0.74, fixed feed",
                         lambda work: divided(design.PLAIN_CORE, 27, work, plain=True), None, LINES),
}


def swings(folder, corners, runs):
    """Each line node's and divided gate's swing at -6 dBm by corner; the runs go to `runs`."""
    build = folder / "build/da"
    core_text = (build / "da_core.spice").read_text()
    divided_gates = all(f" cg{index} " in core_text for index in (1, 2, 3))

    def one(corner):
        deck = compression.level_deck(corner, build, LEVEL_DBM, compression.bench_options())
        nodes = ["v(g1)", "v(g2)", "v(g3)"] + (["v(xcore.cg1)", "v(xcore.cg2)", "v(xcore.cg3)"] if divided_gates else [])
        deck = deck.replace("linearize v(port2)\nwrdata level.dat v(port2)",
                            f"linearize {' '.join(nodes)}\nwrdata level.dat {' '.join(nodes)}")
        run_folder = runs / corner.name
        ngspice.run(deck, run_folder, "level")
        rows = np.array(ngspice.read_table(run_folder / "level.dat", 2 * len(nodes)))
        amplitude = [compression.fitted_amplitude(rows[:, 0], rows[:, 2 * index + 1]) for index in range(len(nodes))]
        return corner.name, amplitude

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, corners))


def evaluate(name, work):
    folder = Path(work) / name
    kept = folder / "result.yaml"
    if kept.is_file():
        return yaml.safe_load(kept.read_text())
    label, make, bias, choice = VARIANTS[name]
    try:
        core = make(Path(work) / "sizing" / name)
    except (ValueError, RuntimeError) as error:
        result = {"refused": str(error)}
    else:
        result = run_variant(folder, core, bias or design.HAND_BIAS, choice or design.HAND_LINE_CHOICE)
        if "refused" not in result:
            result.update(swing_columns(folder, core, folder / "swing"))
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(yaml.safe_dump(result))
    return result


def swing_columns(folder, core, runs):
    corners = [corner for corner in ngspice.read_corners(ROOT / design.LIMITS) if corner.name in CORNERS]
    amplitudes = swings(folder, corners, runs)
    line = {name: max(values[:3]) for name, values in amplitudes.items()}
    columns = {"line_swing": ", ".join(f"{line[name]:.3f}" for name in CORNERS)}
    if core.divided:
        ratio = {name: values[3] / values[0] for name, values in amplitudes.items()}
        gate = {name: max(values[3:]) for name, values in amplitudes.items()}
        columns["gate_swing"] = ", ".join(f"{gate[name]:.3f}" for name in CORNERS)
        columns["k"] = ", ".join(f"{ratio[name]:.3f}" for name in CORNERS)
    sized = yaml.safe_load((folder / "designs/da.sized.yaml").read_text())
    cell_form = sized["cell_form"]
    columns["mims"] = (f"{cell_form['division']['series_pf']:.3f}" if "division" in cell_form else "none") + \
        (f", {cell_form['coupling_pf']:.3f}" if "coupling_pf" in cell_form else "")
    columns["gate_sections"] = ", ".join(f"{section['impedance_ohm']:.1f}" for section in
                                         yaml.safe_load((folder / "build/da/lines.yaml").read_text())["sections"]
                                         if section["line"] == "gate")
    return columns


def today_row(work):
    """The default design's row from its own sign-off run, kept in WORK/today like a variant's."""
    kept = Path(work) / "today" / "result.yaml"
    if kept.is_file():
        return yaml.safe_load(kept.read_text())
    today = design.read_sized(ROOT / "designs/da.sized.yaml")[1]
    result = {**summary(ROOT), **swing_columns(ROOT, today, kept.parent)}
    kept.write_text(yaml.safe_dump(result))
    return result


def load_shift(folder):
    """The bias bench's load shift by corner from a copy's spec run, the bench's own figure."""
    values = {}
    path = folder / "build/signoff/da/spec/values.csv"
    for line in path.read_text().splitlines()[1:] if path.is_file() else []:
        row, where, value = line.split(",")[:3]
        if row == "bias_load_shift":
            values[where] = float(value)
    return ", ".join(f"{values[name]:.1f}" if name in values else "none" for name in CORNERS)


def main(work, out, names):
    rows = [("plain, 20 + 40, fixed feed (today)", today_row(work), ROOT)]
    for name in names or VARIANTS:
        print(f"{name} ...", flush=True)
        rows.append((VARIANTS[name][0], evaluate(name, work), Path(work) / name))
        print(f"{name}: {rows[-1][1]}", flush=True)
    header = ("Cell", "Series, coupling MIM (pF)", "Gate sections (ohm)", "Worst held P1dB (dBm)", "Binding side",
              "Held P1dB by corner (dBm)", "Lowest S21 (dB)", "Ripple (dB)", "S11 (dB)", "S22 (dB)", "Supply (mA)",
              "Line node swing at -6 dBm (V)", "Divided gate swing (V)", "k at -6 dBm", "Load shift by corner (%)")
    body = []
    for label, row, folder in rows:
        if "refused" in row:
            body.append((label, "refused: " + row["refused"], *[""] * 13))
        else:
            body.append((label, row.get("mims", ""), row.get("gate_sections", ""), row["p1db"], row["side"],
                         row["p1db_all"], row["s21"], row["ripple"], row["s11"], row["s22"], row["idd"],
                         row.get("line_swing", ""), row.get("gate_swing", ""), row.get("k", ""), load_shift(folder)))
    lines = [".. Generated by studies/divided_cells.py; do not edit.", ""] + rst_table(header, body)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
