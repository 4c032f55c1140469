#!/usr/bin/env python3
"""Loop gain of the bias cell's buffer at every corner, on the built core and lines.

The loop is broken inside a copy of the bias cell at the sense input: a 1 GH inductor keeps it
closed at DC and a 1 F capacitor injects the test signal at the input pair's gate, so the loop
gain is -v(sensed) / v(input). Prints the DC loop gain, the unity-gain frequency and the phase
margin. Run from the project's root after railda build: python3 studies/bias_loop.py
"""

import sys
from pathlib import Path

from railda import ngspice
from railda.corners import _header
from railda.design import LIMITS

BREAK = ["lbreak sensed loop_input 1e9", "cinject loop_input inject 1", "vinject inject VSS dc 0 ac 1"]


def broken_cell(text):
    """The bias cell with its sense input driven through the break."""
    lines = text.splitlines()
    if not any(line.startswith("xsense_input load sensed tail ") for line in lines):
        raise SystemExit("bias_loop.py: the bias cell has no sense input xsense_input")
    out = []
    for line in lines:
        if line.startswith("xsense_input load sensed tail "):
            line = line.replace("load sensed tail", "load loop_input tail", 1)
        if line.startswith(".ends bias"):
            out += BREAK
        out.append(line)
    return "\n".join(out)


def main(build="build/da", work="build/study_bias_loop"):
    cell = broken_cell((Path(build) / "bias.spice").read_text())
    (Path(work)).mkdir(parents=True, exist_ok=True)
    broken = Path(work) / "bias_broken.spice"
    broken.write_text(cell + "\n")
    print(f"{'corner':8} {'DC loop gain (dB)':>17} {'unity gain (MHz)':>16} {'phase margin (deg)':>18}")
    for corner in ngspice.read_corners(LIMITS):
        header = [line for line in _header(corner, build) if not line.endswith("bias.spice")]
        lines = ["Buffer loop", *header, f".include {broken.resolve()}", f"vdd VDD 0 {corner.vdd:g}",
                 "xbias iref vb g1 g2 g3 VDD 0 bias",
                 "xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core",
                 "xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines",
                 "cblock1 in 0 1u", "cblock2 out 0 1u",
                 ".control", "set num_threads=1", "ac dec 20 1e3 1e10",
                 "let gain = -v(xbias.sensed) / v(xbias.loop_input)",
                 "let gain_db = db(gain)", "let phase = 180 / pi * cph(gain)",
                 "meas ac dc_db find gain_db at=1e3", "meas ac unity when gain_db=0",
                 "meas ac unity_phase find phase when gain_db=0",
                 "let margin = 180 + unity_phase", "print dc_db unity margin", ".endc", ".end", ""]
        text = ngspice.run("\n".join(lines), f"{work}/{corner.name}", "loop")
        printed = ngspice.values(text, ["dc_db", "unity", "margin"])
        print(f"{corner.name:8} {printed['dc_db']:17.1f} {printed['unity'] / 1e6:16.2f} {printed['margin']:18.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
