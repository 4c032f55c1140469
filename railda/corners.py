"""The linear model at each corner, built from the core's parts, held to the transistor-level sparam bench.

At each corner the sparam bench runs first. Its operating point then biases the parts of a
second run: the gain cells and drain sources as two-ports at their own node voltages, the
ladder at each gate node, the padding capacitors, the spirals' DC resistance and the two
terminations looking into the core. The cascade of those parts is compared with the bench.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from railda import devices, linear, ngspice, synthesis
from railda.design import FREQUENCIES_HZ, LIBRARY, LIMITS, read_sized, spiral_table
from railda.files import read_mapping
from railda.specification import read_specification
from railda.spiral import load_library

# Agreement asked of the cascade over the band
S21_LIMIT_DB = 0.3
S11_LIMIT_DB = 1.0

BENCH = Path("benches/sparam.sp")


class ComparisonError(ValueError):
    pass


def _header(corner, build):
    build = Path(build).resolve()
    return [*ngspice.model_lines(*corner.models), f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}",
            *(f".include {build / name}" for name in
              ("spirals_pi.spice", "da_lines.spice", "esd_ladder.spice", "da_core.spice", "bias.spice"))]


def run_bench(corner, build, folder, bench=BENCH):
    """The sparam bench at one corner: its printed figures and its S-parameters."""
    lines = Path(bench).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ComparisonError(f"{bench}: no title line")
    deck = "\n".join([lines[0], *_header(corner, build), *lines[1:], ""])
    text = ngspice.run(deck, folder, "sparam")
    names = ["gate1_v", "gate2_v", "gate3_v", "mirror_v", "drain1_v", "drain2_v", "drain3_v"]
    ngspice.values(text, names)
    return ngspice.all_values(text), linear.read_ngspice_sparameters(Path(folder) / "sparameters.dat")


def _spiral_names(data):
    return sorted(set(data["gate_spirals"]) | set(data["drain_spirals"]))


def parts_deck(corner, build, core, parts, data, bias, frequencies=FREQUENCIES_HZ):
    """One run that measures every part of the cascade at the bench's operating point."""
    start, stop, count = frequencies[0], frequencies[-1], len(frequencies)
    lines = ["Parts of the linear model", *_header(corner, build), f"vsupply VDD 0 {corner.vdd:g}"]
    vectors = []

    # cells and drain sources; divided gates sit at vb, not at their line nodes
    if core.divided and "vb_v" not in bias:
        raise ComparisonError("the sparam bench printed no vb_v, which the divided cells' gates take")
    for index, stage in enumerate(core.stages_of(3), 1):
        gate, drain, mirror = bias[f"gate{index}_v"], bias[f"drain{index}_v"], bias["mirror_v"]
        for part_lines, currents in (devices.cell_lines(stage, index, gate, drain, mirror, "VDD", bias.get("vb_v")),
                                     devices.source_lines(stage, index, mirror, drain, "VDD")):
            lines += part_lines
            vectors += currents

    # ladder and the bias cell's sense, one gate node driven at a time
    for index in range(1, 4):
        nodes = [f"lq{index}_{node}" for node in range(1, 4)]
        for node in range(1, 4):
            level = bias[f"gate{node}_v"]
            drive = " ac 1" if node == index else ""
            lines.append(f"vl{index}_{node} {nodes[node - 1]} 0 {level:.6g}{drive}")
        lines.append(f"xladder{index} {' '.join(nodes)} VDD 0 esd_ladder")
        # the bias cell's sense resistors load the gate nodes too
        lines += [f"xsense_load{index} sense_iref{index} sense_vb{index} {' '.join(nodes)} VDD 0 bias",
                  core.replica.instance(f"sense_replica{index}", f"sense_iref{index}", f"sense_iref{index}", "0", "0")]
        vectors.append(f"-i(vl{index}_{index})")

    # padding capacitors as drawn
    for number, shunt in enumerate(parts["padding"]):
        lines.append(f"vpad{number} pad{number} 0 0 ac 1")
        if shunt["count"]:
            multiple = f" m={shunt['count']}" if shunt["count"] > 1 else ""
            lines.append(f"xpad{number} pad{number} 0 sky130_fd_pr__cap_mim_m3_1 "
                         f"w={shunt['side']:g} l={shunt['side']:g}{multiple}")
        else:
            lines.append(f"rpad{number} pad{number} 0 1e12")
        vectors.append(f"-i(vpad{number})")

    # terminations, looking into a second core with every line node held
    held = {"g1": bias["gate1_v"], "g2": bias["gate2_v"], "g3": bias["gate3_v"], "gt": bias["gate3_v"],
            "d1": bias["drain1_v"], "d2": bias["drain2_v"], "d3": bias["drain3_v"], "dt": bias["drain1_v"]}
    for node, level in held.items():
        drive = " ac 1" if node in ("gt", "dt") else ""
        lines.append(f"vhold_{node} hold_{node} 0 {level:.6g}{drive}")
    # the probe's buffer senses its own output, so that it holds vb at the replica's gate while
    # the gate nodes are held; above its loop's bandwidth vb sees the decoupling and the pass device
    lines += ["xprobe_bias hold_iref hold_vb hold_vb hold_vb hold_vb VDD 0 bias",
              "xprobe hold_g1 hold_g2 hold_g3 hold_gt hold_d1 hold_d2 hold_d3 hold_dt hold_iref hold_vb VDD 0 da_core"]
    vectors += ["-i(vhold_gt)", "-i(vhold_dt)"]

    # spirals at DC
    dc_lines = []
    for number, name in enumerate(_spiral_names(data)):
        lines += [f"vspiral{number} spiral{number} 0 0.01", f"xspiral{number} spiral{number} 0 0 {name}_pi"]
        dc_lines.append(f"let spiral_ohm_{number} = -0.01 / i(vspiral{number})")

    lines += [".control", "set num_threads=1", "op", *dc_lines,
              "print " + " ".join(f"spiral_ohm_{number}" for number in range(len(dc_lines))),
              f"ac lin {count} {start:.9g} {stop:.9g}",
              *(f"let part{number} = {vector}" for number, vector in enumerate(vectors)),
              "wrdata parts.dat " + " ".join(f"part{number}" for number in range(len(vectors))),
              ".endc", ".end", ""]
    return "\n".join(lines), len(vectors)


