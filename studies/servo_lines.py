#!/usr/bin/env python3
"""check-servo's start-up with each spiral at its pi-model's DC resistance, and with 2 ohm a spiral.

The default design with its sources' gate on the servo at 0.85 V is built in a scratch folder,
the sparam bench runs at every corner, and the start-up from 0 V of railda check-servo runs
twice at each: with the lines as the check draws them and with the 2 ohm a spiral that it drew
before. The table gives the largest difference from the bench over the drains and vp. Run from
the project's root.
"""

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from railda import corners, design, ngspice, servocheck
from railda.tables import rst_table

TARGET_V = 0.85


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp())
    data = yaml.safe_load(Path("designs/da.sized.yaml").read_text())
    data["feed"] = {"kind": "servo", "target_v": TARGET_V}
    sized = work / "servo.sized.yaml"
    work.mkdir(parents=True, exist_ok=True)
    sized.write_text(yaml.safe_dump(data))
    build = work / "build"
    design.build(sized, build)

    def one(corner):
        corners.run_bench(corner, build, work / corner.name / "sparam")
        bench = servocheck.bench_state(work / corner.name / "sparam" / "sparam.out")
        apart = {}
        for label, ohms in (("pi-model", servocheck.line_ohms(data, corner)), ("2 ohm", ([2.0] * 4, [2.0] * 4))):
            start = servocheck.startup_state(corner, build, ohms, work / corner.name / label.replace(" ", "_"))
            apart[label] = servocheck.compare(bench, start, complementary=False)[1]
        return corner.name, apart

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, ngspice.read_corners(design.LIMITS)))
    body = [(name, f"{apart['pi-model'] * 1e3:.2f}", f"{apart['2 ohm'] * 1e3:.2f}") for name, apart in results]
    print("\n".join(rst_table(("Corner", "Spirals at their pi-models (mV)", "Spirals at 2 ohm (mV)"), body)))


if __name__ == "__main__":
    main()
