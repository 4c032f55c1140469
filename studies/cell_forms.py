#!/usr/bin/env python3
"""The complementary cell against the plain cell on the sign-off benches at every corner.

Each variant is a core of its own (cell form, fingers, source fingers, coupling MIM, servo
target, drain termination's return), sized by railda size's own function (design.size with
that core, so the synthesis chooses its spirals and pads it to Z0 and r), built into a copy of
the project under WORK/NAME, its ladder drawn, and judged by `signoff run signoff/da.toml --only
spec` there: the sparam, esdcap, supply, p1db, bias and startup benches at the seven corners.
From each run: P1dB by corner and the side that binds at the worst corner (the least of the
gate, cell and source headroom that the p1db bench prints at the P1dB drive), the lowest S21,
the worst ripple, S11 and S22, the largest supply current, and the least share of its cell's
current that any source carries (sparam bench), with any corner whose drains or gates lie
outside 0 to VDD flagged as a false state. A variant that the sizing refuses is a row with the
refusal. The table goes to OUT (doc/cell_form_table.rst is its output).
Run from the project's root after a sign-off run of the default design:
    python3 studies/cell_forms.py WORK OUT.rst [NAME ...]
"""

import csv
import dataclasses
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from railda import design, ngspice
from railda.tables import rst_table

ROOT = Path.cwd()
SOURCE_BIAS_OHM = 200e3
RETURN_PF = 80.0


def complementary(fingers, coupling_pf, target_v, source_fingers=None):
    base = design.PLAIN_CORE
    return dataclasses.replace(
        base, cell=base.cell.with_fingers(fingers), source=base.source.with_fingers(source_fingers or 2 * fingers),
        feed="servo", feed_target_v=target_v, cell_form="complementary", coupling_pf=coupling_pf,
        source_bias_ohm=SOURCE_BIAS_OHM, drain_return="coupled", drain_return_pf=RETURN_PF)


def reference(length_um):
    """The bias cell with a shorter reference resistor: more current, as (2.4 / length)^2 on the square law."""
    return dataclasses.replace(design.HAND_BIAS, resistor_length_um=length_um)


def plain_servo(fingers, target_v):
    base = design.PLAIN_CORE
    return dataclasses.replace(base, cell=base.cell.with_fingers(fingers), feed="servo", feed_target_v=target_v)


VARIANTS = {
    "plain_20_servo_0.85": ("plain, 20 + 40, servo at 0.85 V", plain_servo(20, 0.85)),
    "comp_12_1.1_0.60": ("complementary, 12 + 24, 1.1 pF, 0.60 V", complementary(12, 1.1, 0.60)),
    "comp_12_1.5_0.60": ("complementary, 12 + 24, 1.5 pF, 0.60 V", complementary(12, 1.5, 0.60)),
    "comp_14_1.1_0.60": ("complementary, 14 + 28, 1.1 pF, 0.60 V", complementary(14, 1.1, 0.60)),
    "comp_14_1.1_0.55": ("complementary, 14 + 28, 1.1 pF, 0.55 V", complementary(14, 1.1, 0.55)),
    "comp_16_1.1_0.60": ("complementary, 16 + 32, 1.1 pF, 0.60 V", complementary(16, 1.1, 0.60)),
    "comp_14_1.1_0.60_s42": ("complementary, 14 + 42, 1.1 pF, 0.60 V", complementary(14, 1.1, 0.60, 42)),
    "comp_10_1.1_0.60": ("complementary, 10 + 20, 1.1 pF, 0.60 V", complementary(10, 1.1, 0.60)),
    "comp_12_1.1_0.60_r2.0": ("complementary, 12 + 24, 1.1 pF, 0.60 V, reference resistor 2.0 um",
                              complementary(12, 1.1, 0.60), reference(2.0)),
    "comp_12_1.1_0.60_r1.8": ("complementary, 12 + 24, 1.1 pF, 0.60 V, reference resistor 1.8 um",
                              complementary(12, 1.1, 0.60), reference(1.8)),
    "comp_14_0.6_0.60": ("complementary, 14 + 28, 0.6 pF, 0.60 V", complementary(14, 0.6, 0.60)),
    "comp_14_1.1_0.60_s20": ("complementary, 14 + 20, 1.1 pF, 0.60 V", complementary(14, 1.1, 0.60, 20)),
    "comp_12_1.1_0.65_r2.0": ("complementary, 12 + 24, 1.1 pF, 0.65 V, reference resistor 2.0 um",
                              complementary(12, 1.1, 0.65), reference(2.0)),
}


def project_copy(folder):
    """The working tree without its build and history."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", "*.egg-info"))


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env={**__import__("os").environ, "PYTHONPATH": str(folder)})
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def figures(folder):
    """values.csv of the copy's spec run: {row: {corner: value}}."""
    table = {}
    with open(folder / "build/signoff/da/spec/values.csv") as handle:
        for entry in csv.DictReader(handle):
            if "sample" in entry["where"]:
                continue
            table.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
    return table


def bench_logs(folder, bench, corner, name):
    path = folder / "build/signoff/da/spec" / bench / corner / name
    return ngspice.all_values(path.read_text()) if path.is_file() else {}


