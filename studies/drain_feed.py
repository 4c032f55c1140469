#!/usr/bin/env python3
"""The three drain feeds at every corner: input P1dB, headroom at that drive and the sparam figures.

Each variant changes the core decisions of the committed sized design, is built into a scratch
folder and runs benches/p1db.sp and benches/sparam.sp at every corner with the bench's ideal
reference current. Run from the project's root:

    python3 studies/drain_feed.py WORK VARIANT ...

where a variant is fixed:MIRROR:LENGTH, tracking:TARGET:LENGTH or servo:TARGET:LENGTH, with the
mirror diode's fingers, the held level in V and the sources' length in um.
"""

import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import p1db  # noqa: E402
from railda import design, ngspice  # noqa: E402
from railda.corners import _header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ORDER = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def variant_design(text, work):
    kind, value, length = text.split(":")
    data = yaml.safe_load((ROOT / "designs" / "da.sized.yaml").read_text())
    data = copy.deepcopy(data)
    data["specification"] = str(ROOT / "designs" / "da.yaml")
    data["sources"]["length_um"] = float(length)
    if kind == "fixed":
        data["mirror"]["fingers"] = int(value)
        data["feed"] = {"kind": "fixed"}
    else:
        data["feed"] = {"kind": kind, "target_v": float(value)}
    folder = Path(work) / text.replace(":", "_")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "variant.sized.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path, folder


def run(bench, corner, build, folder):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = "\n".join([lines[0], *_header(corner, build), *lines[1:], ""])
    return ngspice.run(deck, folder, bench)


def corner_figures(corner, build, folder):
    folder = Path(folder) / corner.name
    sparam = ngspice.all_values(run("sparam", corner, build, folder))
    text = run("p1db", corner, build, folder)
    schedule = p1db.read_printed(text, p1db.SCHEDULE)
    operating = p1db.read_printed(text, p1db.OPERATING)
    times, voltages = p1db.read_samples(folder / "p1db.dat")
    try:
        compressed = p1db.compression(p1db.steps(times, voltages, schedule, operating))
    except p1db.BenchError as error:
        compressed = {"error": str(error)}
    return corner.name, {**sparam, **compressed}


def main(work, *variants):
    corners = ngspice.read_corners(ROOT / design.LIMITS)
    for text in variants:
        path, folder = variant_design(text, work)
        built = design.build(path, folder / "build")
        with ThreadPoolExecutor(max_workers=4) as pool:
            figures = dict(pool.map(lambda corner: corner_figures(corner, folder / "build", folder), corners))
        source_ff = built["facts"]["cells"][0]["source_ff"]
        print(f"{text}: source drain capacitance {source_ff:.0f} fF at tt")
        print(f"  {'corner':8} {'P1dB':>7} {'cell hr':>7} {'src hr':>7} {'S21 min':>7} {'ripple':>6} "
              f"{'d1':>6} {'d3':>6} {'src mA':>6}")
        for name in ORDER:
            row = figures[name]
            if "error" in row:
                print(f"  {name:8} {row['error']}")
                continue
            print(f"  {name:8} {row['in_p1db_dbm']:7.2f} {row['cell_headroom_v']:7.3f} "
                  f"{row['source_headroom_v']:7.3f} {row['s21_min_db']:7.2f} {row['s21_ripple_db']:6.2f} "
                  f"{row['drain1_v']:6.3f} {row['drain3_v']:6.3f} {row['source1_ma']:6.2f}", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
