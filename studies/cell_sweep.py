#!/usr/bin/env python3
"""Gain cell width, length and current against the tt linear model, each with its own line synthesis.

Every other decision is the hand-chosen core's, and the diodes are sized at every corner as
railda size sizes them. The study compares cells at the reference currents of CASES, so an
ideal source of this study stands in for the bias cell and an ideal follower holds vb at the
replica's gate. Run from the project's root.
"""

import dataclasses
import sys

from railda import design, linear, ngspice, synthesis
from railda.primitives import N_FET, Transistor
from railda.specification import read_specification
from railda.spiral import load_library

CASES = [(24, 0.25, 400.0), (20, 0.25, 500.0), (16, 0.25, 500.0), (20, 0.18, 500.0), (16, 0.18, 500.0),
         (12, 0.18, 500.0)]


def ideal_bias(reference_ua, stages=3):
    """A stand-in for the bias cell of the study: ideal reference current and ideal buffer."""
    return "\n".join([f".subckt bias iref vb {' '.join(f'g{index}' for index in range(1, stages + 1))} VDD VSS",
                      f"ireference VDD iref {reference_ua:g}u", "ebuffer vb VSS iref VSS 1", ".ends bias"])


def main(work="build/study_cell"):
    specification = read_specification("designs/da.yaml")
    corners = ngspice.read_corners(design.LIMITS)
    table = design.spiral_table(load_library(design.LIBRARY), specification.band_centre_hz)
    print(f"{'fingers':>7} {'L (um)':>6} {'I (mA)':>6} {'Cin (fF)':>8} {'gate spirals':>24} "
          f"{'drain spirals':>24} {'S21 min':>7} {'ripple':>6}")
    for fingers, length, reference in CASES:
        core = dataclasses.replace(design.PLAIN_CORE, reference_current_ua=reference,
                                   cell=Transistor(N_FET, length, 10.0, fingers))
        facts = design.measure(core, ideal_bias(reference), corners, specification, f"{work}/{fingers}_{length}")
        sizes, _ = design.size_diodes(specification, facts["coefficients"])
        gate_parts, drain_parts = design.section_parts(specification, sizes, facts)
        try:
            gate_spirals, drain_spirals = synthesis.choose_spirals(50.0, specification.r, table,
                                                                    gate_parts, drain_parts)
        except synthesis.SynthesisError as error:
            print(f"{fingers:7d} {length:6.2f} {core.cell_current_ma:6.2f}  {error}")
            continue
        gate, drain = synthesis.lay_out_lines(50.0, specification.r, gate_spirals, drain_spirals, table,
                                              gate_parts, drain_parts)
        data = {"gate_spirals": gate_spirals, "drain_spirals": drain_spirals,
                "terminations": {"gate_ohm": core.gate_termination_ohm, "drain_ohm": core.drain_termination_ohm}}
        network = design.linear_model(specification, data, table, gate, drain, facts["cells"])
        figures = linear.figures(network, [0.5e9, 3e9])
        short = lambda names: " ".join(name.replace("spiral_t", "") for name in names)
        print(f"{fingers:7d} {length:6.2f} {core.cell_current_ma:6.2f} {facts['cells'][0]['input_ff']:8.0f} "
              f"{short(gate_spirals):>24} {short(drain_spirals):>24} {figures['s21_min_db']:7.2f} "
              f"{figures['s21_ripple_db']:6.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
