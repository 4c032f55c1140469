#!/usr/bin/env python3
"""Hand budget of the gain-cell levers at ff_cold (P1dB) and ss_hot (S21).

The kit gives the curves and today's bench gives one calibration point at each corner; the
budget is worked by hand from them. At each corner one ngspice run per cell size reads, with
the drain held at the lever's level:
- the nfet_01v8_lvt cell's drain current against its gate about the corner's vb (1 mV steps);
- the pfet_01v8 drain source's current against its gate, and the gate level at which it
  carries the cell's current (the complementary cell's operating point);
- each device's gate capacitance at 2 GHz with its drain at AC ground and its Vdsat, and the
  kit's MIM capacitance per um2 at the corner.
By hand from these:
- gate side: the fundamental of the cell's current over one period of a cosine on its gate
  (quasi-static) gives its compression and the gate amplitude of 1 dB; the line puts the
  incident 0.158 V at -6 dBm times the ratio of gate 1's swing to the incident wave in today's
  P1dB bench at the corner;
- drain side: d3's swing scales with the drive and the gain from today's bench, and the edge is
  where its trough meets the cell's Vdsat (and, in the complementary cell, its crest the
  source's); today's bench sets how far past the edge the drain side reaches 1 dB;
- P1dB: the two sides' compressions add in dB and each grows with the square of the drive;
- S21: today's lowest S21 scaled by the transconductance;
- NF at 2 GHz: F = 1 + 4 gamma g_noise / (N g_m^2 Z0) + 4 / (N^2 g_m^2 Z0^2), gamma = 1, the
  distributed amplifier's mid-band figure without the gate termination (its noise cancels at
  mid-band to first order) and without the PMOS gate resistor (100 kohm behind a pF);
- gate capacitance: the cell's own, and the coupling MIM in series with the source's gate.
Run from the project's root after a sign-off run: python3 studies/cell_budget.py WORK OUT.rst
doc/cell_budget_table.rst is its output.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from railda import ngspice
from railda.primitives import MIM, N_FET, P_FET, Transistor
from railda.design import LIMITS
from railda.tables import rst_table

Z0 = 50.0
STAGES = 3
SWINGS_V = (0.16, 0.19)
INCIDENT_AT_SPEC_V = 0.158
SPEC_DBM = -6.0
FREQUENCY_HZ = 2e9
RUNS = Path("build/signoff/da/spec")
# 1 + gm Rs of the degenerated cell, the cap that the S21 and supply margins set
DEGENERATION = 1.11


@dataclass(frozen=True)
class Lever:
    name: str
    fingers: int
    drain_v: float = None          # the drain level; None keeps today's level at the corner
    coupling_pf: float = None      # the complementary cell's coupling MIM
    fixed_current: bool = False    # the cell's tt current at every corner, not the constant-gm law
    degenerated: bool = False
    source_ratio: int = 2          # the drain source's fingers for each of the cell's


LEVERS = [
    Lever("plain, 20 fingers (today)", 20),
    Lever("plain, 16 fingers", 16),
    Lever("plain, 12 fingers", 12),
    Lever("plain, 20 fingers, servo at 0.85 V", 20, drain_v=0.85),
    Lever("plain, 20 fingers, tt current at every corner", 20, fixed_current=True),
    Lever("plain, 20 fingers, degenerated to 1.11", 20, degenerated=True),
    Lever("complementary, 12 + 24, 1.1 pF, 0.60 V", 12, 0.60, 1.1),
    Lever("complementary, 12 + 24, 1.5 pF, 0.60 V", 12, 0.60, 1.5),
    Lever("complementary, 12 + 24, 1.1 pF, 0.55 V", 12, 0.55, 1.1),
    Lever("complementary, 16 + 32, 1.1 pF, 0.60 V", 16, 0.60, 1.1),
    Lever("complementary, 10 + 20, 1.1 pF, 0.60 V", 10, 0.60, 1.1),
    Lever("complementary, 12 + 40, 1.1 pF, 0.60 V", 12, 0.60, 1.1, source_ratio=10 / 3),
    Lever("complementary, 12 + 48, 1.1 pF, 0.60 V", 12, 0.60, 1.1, source_ratio=4),
]


def bench(corner):
    """Today's figures at a corner from the last sign-off run's p1db and sparam benches."""
    post = ngspice.all_values((RUNS / "p1db" / corner / "post.log").read_text())
    sparam = ngspice.all_values((RUNS / "sparam" / corner / "run.log").read_text())
    p1db = post["in_p1db_dbm"]
    incident = INCIDENT_AT_SPEC_V * 10 ** ((p1db - SPEC_DBM) / 20)
    return {"p1db": p1db, "line": post["gate1_swing_v"] / incident, "gain_2g": post["small_signal_gain_db"],
            "s21_min": sparam["s21_min_db"], "gm_ms": sparam["cell3_gm_ms"], "d3_v": sparam["drain3_v"],
            "cell_headroom": post["cell_headroom_v"]}


def device_values(text):
    """Printed figures and device parameters (@m...[name] = number), by name in lower case."""
    found = ngspice.all_values(text)
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().startswith("@"):
            found[words[0].strip().lower()] = float(words[1])
    return found


def curves(corner, vb, cell, source, drain_v, folder):
    """The cell's and the source's current curves, and their figures, with both drains at drain_v."""
    header = [*ngspice.model_lines(*corner.models), f".temp {corner.temp:g}", f"vsupply top 0 dc {corner.vdd}"]
    text = ngspice.run("\n".join([
        "One gain cell and one drain source, drains held", *header,
        f"vg g 0 dc {vb:.4f} ac 1", f"vd d 0 dc {drain_v:.4f}", cell.instance("n", "d", "g", "0", "0"),
        "vgp gp 0 dc 0.6", f"vdp dp 0 dc {drain_v:.4f}", source.instance("p", "dp", "gp", "top", "top"),
        "vm m 0 dc 0 ac 1", f"xmim m 0 {MIM} w=30 l=30",
        ".control", "set num_threads=1", "op", f"print @m.xn.m{N_FET}[vdsat]",
        f"dc vg {vb - 0.3:.4f} {vb + 0.3:.4f} 0.001", "wrdata n_curve.dat -i(vd)",
        f"dc vgp 0 {corner.vdd:.3f} 0.001", "wrdata p_curve.dat i(vdp)",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cgg_n_ff = -imag(i(vg)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15",
        f"let mim_ff = -imag(i(vm)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15",
        "print cgg_n_ff mim_ff", ".endc", ".end"]), folder, "cell")
    values = device_values(text)
    n_data = np.array(ngspice.read_table(folder / "n_curve.dat", 2))
    p_data = np.array(ngspice.read_table(folder / "p_curve.dat", 2))
    return values, n_data, p_data


def source_at(corner, source, drain_v, gate_v, folder):
    """The source's Vdsat and gate capacitance at 2 GHz at a gate level."""
    text = ngspice.run("\n".join([
        "The drain source at the complementary cell's gate level",
        *ngspice.model_lines(*corner.models), f".temp {corner.temp:g}", f"vsupply top 0 dc {corner.vdd}",
        f"vgp gp 0 dc {gate_v:.4f} ac 1", f"vdp dp 0 dc {drain_v:.4f}",
        source.instance("p", "dp", "gp", "top", "top"),
        ".control", "set num_threads=1", "op", f"print @m.xp.m{P_FET}[vdsat]",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cgg_p_ff = -imag(i(vgp)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15", "print cgg_p_ff",
        ".endc", ".end"]), folder, "source")
    values = device_values(text)
    return abs(values[f"@m.xp.m{P_FET.lower()}[vdsat]"]), values["cgg_p_ff"]


def fundamental(current, amplitude):
    """Amplitude of a current's fundamental for a cosine of `amplitude` on the gate."""
    phase = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    return 2 * np.mean(current(amplitude * np.cos(phase)) * np.cos(phase))


def slope(current, step=0.002):
    return (current(step) - current(-step)) / (2 * step)


def one_db_amplitude(current, gm):
    for amplitude in np.arange(0.01, 0.5, 0.001):
        if 20 * math.log10(fundamental(current, amplitude) / (gm * amplitude)) <= -1.0:
            return float(amplitude)
    return None


def evaluate(lever, corner, vb, today, tt_current_ma, folder):
    cell = Transistor(N_FET, 0.18, 10.0, lever.fingers)
    source = Transistor(P_FET, 0.18, 10.0, round(lever.source_ratio * lever.fingers))
    drain_v = lever.drain_v if lever.drain_v is not None else today["d3_v"]
    values, n_data, p_data = curves(corner, vb, cell, source, drain_v, folder)
    gate = vb
    if lever.fixed_current:
        # the gate that gives the cell tt's current at this corner
        gate = float(np.interp(tt_current_ma * 1e-3, n_data[:, 1], n_data[:, 0]))
    current = float(np.interp(gate, n_data[:, 0], n_data[:, 1]))
    n = lambda v: np.interp(gate + v, n_data[:, 0], n_data[:, 1]) - current
    vdsat_n = values[f"@m.xn.m{N_FET.lower()}[vdsat]"]
    scale = 1.0
    added_ff, division, vdsat_p = 0.0, 0.0, None
    if lever.coupling_pf:
        gate_p = float(np.interp(-current, -p_data[:, 1], p_data[:, 0]))
        vdsat_p, cgg_p = source_at(corner, source, drain_v, gate_p, folder)
        p_current = float(np.interp(gate_p, p_data[:, 0], p_data[:, 1]))
        p = lambda v: np.interp(gate_p + v, p_data[:, 0], p_data[:, 1]) - p_current
        # the coupling MIM at this corner's capacitance per area, against the typical 2.0 fF/um2
        cc_ff = lever.coupling_pf * 1e3 * values["mim_ff"] / (30.0 * 30.0) / 2.0
        division = cc_ff / (cc_ff + cgg_p)
        added_ff = cc_ff * cgg_p / (cc_ff + cgg_p)
        total = lambda v: n(v) - p(division * v)
        noise_gm = slope(n) + abs(slope(p))
    elif lever.degenerated:
        scale = 1 / DEGENERATION
        total = lambda v: n(v * scale)
        noise_gm = slope(n) * scale ** 2 * DEGENERATION
    else:
        total = n
        noise_gm = slope(n)
    gm = slope(total)
    compression = [20 * math.log10(fundamental(total, swing) / (gm * swing)) for swing in SWINGS_V]
    amplitude = one_db_amplitude(total, gm)
    ratio = gm * 1e3 / today["gm_ms"]
    gain_2g = today["gain_2g"] + 20 * math.log10(ratio)
    # gate side: the drive at which the line's swing at gate 1 reaches the 1 dB amplitude
    gate_side = (SPEC_DBM + 20 * math.log10(amplitude / (INCIDENT_AT_SPEC_V * today["line"]))
                 if amplitude else math.inf)
    # drain side: today's d3 swing at its P1dB, scaled to this lever's gain and drive
    swing_today = today["d3_v"] - today["vdsat_today"] - today["cell_headroom"]
    room = drain_v - vdsat_n
    if vdsat_p is not None:
        room = min(room, corner.vdd - drain_v - vdsat_p)
    edge = today["p1db"] + 20 * math.log10(room / swing_today) - (gain_2g - today["gain_2g"])
    drain_side = edge + today["drain_past_edge"]
    p1db = -10 * math.log10(10 ** (-gate_side / 10) + 10 ** (-drain_side / 10))
    nf = 10 * math.log10(1 + 4 * noise_gm / (STAGES * gm ** 2 * Z0) + 4 / (STAGES ** 2 * gm ** 2 * Z0 ** 2))
    return {"gm_ms": gm * 1e3, "current_ma": current * 1e3, "compression": compression, "amplitude": amplitude,
            "gate_side": gate_side, "drain_side": drain_side, "p1db": p1db,
            "s21_min": today["s21_min"] + 20 * math.log10(ratio), "gain_2g": gain_2g, "division": division,
            "added_ff": added_ff, "cgg_n_ff": values["cgg_n_ff"], "nf": nf, "room": room,
            "vdsat_n": vdsat_n, "vdsat_p": vdsat_p}


def calibrate(corner, vb, today, folder):
    """How far past the edge today's drain side reaches 1 dB, from today's bench at the corner."""
    cell = Transistor(N_FET, 0.18, 10.0, 20)
    source = Transistor(P_FET, 0.18, 10.0, 40)
    values, n_data, _ = curves(corner, vb, cell, source, today["d3_v"], folder)
    today["vdsat_today"] = values[f"@m.xn.m{N_FET.lower()}[vdsat]"]
    current = float(np.interp(vb, n_data[:, 0], n_data[:, 1]))
    n = lambda v: np.interp(vb + v, n_data[:, 0], n_data[:, 1]) - current
    amplitude = one_db_amplitude(n, slope(n))
    gate_side = SPEC_DBM + 20 * math.log10(amplitude / (INCIDENT_AT_SPEC_V * today["line"]))
    share = 1 - 10 ** ((today["p1db"] - gate_side) / 10)
    if share <= 0:
        raise SystemExit(f"{corner.name}: the gate side alone explains today's P1dB; no drain share to calibrate")
    drain_side = today["p1db"] - 10 * math.log10(share)
    edge = today["p1db"] + 20 * math.log10((today["d3_v"] - today["vdsat_today"])
                                           / (today["d3_v"] - today["vdsat_today"] - today["cell_headroom"]))
    today["drain_past_edge"] = drain_side - edge
    return current * 1e3


def main(work, out):
    sized = yaml.safe_load(Path("designs/da.sized.yaml").read_text())
    corners = {corner.name: corner for corner in ngspice.read_corners(LIMITS)}
    tt_today = bench("tt")
    tt_current = calibrate(corners["tt"], sized["bias_v"]["tt"]["vb"], tt_today, Path(work) / "tt_calibration")
    body = []
    for corner_name in ("ff_cold", "ss_hot"):
        corner = corners[corner_name]
        vb = sized["bias_v"][corner_name]["vb"]
        today = bench(corner_name)
        calibrate(corner, vb, today, Path(work) / f"{corner_name}_calibration")
        for index, lever in enumerate(LEVERS):
            row = evaluate(lever, corner, vb, today, tt_current, Path(work) / f"{corner_name}_{index}")
            body.append((lever.name, corner_name, f"{row['gm_ms']:.1f}", f"{row['current_ma']:.2f}",
                         " / ".join(f"{value:+.2f}" for value in row["compression"]),
                         f"{row['gate_side']:.2f}" if math.isfinite(row["gate_side"]) else "none",
                         f"{row['vdsat_n']:.2f}" + (f" / {row['vdsat_p']:.2f}" if row["vdsat_p"] else ""),
                         f"{row['room']:.2f}", f"{row['drain_side']:.2f}", f"{row['p1db']:.2f}",
                         f"{row['s21_min']:.2f}", f"{row['added_ff']:.0f}" if row["added_ff"] else "",
                         f"{row['nf']:.2f}"))
        body.append(("today's bench", corner_name, f"{today['gm_ms']:.1f}", "", "", "", "", "", "",
                     f"{today['p1db']:.2f}", f"{today['s21_min']:.2f}", "", ""))
    header = ("Lever", "Corner", "gm (mS)", "Cell current (mA)", "Compression at 0.16 / 0.19 V (dB)",
              "P1dB, gate side (dBm)", "Vdsat n / p (V)", "Drain room (V)", "P1dB, drain side (dBm)",
              "P1dB (dBm)", "Lowest S21 (dB)",
              "Added gate C (fF)", "NF at 2 GHz (dB)")
    lines = [".. Generated by studies/cell_budget.py from the curves of the kit and the local sign-off run of",
             "   2026-12-21 (build/signoff/da/spec); do not edit.", ""]
    lines += rst_table(header, body)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
