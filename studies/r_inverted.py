#!/usr/bin/env python3
"""Ripple and lowest S21 of the default design and of the r_inverted fault at every corner.

Each build is made in a scratch copy of the work tree, and signoff's sparam bench is run on
its schematic at every corner.
"""

import csv
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = "tests/faults/r_inverted_ratio.patch"
ROWS = {"flatness": "ripple", "s21_min": "lowest S21"}
CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def figures(copy):
    subprocess.run([sys.executable, "-m", "railda.cli", "build", "designs/da.sized.yaml", "--out", "build/da"],
                   cwd=copy, check=True, capture_output=True)
    # signoff sim exits 1 when a row is missed, so the table is checked instead of its status
    run = subprocess.run(["signoff", "sim", "signoff/da.toml", "sparam", "--schematic", "--samples", "0"],
                         cwd=copy, capture_output=True, text=True)
    values = {}
    with open(copy / "build/signoff/da.sim.sparam/spec/values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ROWS:
                values[row["row"], row["where"]] = float(row["value"])
    if len(values) != len(ROWS) * len(CORNERS):
        raise SystemExit(f"{copy}: the sparam bench gave {len(values)} of {len(ROWS) * len(CORNERS)} "
                         f"figures\n{run.stdout}{run.stderr}")
    return values


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp())
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.split()
    results = {}
    for build in ("clean", "fault"):
        copy = work / build
        shutil.rmtree(copy, ignore_errors=True)
        for name in files:
            if (ROOT / name).is_file():
                (copy / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(ROOT / name, copy / name)
        if build == "fault":
            subprocess.run(["patch", "-p1", "-s", "-i", PATCH], cwd=copy, check=True)
        results[build] = figures(copy)

    print(f"{'corner':8} {'ripple':>8} {'fault':>8} {'S21 min':>8} {'fault':>8}")
    for corner in CORNERS:
        line = [f"{results[build][row, corner]:8.2f}" for row in ("flatness", "s21_min") for build in ("clean", "fault")]
        print(f"{corner:8} " + " ".join(line))


if __name__ == "__main__":
    main()
