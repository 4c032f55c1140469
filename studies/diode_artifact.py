#!/usr/bin/env python3
"""The kit diode's series-resistance artifact in five lines of deck.

A diode_pd2nw_05v5 of 264 um2 sits reverse biased from 1.2 V, its anode fed from 0.8 V through
a resistor. No DC current can flow, so the anode must settle at 0.8 V. The kit's model carries
about 1 nohm of series resistance, which ngspice 45 keeps as an internal node, and the anode
settles elsewhere; passing rs_int = 0, as the kit's own _esd wrapper does, removes the node.
Run from the project's root at tt, 27 C: python3 studies/diode_artifact.py
"""

import sys

from railda import ngspice

CASES = [("10 kohm", "10k", "", ""), ("100 kohm", "100k", "", ""), ("10 kohm, KLU", "10k", "", "klu"),
         ("10 kohm, rs_int = 0", "10k", " rs_int=0", "")]


def deck(feed, extra, solver):
    return "\n".join([
        "Reverse-biased p diode fed through a resistor", *ngspice.model_lines("tt"),
        "vfeed feed 0 0.8",
        f"rfeed feed anode {feed}",
        "vsupply cathode 0 1.2",
        f"xdiode anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=264 perim=65{extra}",
        ".control", "set num_threads=1", *([f"option {solver}"] if solver else []), "op",
        "let anode_v = v(anode)", "let vanished_ua = (0.8 - v(anode)) / " + feed.replace("k", "e3") + " * 1e6",
        "print anode_v vanished_ua", ".endc", ".end", ""])


def main(work="build/study_diode_artifact"):
    print(f"{'feed':24} {'anode (V)':>9} {'current that vanishes (uA)':>26}")
    for index, (label, feed, extra, solver) in enumerate(CASES):
        try:
            text = ngspice.run(deck(feed, extra, solver), f"{work}/{index}", "artifact")
            printed = ngspice.values(text, ["anode_v", "vanished_ua"])
            print(f"{label:24} {printed['anode_v']:9.3f} {printed['vanished_ua']:26.1f}")
        except ngspice.NgspiceError as error:
            print(f"{label:24} {'no result':>9}  {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
