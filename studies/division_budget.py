#!/usr/bin/env python3
"""Where a divided cell's gain goes at tt: the linear model with each part of its two-port in turn.

The undivided complementary cell (12 + 24, 1.1 pF) and the divided one (18 + 36 at k = 2/3, sized
by studies/divided_cells.py so that its gate section carries what the undivided one's does) are
measured at tt as railda size measures a cell. Both sit on the same lines, the undivided cell's
own from the synthesis with gate sections down to 0.9 of Z0, padded again for each case. Each row
swaps one part of the undivided cell's two-port for the divided one's: its output admittance
(the wide cell's output conductance and capacitance), its input (the Miller term behind the
series MIM) and its transfer, then the whole cell. The output admittance is also taken from the
same wide cell undivided (its gates on the line node, the sources coupled by 1.65 pF), which
separates the width's share from the divided gates'. The table goes to OUT
(doc/division_budget_table.rst is its output). Run from the project's root:
    python3 studies/division_budget.py WORK OUT.rst
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from railda import design, linear, ngspice, synthesis
from railda.kit import read_passive_facts
from railda.specification import read_specification
from railda.spiral import load_library
from railda.tables import rst_table

sys.path.insert(0, str(Path(__file__).resolve().parent))
from divided_cells import LINES, NARROW, divided  # noqa: E402

SPLIT_HZ = 1e9


def facts_of(core, specification, work):
    bias_cell = design.reference.bias_netlist(design.HAND_BIAS, core, read_passive_facts(), specification.stages)
    return design.measure(core, bias_cell, ngspice.read_corners(design.LIMITS), specification, work)


def swapped(narrow, wide, parts):
    """The undivided cell's facts with the named parts of the divided one's."""
    cell = dict(narrow)
    y = np.array(narrow["y"], copy=True)
    for part in parts:
        if part == "output":
            y[:, 1, 1] = wide["y"][:, 1, 1]
            cell["output_ff"] = wide["output_ff"]
        elif part == "input":
            y[:, 0, 0] = wide["y"][:, 0, 0]
            cell["input_ff"], cell["source_gate_ff"] = wide["input_ff"], wide["source_gate_ff"]
        elif part == "transfer":
            y[:, 1, 0], y[:, 0, 1] = wide["y"][:, 1, 0], wide["y"][:, 0, 1]
    cell["y"] = y
    return cell


def main():
    work = Path(sys.argv[1])
    specification = read_specification("designs/da.yaml")
    narrow = facts_of(NARROW, specification, work / "narrow")
    core = divided(NARROW, 18, work / "sizing")
    wide = facts_of(core, specification, work / "divided")
    # the same wide cell with its gates on the line node, coupled as the undivided cell is
    undivided = facts_of(dataclasses.replace(core, division_pf=0.0, division_bias_ohm=0.0, coupling_pf=1.65),
                         specification, work / "undivided")
    diodes, _ = design.size_diodes(specification, narrow["coefficients"])
    table = design.spiral_table(load_library(design.LIBRARY), specification.band_centre_hz)
    gate_parts, drain_parts = design.section_parts(specification, diodes, narrow)
    least = LINES.least_gate_ohm(specification.z0_ohm)
    gate_spirals, drain_spirals = synthesis.choose_spirals(specification.z0_ohm, specification.r, table, gate_parts,
                                                           drain_parts, least_gate_ohm=least, rule=LINES.rule)
    data = {"gate_spirals": gate_spirals, "drain_spirals": drain_spirals,
            "terminations": {"gate_ohm": NARROW.gate_termination_ohm, "drain_ohm": NARROW.drain_termination_ohm}}
    frequencies = design.FREQUENCIES_HZ
    low = (frequencies >= 0.5e9 - 1) & (frequencies <= SPLIT_HZ + 1)
    at_2g = int(np.argmin(np.abs(frequencies - 2e9)))
    centre = int(np.argmin(np.abs(frequencies - specification.band_centre_hz)))
    body = []
    for label, other, parts in (
            ("undivided 12 + 24", wide, ()),
            ("its output admittance from the 18 + 36 cell undivided", undivided, ("output",)),
            ("its output admittance from the 18 + 36 cell divided", wide, ("output",)),
            ("its input divided", wide, ("input",)), ("its transfer divided", wide, ("transfer",)),
            ("divided 18 + 36, k = 2/3", wide, ("output", "input", "transfer"))):
        cell = swapped(narrow["cells"][0], other["cells"][0], parts)
        facts = {**narrow, "cells": [cell] * specification.stages}
        gate_parts, drain_parts = design.section_parts(specification, diodes, facts)
        try:
            gate, drain = synthesis.lay_out_lines(specification.z0_ohm, specification.r, gate_spirals, drain_spirals,
                                                  table, gate_parts, drain_parts, least_gate_ohm=least)
        except synthesis.SynthesisError as error:
            body.append((label, f"refused: {error}", "", "", "", ""))
            continue
        network = design.linear_model(specification, data, table, gate, drain, facts["cells"])
        s21 = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        figures = linear.figures(network, [edge * 1e9 for edge in specification.band_ghz])
        body.append((label, f"{np.real(cell['y'][centre, 1, 1]) * 1e3:.2f}", f"{cell['output_ff']:.0f}",
                     f"{s21[low].min():.2f}", f"{s21[at_2g]:.2f}", f"{figures['s21_min_db']:.2f}"))
    lines = [".. Generated by studies/division_budget.py; do not edit.", ""]
    lines += rst_table(("Cell", "Output conductance at 1.75 GHz (mS)", "Output capacitance (fF)",
                        "Lowest S21, 0.5 to 1 GHz (dB)", "S21 at 2 GHz (dB)", "Lowest S21 in band (dB)"), body)
    Path(sys.argv[2]).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
