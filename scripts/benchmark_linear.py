#!/usr/bin/env python3
"""Linear-model evaluations that fit in the time of one ngspice .sp run of the same netlist."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

from railda import design
from railda.specification import read_specification

EVALUATIONS = 200


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sized")
    parser.add_argument("folder")
    arguments = parser.parse_args()

    built = design.build(arguments.sized, arguments.folder)
    data, _ = design.read_sized(arguments.sized)
    specification = read_specification(data["specification"])
    netlist = Path(arguments.folder) / "da_ideal.spice"

    start = time.perf_counter()
    run = subprocess.run(["ngspice", "-b", netlist.name], cwd=netlist.parent, capture_output=True)
    spice_seconds = time.perf_counter() - start
    if run.returncode != 0:
        print("ngspice failed on the ideal netlist", file=sys.stderr)
        return 1

    start = time.perf_counter()
    for _ in range(EVALUATIONS):
        design.ideal_model(specification, data, built["table"], built["gate"], built["drain"], built["lumped"])
    model_seconds = (time.perf_counter() - start) / EVALUATIONS

    print(f"ngspice .sp run: {spice_seconds * 1e3:.1f} ms for {len(design.FREQUENCIES_HZ)} frequencies")
    print(f"linear model: {model_seconds * 1e3:.2f} ms an evaluation, mean of {EVALUATIONS}")
    print(f"evaluations in one ngspice run: {spice_seconds / model_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
