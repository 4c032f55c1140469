#!/usr/bin/env python3
"""Resistance of the kit's three poly types at every corner of the specification.

A constant-gm reference holds gm R, so each type's spread over the corners passes into the
cells' gm. One strip of each type, of fixed size, at every corner. Run from the project's root.
"""

import sys

from railda import ngspice
from railda.design import LIMITS

TYPES = [("generic_po", "x1 a 0 sky130_fd_pr__res_generic_po w=1 l=8"),
         ("high_po", "x2 b 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.4"),
         ("xhigh_po", "x3 c 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=1")]


def main(work="build/study_bias_resistor"):
    corners = ngspice.read_corners(LIMITS)
    resistance = {}
    for corner in corners:
        lines = ["Poly types", *ngspice.model_lines(*corner.models), f".temp {corner.temp:g}",
                 "v1 a 0 1", TYPES[0][1], "v2 b 0 1", TYPES[1][1], "v3 c 0 1", TYPES[2][1],
                 ".control", "set num_threads=1", "op", "let r1 = -1/i(v1)", "let r2 = -1/i(v2)",
                 "let r3 = -1/i(v3)", "print r1 r2 r3", ".endc", ".end", ""]
        printed = ngspice.values(ngspice.run("\n".join(lines), f"{work}/{corner.name}", "poly"), ["r1", "r2", "r3"])
        resistance[corner.name] = [printed["r1"], printed["r2"], printed["r3"]]
    tt = resistance["tt"]
    print(f"{'corner':8} " + " ".join(f"{name:>16}" for name, _ in TYPES))
    for name, values in resistance.items():
        print(f"{name:8} " + " ".join(f"{value:9.1f} ({value / base:4.2f})" for value, base in zip(values, tt)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
