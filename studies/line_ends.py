#!/usr/bin/env python3
"""Causes of the gain tilt and remedies for it, on the cascade of the core's parts at every corner.

At each corner the sparam bench of the current build runs first, and the parts of the core are
measured at its operating point, as railda compare-linear does. The cascade of those parts
agrees with the bench within 0.05 dB. Each row then changes the cascade (a spiral resistance,
the substrate, the cells' output conductance, a termination, or a source degeneration of the
cells) and reports the worst ripple, lowest S21 and highest S11 over the seven corners.
Run from the project's root after railda build designs/da.sized.yaml --out build/da.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from railda import corners, linear, ngspice
from railda.design import FREQUENCIES_HZ, LIBRARY, LIMITS, read_sized, spiral_table
from railda.files import read_mapping
from railda.specification import read_specification
from railda.spiral import load_library

BUILD = Path("build/da")


def corner_cascade(corner, data, core, table, work):
    """The cascade at one corner, as a function of the changes a row makes."""
    parts = read_mapping(BUILD / "core_parts.yaml", "core parts of a build", ValueError)
    folder = Path(work) / corner.name
    bias, bench = corners.run_bench(corner, BUILD, folder)
    deck, count = corners.parts_deck(corner, BUILD, core, parts, data, bias)
    text = ngspice.run(deck, folder, "parts")
    names = corners._spiral_names(data)
    printed = ngspice.values(text, [f"spiral_ohm_{index}" for index in range(len(names))])
    resistance = {name: printed[f"spiral_ohm_{index}"] for index, name in enumerate(names)}
    rows = np.array(ngspice.read_table(folder / "parts.dat", 3 * count))
    measured = iter([rows[:, 3 * index + 1] + 1j * rows[:, 3 * index + 2] for index in range(count)])
    cells = []
    for _ in range(3):
        y = np.empty((len(FREQUENCIES_HZ), 2, 2), dtype=complex)
        y[:, 0, 0], y[:, 1, 0], y[:, 0, 1], y[:, 1, 1] = (next(measured) for _ in range(4))
        cells.append((y, next(measured)))
    ladder = [next(measured) for _ in range(3)]
    padding = [next(measured) for _ in parts["padding"]]
    gate_end, drain_start = 1 / next(measured), 1 / next(measured)
    omega = 2 * np.pi * FREQUENCIES_HZ

    def cascade(resistance_scale=1.0, substrate=True, output_conductance=True, gate_ohm=None, drain_ohm=None,
                degeneration=None):
        def branches(spirals):
            return [linear.SpiralBranch(
                table[name].inductance_nh * 1e-9, resistance[name] * resistance_scale,
                table[name].feedthrough_ff * 1e-15, table[name].oxide_ff * 1e-15,
                table[name].substrate_ff * 1e-15 if substrate else 1e-9,
                table[name].substrate_ohm if substrate else 1e-6) for name in spirals]

        admittances = []
        for y, source in cells:
            y = y.copy()
            if degeneration:
                # gm / (1 + gm Zs) with Zs = Rs parallel Cs, on the transadmittance and the gate's capacitance
                series_ohm, bypass_farad = degeneration
                factor = 1 / (1 + np.real(y[:, 1, 0]) / (1 / series_ohm + 1j * omega * bypass_farad))
                y[:, 1, 0] *= factor
                y[:, 0, 0] = np.real(y[:, 0, 0]) + 1j * np.imag(y[:, 0, 0]) * factor
            if not output_conductance:
                y[:, 1, 1] = 1j * np.imag(y[:, 1, 1])
            y[:, 1, 1] += source
            admittances.append(y)
        # a termination row replaces the poly resistor and keeps the measured rest of the branch
        gate = gate_end if gate_ohm is None else gate_end + gate_ohm - data["terminations"]["gate_ohm"]
        drain = drain_start if drain_ohm is None else drain_start + drain_ohm - data["terminations"]["drain_ohm"]
        network = linear.amplifier(FREQUENCIES_HZ, 50.0, branches(data["gate_spirals"]),
                                   branches(data["drain_spirals"]), [ladder[i] + padding[i] for i in range(3)],
                                   [padding[3 + i] for i in range(3)], admittances, gate, drain)
        return linear.figures(network, [0.5e9, 3e9])

    return corner.name, cascade, linear.figures(bench, [0.5e9, 3e9])


ROWS = [
    ("the built core", {}),
    ("spiral resistance near zero", {"resistance_scale": 1e-6}),
    ("spiral resistance halved", {"resistance_scale": 0.5}),
    ("substrate branches shorted", {"substrate": False}),
    ("cells' output conductance removed", {"output_conductance": False}),
    ("terminations 50 and 50 ohm", {"gate_ohm": 50.0, "drain_ohm": 50.0}),
    ("terminations 30 and 50 ohm", {"gate_ohm": 30.0, "drain_ohm": 50.0}),
    ("terminations 50 and 40 ohm", {"gate_ohm": 50.0, "drain_ohm": 40.0}),
    ("terminations 34 and 44 ohm", {"gate_ohm": 34.0, "drain_ohm": 44.0}),
    ("terminations 45 and 60 ohm", {"gate_ohm": 45.0, "drain_ohm": 60.0}),
    ("degeneration 5 ohm, 5 pF", {"degeneration": (5.0, 5e-12)}),
    ("degeneration 10 ohm, 10 pF", {"degeneration": (10.0, 10e-12)}),
]


def main(work="build/study_line_ends"):
    data, core = read_sized("designs/da.sized.yaml")
    specification = read_specification(data["specification"])
    table = spiral_table(load_library(LIBRARY), specification.band_centre_hz)
    with ThreadPoolExecutor(max_workers=4) as pool:
        loaded = list(pool.map(lambda corner: corner_cascade(corner, data, core, table, work),
                               ngspice.read_corners(LIMITS)))
    print(f"built with terminations of {data['terminations']['gate_ohm']:g} and "
          f"{data['terminations']['drain_ohm']:g} ohm; bench ripple by corner: "
          + ", ".join(f"{name} {bench['s21_ripple_db']:.2f}" for name, _, bench in loaded))
    print(f"{'row':36} {'ripple':>7} {'at':>8} {'S21 min':>7} {'at':>8} {'S11 max':>7}")
    for label, change in ROWS:
        figures = {name: cascade(**change) for name, cascade, _ in loaded}
        ripple = max(figures, key=lambda name: figures[name]["s21_ripple_db"])
        lowest = min(figures, key=lambda name: figures[name]["s21_min_db"])
        highest = max(figure["s11_max_db"] for figure in figures.values())
        print(f"{label:36} {figures[ripple]['s21_ripple_db']:7.2f} {ripple:>8} "
              f"{figures[lowest]['s21_min_db']:7.2f} {lowest:>8} {highest:7.1f}")

    # both terminations on a grid, ranked by their worst ripple
    ranked = []
    for gate in range(26, 56, 2):
        for drain in range(32, 80, 4):
            figures = {name: cascade(gate_ohm=float(gate), drain_ohm=float(drain)) for name, cascade, _ in loaded}
            worst = max(figures, key=lambda name: figures[name]["s21_ripple_db"])
            ranked.append((figures[worst]["s21_ripple_db"], gate, drain, worst,
                           min(figure["s21_min_db"] for figure in figures.values()),
                           max(figure["s11_max_db"] for figure in figures.values())))
    print("terminations with the least worst ripple:")
    for ripple, gate, drain, worst, lowest, highest in sorted(ranked)[:6]:
        print(f"  gate {gate} ohm, drain {drain} ohm: {ripple:.2f} dB at {worst}, "
              f"S21 min {lowest:.2f} dB, S11 max {highest:.1f} dB")


if __name__ == "__main__":
    main(*sys.argv[1:])
