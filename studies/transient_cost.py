#!/usr/bin/env python3
"""Newton iterations of the transient benches, the P1dB bench's schedule and options, and its low step.

Each deck is the bench of benches/ on today's build (build/da), with `rusage all` after every
transient; the P1dB bench sets its own vntol, which the variants change. Three tables go to WORK:
- benches.rst: every transient bench at tt as signoff runs it (doc/transient_table.rst is a copy);
- p1db_variants.rst: the P1dB bench at tt under other schedules, options and integration, the
  previous bench (commit 94e8ac3) read against its lowest step and against this bench's ac
  gain, and a copy with rs_int = 0 on the six diodes (doc/p1db_variants_table.rst is a copy);
- p1db_corners.rst: at every corner, the low step's gain against the ac gain and P1dB, on the
  kit's devices and on the rs_int = 0 copy (doc/p1db_corners_table.rst is a copy).
A copy with rs_int = 0 is a study copy only: netgen reports the parameter as a property error.
Run from the project's root after railda build designs/da.sized.yaml --out build/da:
    python3 studies/transient_cost.py [WORK] [WORKERS]
"""

import importlib.util
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from railda import corners, ngspice
from railda.design import LIMITS
from railda.tables import rst_table

BUILD = Path("build/da")
PREVIOUS = "94e8ac3"
CHOSEN = "5 ns steps, vntol 0.1 mV (the bench)"


def deck(bench_text, corner, options, build=BUILD, replace=()):
    """The bench at a corner with `options`, rusage after every transient, and text replaced."""
    lines = bench_text.splitlines()
    header = corners._header(corner, build)
    body = []
    for line in lines[1:]:
        body.append(line)
        if line.startswith("tran "):
            body.append("rusage all")
    text = "\n".join([lines[0], *header, *([f".option {options}"] if options else []), *body, ""])
    for old, new in replace:
        if old not in text:
            raise SystemExit(f"variant text not in the deck: {old!r}")
        text = text.replace(old, new)
    return text


def rs_int_zero_build(folder, build=BUILD):
    """A copy of the build whose six diodes carry rs_int = 0 (study copy only)."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("spirals_pi.spice", "da_lines.spice", "da_core.spice", "bias.spice"):
        (folder / name).write_text((build / name).read_text())
    ladder = (build / "esd_ladder.spice").read_text()
    changed, count = re.subn(r"^(x[np]\d+ .* perim=\S+)$", r"\1 rs_int=0", ladder, flags=re.M)
    if count != 6:
        raise SystemExit(f"expected six diodes in {build}/esd_ladder.spice, found {count}")
    (folder / "esd_ladder.spice").write_text(changed)
    return folder


def cost(text):
    """Newton iterations, accepted and rejected points summed over the transients of one run."""
    def total(label):
        values = [int(value) for value in re.findall(rf"^{label} = (\d+)$", text, re.M)]
        if not values:
            raise SystemExit(f"no '{label}' in the run's output")
        return sum(values)
    return total("Transient iterations"), total("Accepted timepoints"), total("Rejected timepoints")


def load_post(script):
    """The post script of a P1dB bench as a module."""
    specification = importlib.util.spec_from_file_location(f"post_{abs(hash(str(script)))}", script)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def bench_rows(module, folder):
    """Every step of a P1dB run, read by its own post script's functions."""
    text = (folder / "bench.out").read_text()
    schedule = module.read_printed(text, module.SCHEDULE)
    operating = module.read_printed(text, module.OPERATING)
    return text, module.steps(*module.read_samples(folder / "p1db.dat"), schedule, operating)


def run(text, folder, post=None):
    """One deck; with a post script, its figures, P1dB read whatever the low step's offset."""
    start = time.monotonic()
    output = ngspice.run(text, folder, "bench")
    seconds = time.monotonic() - start
    iterations, accepted, rejected = cost(output)
    figures = dict(ngspice.all_values(output))
    if post:
        module = load_post(post)
        printed, rows = bench_rows(module, folder)
        if hasattr(module, "SMALL_SIGNAL"):
            small = module.read_printed(printed, module.SMALL_SIGNAL)["small_signal_gain_db"]
            figures.update(module.compression(rows, small, tolerance=math.inf))
            figures["refused"] = abs(figures["low_step_gain_db"] - small) > module.LOW_STEP_TOLERANCE_DB
        else:
            figures.update(module.compression(rows))
            figures["rows"] = rows
    return {"iterations": iterations, "accepted": accepted, "rejected": rejected, "seconds": seconds,
            "figures": figures, "folder": folder}