def corner_model(corner, build, core, parts, data, table, specification, bias, folder,
                 frequencies=FREQUENCIES_HZ):
    """The cascade at one corner from its measured parts."""
    deck, count = parts_deck(corner, build, core, parts, data, bias, frequencies)
    text = ngspice.run(deck, folder, "parts")
    names = _spiral_names(data)
    resistance = ngspice.values(text, [f"spiral_ohm_{number}" for number in range(len(names))])
    resistance = {name: resistance[f"spiral_ohm_{number}"] for number, name in enumerate(names)}
    rows = np.array(ngspice.read_table(Path(folder) / "parts.dat", 3 * count))
    if len(rows) != len(frequencies) or not np.allclose(rows[:, 0], frequencies, rtol=1e-6):
        raise ComparisonError(f"{folder}/parts.dat does not hold the {len(frequencies)} frequencies asked for")
    # wrdata writes frequency, real and imaginary part for every vector, in the deck's order
    measured = [rows[:, 3 * index + 1] + 1j * rows[:, 3 * index + 2] for index in range(count)]
    return cascade(measured, resistance, parts, data, table, specification, frequencies,
                   sources=core.cell_form == "plain")


def cascade(measured, resistance, parts, data, table, specification, frequencies=FREQUENCIES_HZ, sources=True):
    """The amplifier from the parts' admittances in the order of `parts_deck`.

    Per cell y11, y21, y12, y22 and, unless the source is in the cell's two-port (`sources`
    false, the complementary cell), the source's output admittance; the ladder at each gate
    node; every padding capacitor, gate line first; the two terminations.
    """
    expected = 3 * (5 if sources else 4) + 3 + len(parts["padding"]) + 2
    if len(measured) != expected:
        raise ComparisonError(f"{len(measured)} measured parts, expected {expected}")
    if len(parts["padding"]) != 6:
        raise ComparisonError(f"{len(parts['padding'])} padding capacitors, expected three on each line")
    measured = iter(measured)
    part = lambda: next(measured)

    cells = []
    for _ in range(3):
        y = np.empty((len(frequencies), 2, 2), dtype=complex)
        y[:, 0, 0], y[:, 1, 0], y[:, 0, 1], y[:, 1, 1] = part(), part(), part(), part()
        if sources:
            y[:, 1, 1] += part()
        cells.append(y)
    ladder = [part() for _ in range(3)]
    padding = [part() for _ in parts["padding"]]
    gate_end, drain_start = 1 / part(), 1 / part()

    def branches(spirals):
        return [linear.SpiralBranch(
            inductance=table[name].inductance_nh * 1e-9, resistance=resistance[name],
            feedthrough=table[name].feedthrough_ff * 1e-15, oxide=table[name].oxide_ff * 1e-15,
            substrate_capacitance=table[name].substrate_ff * 1e-15,
            substrate_resistance=table[name].substrate_ohm) for name in spirals]

    gate_shunt = [ladder[index] + padding[index] for index in range(3)]
    drain_shunt = [padding[3 + index] for index in range(3)]
    return linear.amplifier(frequencies, specification.z0_ohm, branches(data["gate_spirals"]),
                            branches(data["drain_spirals"]), gate_shunt, drain_shunt, cells,
                            gate_end, drain_start)