def evaluate(name, core, work, bias=design.HAND_BIAS):
    """The variant's summary; a variant already run in WORK is read back from its result.yaml."""
    folder = Path(work) / name
    kept = folder / "result.yaml"
    if kept.is_file():
        return yaml.safe_load(kept.read_text())
    if (folder / "build/signoff/da/spec/values.csv").is_file():
        result = summary(folder)
    else:
        result = run_variant(folder, core, bias)
    kept.write_text(yaml.safe_dump(result))
    return result


def run_variant(folder, core, bias, choice=design.HAND_LINE_CHOICE):
    project_copy(folder)
    sized = folder / "designs/da.sized.yaml"
    try:
        design.size(ROOT / "designs/da.yaml", sized, work=str(folder / "build/size"), core=core, bias=bias,
                    choice=choice)
    except (ValueError, RuntimeError) as error:
        return {"refused": str(error)}
    for command, log in (
            (["python3", "-m", "railda.cli", "spirals", "--library", "designs/spirals.yaml", "--out", "build/spirals"],
             "spirals.log"),
            (["python3", "-m", "railda.cli", "build", "designs/da.sized.yaml", "--out", "build/da"], "build.log"),
            (["python3", "-m", "railda.cli", "draw-ladder", "build/da/esd_ladder.tcl"], "draw.log")):
        result = run(command, folder, log)
        if result.returncode:
            return {"refused": (result.stdout + result.stderr).strip().splitlines()[-1]}
    run(["signoff", "run", "signoff/da.toml", "--only", "spec"], folder, "signoff.log")
    return summary(folder)


def summary(folder):
    # each bench's own figures at each corner, which values.csv leaves out of a row when one
    # corner's run fails
    corners = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    table = {}
    for row, bench, name in (("s21_min", "sparam", "s21_min_db"), ("flatness", "sparam", "s21_ripple_db"),
                             ("s11_max", "sparam", "s11_max_db"), ("s22_max", "sparam", "s22_max_db"),
                             ("idd", "supply", "idd_ma")):
        for corner in corners:
            value = bench_logs(folder, bench, corner, "run.log").get(name)
            if value is not None and "out of range" not in (folder / "build/signoff/da/spec" / bench / corner
                                                             / "run.log").read_text():
                table.setdefault(row, {})[corner] = value
    p1db = {corner: bench_logs(folder, "p1db", corner, "post.log").get("in_p1db_dbm") for corner in corners}
    p1db = {corner: value for corner, value in p1db.items() if value is not None}
    if not p1db:
        return {"refused": "the p1db bench gave no figure at any corner (signoff.log)"}
    worst = min(p1db, key=p1db.get)
    post = bench_logs(folder, "p1db", worst, "post.log")
    sides = {"gate": post.get("gate_headroom_v"), "cell": post.get("cell_headroom_v"),
             "source": post.get("source_headroom_v")}
    side = min((value, key) for key, value in sides.items() if value is not None)[1] if any(sides.values()) else "?"
    shares, false = [], []
    for corner in p1db:
        printed = bench_logs(folder, "sparam", corner, "run.log")
        for index in (1, 2, 3):
            cell, source = printed.get(f"cell{index}_ma"), printed.get(f"source{index}_ma")
            if cell and source is not None:
                shares.append(source / cell)
        nodes = [printed.get(f"{kind}{index}_v") for kind in ("drain", "gate") for index in (1, 2, 3)]
        if any(value is not None and not -0.05 < value < 1.25 for value in nodes):
            false.append(corner)
    for corner in corners:
        log = folder / "build/signoff/da/spec/sparam" / corner / "run.log"
        if log.is_file() and "out of range" in log.read_text() and corner not in false:
            false.append(f"{corner} (overflow)")

    def pick(row, better):
        values = table.get(row, {})
        missing = [corner for corner in corners if corner not in values]
        if not values:
            return "no value"
        corner = better(values, key=values.get)
        return f"{values[corner]:.2f} ({corner})" + (f", none at {', '.join(missing)}" if missing else "")

    return {"p1db": f"{p1db[worst]:.2f} ({worst})", "side": side,
            "p1db_all": ", ".join(f"{p1db[corner]:.2f}" if corner in p1db else "none" for corner in corners),
            "s21": pick("s21_min", min), "ripple": pick("flatness", max), "s11": pick("s11_max", max),
            "s22": pick("s22_max", max), "idd": pick("idd", max),
            "share": f"{min(shares):.2f}" if shares else "?", "false": ", ".join(false) or "none"}


def main(work, out, names):
    rows = []
    today = summary(ROOT)
    rows.append(("plain, 20 + 40, fixed feed (today)", today))
    for name in names or VARIANTS:
        label, core, *bias = VARIANTS[name]
        print(f"{name} ...", flush=True)
        rows.append((label, evaluate(name, core, work, *bias)))
        print(f"{name}: {rows[-1][1]}", flush=True)
    header = ("Cell", "Worst P1dB (dBm)", "Binding side", "P1dB tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot",
              "Lowest S21 (dB)", "Ripple (dB)", "S11 (dB)", "S22 (dB)", "Supply (mA)", "Least source share",
              "False states")
    body = []
    for label, row in rows:
        if "refused" in row:
            body.append((label, "refused: " + row["refused"], *[""] * 9))
        else:
            body.append((label, row["p1db"], row["side"], row["p1db_all"], row["s21"], row["ripple"], row["s11"],
                         row["s22"], row["idd"], row["share"], row["false"]))
    lines = [".. Generated by studies/cell_forms.py; do not edit.", ""] + rst_table(header, body)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