def previous_bench(folder):
    """The P1dB deck and post script of the previous commit, as files in `folder`."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("p1db.sp", "p1db.py"):
        text = subprocess.run(["git", "show", f"{PREVIOUS}:benches/{name}"], capture_output=True, text=True,
                              check=True).stdout
        (folder / name).write_text(text)
    return folder / "p1db.sp", folder / "p1db.py"


def against(rows, gain_db):
    """Input P1dB of the previous bench's steps against another reference gain."""
    target = gain_db - 1
    for before, after in zip(rows, rows[1:]):
        if before["gain_db"] > target >= after["gain_db"]:
            share = (before["gain_db"] - target) / (before["gain_db"] - after["gain_db"])
            return before["input_dbm"] + share * (after["input_dbm"] - before["input_dbm"])
    raise SystemExit(f"the previous bench's gain never crosses {target:.3f} dB")


def main(work="build/studies/transient_cost", workers=6):
    work = Path(work)
    corner_list = ngspice.read_corners(LIMITS)
    typical = next(corner for corner in corner_list if corner.name == "tt")
    p1db = Path("benches/p1db.sp").read_text()
    post = Path("benches/p1db.py").resolve()
    rs0 = rs_int_zero_build(work / "rs_int_zero_build")
    previous_deck, previous_post = previous_bench(work / "previous")

    option = ".option vntol=1e-4"
    schedule = (".param step_time = 5n settle_time = 3n lead_time = 2n", "tran 10p 77n 0 10p")
    variants = {
        CHOSEN: (p1db, "", BUILD, ()),
        "5 ns steps, default options": (p1db, "", BUILD, ((option, "*"),)),
        "5 ns steps, vntol 10 uV": (p1db, "", BUILD, ((option, ".option vntol=1e-5"),)),
        "5 ns steps, vntol 0.3 mV": (p1db, "", BUILD, ((option, ".option vntol=3e-4"),)),
        "7 ns steps (4.5 ns settling), vntol 0.1 mV": (
            p1db, "", BUILD, ((schedule[0], ".param step_time = 7n settle_time = 4.5n lead_time = 2n"),
                              (schedule[1], "tran 10p 107n 0 10p"))),
        "5 ns steps, vntol 0.1 mV, gear integration": (p1db, "method=gear", BUILD, ()),
        "5 ns steps, vntol 0.1 mV, low step at -30 dBm": (p1db, "", BUILD, (("low_dbm = -20", "low_dbm = -30"),)),
        "5 ns steps, default options, rs_int = 0 (study copy)": (p1db, "", rs0, ((option, "*"),)),
        "5 ns steps, default options, rs_int = 0 (study copy), low step at -30 dBm": (
            p1db, "", rs0, ((option, "*"), ("low_dbm = -20", "low_dbm = -30"))),
        "previous bench (94e8ac3), default options": (previous_deck.read_text(), "", BUILD, ()),
    }
    jobs = [("variant", name, typical, *settings, previous_post if name.startswith("previous") else post)
            for name, settings in variants.items()]
    for corner in corner_list:
        jobs.append(("corner", "kit", corner, p1db, "", BUILD, (), post))
        jobs.append(("corner", "rs_int = 0", corner, p1db, "", rs0, ((option, "*"),), post))
    jobs.append(("bench", "startup", typical, Path("benches/startup.sp").read_text(), "", BUILD, (), None))

    def one(job):
        kind, name, corner, bench, job_options, build, replace, script = job
        folder = work / kind / re.sub(r"[^\w]+", "_", f"{name}_{corner.name}").strip("_")
        result = run(deck(bench, corner, job_options, build, replace), folder, script)
        print(f"{kind} {name} {corner.name}: {result['iterations']} iterations, {result['seconds']:.0f} s", flush=True)
        return job, result

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, jobs))

    # every transient bench at tt, as signoff runs it
    chosen = next(result for (kind, name, *_), result in results if kind == "variant" and name == CHOSEN)
    startup_result = next(result for (kind, *_), result in results if kind == "bench")
    header = ("Bench", "Transients", "Accepted points", "Rejected points", "Newton iterations", "Seconds")
    rows = [("p1db", "1", str(chosen["accepted"]), str(chosen["rejected"]), str(chosen["iterations"]),
             f"{chosen['seconds']:.0f}"),
            ("startup", "4", str(startup_result["accepted"]), str(startup_result["rejected"]),
             str(startup_result["iterations"]), f"{startup_result['seconds']:.0f}")]
    work.mkdir(parents=True, exist_ok=True)
    (work / "benches.rst").write_text("\n".join([".. Generated by studies/transient_cost.py; do not edit.", "",
                                                 *rst_table(header, rows)]) + "\n")

    # the P1dB bench's variants at tt
    reference = chosen["figures"]["in_p1db_dbm"]
    header = ("Variant", "Newton iterations", "Accepted points", "Seconds", "Low step less ac gain (dB)",
              "P1dB (dBm)", "Less the bench (dB)")
    rows = []
    for (kind, name, *_), result in results:
        if kind != "variant":
            continue
        figures = result["figures"]
        if name.startswith("previous"):
            steps = figures["rows"]
            low = steps[0]["gain_db"] - chosen["figures"]["small_signal_gain_db"]
            rows.append((f"{name}, against its -16 dBm step", str(result["iterations"]), str(result["accepted"]),
                         f"{result['seconds']:.0f}", "", f"{figures['in_p1db_dbm']:.3f}",
                         f"{figures['in_p1db_dbm'] - reference:+.3f}"))
            corrected = against(steps, chosen["figures"]["small_signal_gain_db"])
            rows.append((f"{name}, against this bench's ac gain", "", "", "", f"{low:+.3f} at -16 dBm",
                         f"{corrected:.3f}", f"{corrected - reference:+.3f}"))
            continue
        offset = figures["low_step_gain_db"] - figures["small_signal_gain_db"]
        refused = ", refused" if figures["refused"] else ""
        rows.append((name, str(result["iterations"]), str(result["accepted"]), f"{result['seconds']:.0f}",
                     f"{offset:+.3f}{refused}", f"{figures['in_p1db_dbm']:.3f}",
                     f"{figures['in_p1db_dbm'] - reference:+.3f}"))
    (work / "p1db_variants.rst").write_text("\n".join([".. Generated by studies/transient_cost.py; do not edit.",
                                                       "", *rst_table(header, rows)]) + "\n")

    # the low step and P1dB at every corner
    by_corner = {(name, corner.name): result for (kind, name, corner, *_), result in results if kind == "corner"}
    header = ("Corner", "ac gain (dB)", "Low step less ac, kit (dB)", "Low step less ac, rs_int = 0 (dB)",
              "P1dB, kit (dBm)", "P1dB, rs_int = 0 (dBm)")
    rows = []
    for corner in corner_list:
        kit, copy = by_corner["kit", corner.name]["figures"], by_corner["rs_int = 0", corner.name]["figures"]
        rows.append((corner.name, f"{kit['small_signal_gain_db']:.3f}",
                     f"{kit['low_step_gain_db'] - kit['small_signal_gain_db']:+.3f}",
                     f"{copy['low_step_gain_db'] - copy['small_signal_gain_db']:+.3f}",
                     f"{kit['in_p1db_dbm']:.3f}", f"{copy['in_p1db_dbm']:.3f}"))
    (work / "p1db_corners.rst").write_text("\n".join([".. Generated by studies/transient_cost.py; do not edit.",
                                                      "", *rst_table(header, rows)]) + "\n")
    for name in ("benches.rst", "p1db_variants.rst", "p1db_corners.rst"):
        print((work / name).read_text())


if __name__ == "__main__":
    main(*sys.argv[1:2], *(int(value) for value in sys.argv[2:3]))