def band_deviation(model, bench, band_hz):
    """Largest difference in dB of S21 and of S11 over the band."""
    f = bench.frequency.f
    if model.s.shape != bench.s.shape or not np.allclose(model.frequency.f, f, rtol=1e-9):
        raise ComparisonError("the cascade and the bench differ in frequency")
    inside = (f >= band_hz[0] - 1) & (f <= band_hz[1] + 1)
    if inside.sum() < 2:
        raise ComparisonError("fewer than two frequencies inside the band")
    db = lambda network, i, j: 20 * np.log10(np.abs(network.s[inside, i, j]))
    return (float(np.max(np.abs(db(model, 1, 0) - db(bench, 1, 0)))),
            float(np.max(np.abs(db(model, 0, 0) - db(bench, 0, 0)))))


def compare(sized_path, build, work, corners=None, workers=2):
    """Deviation of the cascade from the bench at every corner: {corner: (S21 dB, S11 dB)}.

    The bench's printed figures and the deviations are also written to figures.yaml in `work`.
    """
    data, core = read_sized(sized_path)
    specification = read_specification(data["specification"])
    if specification.stages != 3:
        raise ComparisonError(f"the sparam bench has three stages, the design {specification.stages}")
    halves = [name for name, end in synthesis.read_line_ends(data["line_ends"], sized_path).items()
              if end.kind == "m_derived"]
    if halves:
        raise ComparisonError(f"the cascade of measured parts has no m-derived half sections, which "
                              f"{', '.join(halves)} carry")
    parts = read_mapping(Path(build) / "core_parts.yaml", "core parts of a build", ComparisonError)
    if not isinstance(parts.get("padding"), list) or len(parts["padding"]) != 6:
        raise ComparisonError(f"{build}/core_parts.yaml: padding must list six capacitors")
    table = spiral_table(load_library(LIBRARY), specification.band_centre_hz)
    corners = corners or ngspice.read_corners(LIMITS)
    band = [edge * 1e9 for edge in specification.band_ghz]

    def one(corner):
        folder = Path(work) / corner.name
        bias, bench = run_bench(corner, build, folder)
        model = corner_model(corner, build, core, parts, data, table, specification, bias, folder)
        return corner.name, bias, band_deviation(model, bench, band)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, corners))
    record = {name: {**{key: round(value, 5) for key, value in bias.items()},
                     "cascade_s21_db": round(s21, 4), "cascade_s11_db": round(s11, 4)}
              for name, bias, (s21, s11) in results}
    Path(work, "figures.yaml").write_text(
        "# Written by railda compare-linear: the sparam bench's figures at each corner and the\n"
        "# cascade's deviation from it over the band.\n" + yaml.safe_dump(record, sort_keys=False))
    return {name: deviation for name, _, deviation in results}
