"""Sizing and building of a design: `railda size` and `railda build`."""

import dataclasses
from pathlib import Path

import numpy as np
import yaml

from railda import bias as reference
from railda import core as cells
from railda import devices, linear, ngspice, synthesis
from railda.files import read_mapping, templates
from railda.kit import read_capacitance_facts, read_metal_facts, read_passive_facts
from railda.layout.ladder import ladder_tcl
from railda.pimodel import pi_model, write_pi_library
from railda.primitives import MIM, N_FET, P_FET, P_FET_LVT, Transistor
from railda.specification import read_specification
from railda.spiral import SpiralError, load_library, turns_of

LIMITS = Path("signoff/da.limits.toml")
LIBRARY = Path("designs/spirals.yaml")

# The plain cell of the first core: a 20-finger cell under a 40-finger source on the fixed feed
PLAIN_CORE = cells.Core(
    cell=Transistor(N_FET, length_um=0.18, finger_width_um=10.0, fingers=20),
    replica_fingers=2,
    reference_current_ua=500.0,
    source=Transistor(P_FET, length_um=0.18, finger_width_um=10.0, fingers=40),
    mirror_fingers=8,
    vb_decoupling_pf=40.0,
    vp_decoupling_pf=10.0,
    vdd_decoupling_pf=40.0,
    vdd_damping_ohm=5.0,
    vdd_damped_share=0.9,
    gate_termination_ohm=34.0,
    drain_termination_ohm=44.0,
    termination_kind="generic",
    feed="fixed",
)

# Core chosen by hand until a search over the corners chooses it. The divided complementary
# cell of studies/divided_cells.py (comp_15_divided) stays a candidate, because the bias bench's
# loaded operating points of its servo fall into a false state (doc/gain_cell.rst).
HAND_CORE = PLAIN_CORE

# Line ends and the rule that chooses the lines, by hand until a search over the corners chooses them
HAND_LINE_ENDS = {name: synthesis.LineEnd("whole") for name in synthesis.ENDS}
HAND_LINE_CHOICE = synthesis.LineChoice()

# Bias cell chosen by hand: constant-gm reference with res_high_po, sized for the core's
# reference current at tt; the buffer and its compensation from the study of doc/bias.rst
HAND_BIAS = reference.Bias(
    reference_fingers=1,
    pair_ratio=4,
    resistor_width_um=5.73,
    resistor_length_um=2.4,
    mirror=Transistor(P_FET_LVT, length_um=0.5, finger_width_um=5.0, fingers=4),
    startup_width_um=1.0,
    startup_length_um=0.5,
    pull_up_ohm=200e3,
    pair=Transistor(N_FET, length_um=0.5, finger_width_um=5.0, fingers=2),
    load=Transistor(P_FET_LVT, length_um=1.0, finger_width_um=5.0, fingers=6),
    tail_width_um=8.0,
    pass_device=Transistor(P_FET_LVT, length_um=0.5, finger_width_um=5.0, fingers=48),
    sink_fingers=3,
    compensation_pf=10.0,
    sense_ohm=60e3,
)

# The gate bias of the full core can sit some mV off the replica's own. Part of that is
# rounding in ngspice around the kit diodes' series resistance of about 1 nohm, which moved
# the gate bias by 10 mV in one bench, so the diodes are sized 1% above the total.
ESD_MARGIN = 0.01

# Linear-model and bench grid
FREQUENCIES_HZ = np.linspace(0.1e9, 6e9, 119)
UPPER_STRETCH_HZ = 4e9


class DesignError(ValueError):
    pass


def _tt(corners):
    return next(corner for corner in corners if corner.name == "tt")


def spiral_table(spirals, band_centre_hz):
    metal = read_metal_facts()
    capacitance = read_capacitance_facts()
    return {spiral.name: pi_model(spiral, metal, capacitance, band_centre_hz) for spiral in spirals}


def estimated_drain_v(core, specification):
    """Drain level for the small-signal runs of sizing: the feed's target, or the termination's drop alone."""
    if core.feed != "fixed":
        return core.feed_target_v
    cells_ma = sum(stage.cell_current_ma for stage in core.stages_of(specification.stages))
    current = cells_ma * 1e-3 * max(0.0, 1 - core.k)
    return specification.vdd - current * specification.z0_ohm


def drain_levels(vdd, termination_ohm, spiral_ohms, cell_ma, source_ma):
    """DC level of each drain node, section 1 first.

    The termination carries every cell's current less its source's, and each drain spiral
    carries that of the sections beyond it. spiral_ohms lists the spirals from the
    termination's end; the last one, to the output, carries no DC.
    """
    if not len(cell_ma) == len(source_ma) <= len(spiral_ohms):
        raise DesignError(f"{len(cell_ma)} cells, {len(source_ma)} sources and {len(spiral_ohms)} spirals")
    drawn = [cell - source for cell, source in zip(cell_ma, source_ma)]
    level = vdd - sum(drawn) * 1e-3 * termination_ohm
    levels = []
    for index in range(len(drawn)):
        level -= sum(drawn[index:]) * 1e-3 * spiral_ohms[index]
        levels.append(level)
    return levels


def measure(core, bias_cell, corners, specification, work, frequencies=FREQUENCIES_HZ):
    """Bias and diode coefficients at every corner, then each stage's cell and drain source at tt."""
    work = Path(work)
    bias = devices.bias_points(corners, core, specification.vdd, work / "bias", bias_cell, specification.stages)
    tt = bias["tt"]
    drain_v = estimated_drain_v(core, specification)
    # the complementary cell's servo sets the sources' gates so that each source carries its cell;
    # a taper scales each source with its cell, so one level serves every stage
    source_gate = (tt["vp"] if core.cell_form == "plain" else
                   devices.balancing_source_gate(core, _tt(corners), work / "devices", tt["vb"], drain_v))
    measured = {}
    for index, stage in enumerate(core.stages_of(specification.stages), 1):
        if stage not in measured:
            folder = work / ("devices" if not core.taper else f"devices_stage{index}")
            measured[stage] = cell_facts(stage, _tt(corners), specification, folder, tt["vb"], source_gate, drain_v,
                                         frequencies)
    return {
        "bias": {name: {"vb": entry["vb"], "vp": entry["vp"]} for name, entry in bias.items()},
        "coefficients": {name: {"n": entry["n"], "p": entry["p"]} for name, entry in bias.items()},
        "drain_v": drain_v,
        "cells": [measured[stage] for stage in core.stages_of(specification.stages)],
    }


def cell_facts(stage, corner, specification, folder, gate_v, source_gate_v, drain_v, frequencies=FREQUENCIES_HZ):
    """One stage's cell and drain source: its two-port, the source's y22 and their capacitances at the band centre."""
    y, source_y = devices.device_admittances(stage, corner, frequencies, folder, gate_v, source_gate_v, drain_v)
    centre = int(np.argmin(np.abs(frequencies - specification.band_centre_hz)))
    omega = 2 * np.pi * frequencies[centre]
    z0 = specification.z0_ohm
    input_ff = float(devices.input_capacitance(y, frequencies, z0 / 2)[centre] * 1e15)
    facts = {
        "y": y,
        "source_y": source_y,
        "input_ff": input_ff,
        "output_ff": float(devices.output_capacitance(y, frequencies, z0 / 2)[centre] * 1e15),
        "source_ff": float(np.imag(source_y[centre]) / omega * 1e15),
    }
    if stage.cell_form == "complementary":
        # the same cell without its coupled source: the difference is the source's divided gate
        plain = dataclasses.replace(stage, cell_form="plain")
        plain_y, _ = devices.device_admittances(plain, corner, frequencies, Path(f"{folder}_plain"), gate_v,
                                                source_gate_v, drain_v)
        facts["input_ff"] = float(devices.input_capacitance(plain_y, frequencies, z0 / 2)[centre] * 1e15)
        facts["source_gate_ff"] = input_ff - facts["input_ff"]
        facts["coupling_ff"] = cells.coupling_ff(stage, read_passive_facts())
    if stage.divided:
        facts["division_ff"] = cells.division_ff(stage, read_passive_facts())
    return facts


# Parts of a gate section that the measured cell carries
CELL_GATE_PARTS = ("cell_input", "source_gate")


def section_parts(specification, diode_sizes, facts):
    """Intrinsic capacitance of each section at tt, other than spiral oxide."""
    tt = facts["coefficients"]["tt"]
    gate, drain = [], []
    for index, cell in enumerate(facts["cells"]):
        n = diode_sizes["n"][index]
        p = diode_sizes["p"][index]
        gate.append({
            "diode_n": tt["n"].capacitance(n["width_um"], n["length_um"]),
            "diode_p": tt["p"].capacitance(p["width_um"], p["length_um"]),
            "cell_input": cell["input_ff"],
            **({"source_gate": cell["source_gate_ff"]} if "source_gate_ff" in cell else {}),
        })
        drain.append({"cell_output": cell["output_ff"], "source_output": cell["source_ff"]})
    return gate, drain


def diode_totals(specification, diode_sizes, coefficients):
    """Least total of each polarity over the corners; below the specification's total is refused."""
    least = {}
    for kind in ("n", "p"):
        totals = {corner: sum(table[kind].capacitance(size["width_um"], size["length_um"])
                              for size in diode_sizes[kind])
                  for corner, table in coefficients.items()}
        value, corner = devices.check_total(totals, specification.esd_total_ff, f"{kind} diodes")
        least[kind] = {"capacitance_ff": round(value, 2), "corner": corner}
    return least


def size_diodes(specification, coefficients):
    """Square diodes that hold each section's share of the total at every corner, with a margin."""
    sizes = {}
    for kind in ("n", "p"):
        sizes[kind] = []
        for target in specification.esd_targets_ff():
            side = devices.size_square_diode(coefficients, kind, target * (1 + ESD_MARGIN))
            sizes[kind].append({"width_um": side, "length_um": side})
    return sizes, diode_totals(specification, sizes, coefficients)


def size(specification_path, out_path, work="build/size", core=HAND_CORE, bias=HAND_BIAS, choice=HAND_LINE_CHOICE):
    """Choose diodes and spirals for a specification, a core, a bias cell and a line choice; write the sized design."""
    specification = read_specification(specification_path)
    corners = ngspice.read_corners(LIMITS)
    facts = measure(core, reference.bias_netlist(bias, core, read_passive_facts(), specification.stages),
                    corners, specification, work)
    diode_sizes, least = size_diodes(specification, facts["coefficients"])
    table = spiral_table(load_library(LIBRARY), specification.band_centre_hz)
    gate_parts, drain_parts = section_parts(specification, diode_sizes, facts)
    gate_spirals, drain_spirals = synthesis.choose_spirals(
        specification.z0_ohm, specification.r, table, gate_parts, drain_parts, ends=HAND_LINE_ENDS,
        least_gate_ohm=choice.least_gate_ohm(specification.z0_ohm), rule=choice.rule)

    sized = {
        "specification": str(specification_path),
        **cells.core_record(core),
        "bias": reference.bias_record(bias),
        "bias_v": {name: {"vb": round(entry["vb"], 4), "vp": round(entry["vp"], 4)}
                   for name, entry in facts["bias"].items()},
        "diodes": diode_sizes,
        "gate_spirals": gate_spirals,
        "drain_spirals": drain_spirals,
        "line_ends": synthesis.line_end_record(HAND_LINE_ENDS),
        "line_choice": synthesis.line_choice_record(choice),
        "least_diode_capacitance": least,
    }
    header = (f"# Generated by railda size from {specification_path}; do not edit.\n"
              "# Decisions of the sized design; padding is derived from them by railda build.\n")
    Path(out_path).write_text(header + yaml.safe_dump(sized, sort_keys=False))
    return sized


SIZED_KEYS = {"specification", *cells.CORE_KEYS, "bias", "bias_v", "diodes", "gate_spirals", "drain_spirals",
              "line_ends", "line_choice", "least_diode_capacitance"}


def read_sized(path):
    data = read_mapping(path, "sized design", DesignError)
    missing = SIZED_KEYS - set(data)
    if missing:
        raise DesignError(f"{path}: missing key {', '.join(sorted(missing))}")
    unknown = set(data) - SIZED_KEYS - {cells.TAPER_KEY}
    if unknown:
        raise DesignError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    try:
        core = cells.read_core(data, path)
        reference.read_bias(data, path)
        synthesis.read_line_ends(data["line_ends"], path)
        synthesis.read_line_choice(data["line_choice"], path)
    except (cells.CoreError, reference.BiasError, synthesis.SynthesisError) as error:
        raise DesignError(str(error)) from None
    return data, core


def check_bias_band(sized_path, data, measured):
    """The recorded vb of every corner must lie within the band that the diodes were sized for."""
    recorded = data["bias_v"]
    if not isinstance(recorded, dict):
        raise DesignError(f"{sized_path}: bias_v must be a mapping of corners")
    for corner, entry in measured.items():
        entry_recorded = recorded.get(corner)
        value = entry_recorded.get("vb") if isinstance(entry_recorded, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{sized_path}: no recorded vb at {corner}")
        if abs(entry["vb"] - value) > devices.BAND_V + 1e-9:
            raise DesignError(f"{sized_path}: vb at {corner} is {entry['vb']:.4f} V on the bias of this "
                              f"design, outside the band of {devices.BAND_V * 1e3:g} mV either side of "
                              f"the recorded {value:.4f} V that the diodes were sized for; size it again")


def build(sized_path, out_folder):
    """Padding from the sized decisions, then the cells, the line netlists, tables and linear model."""
    data, core = read_sized(sized_path)
    specification = read_specification(data["specification"])
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    spirals = {spiral.name: spiral for spiral in load_library(LIBRARY)}
    for line in ("gate_spirals", "drain_spirals"):
        names = data[line]
        if not isinstance(names, list) or len(names) != specification.stages + 1:
            raise DesignError(f"{sized_path}: {specification.stages} stages need "
                              f"{specification.stages + 1} {line.replace('_', ' ')}")
        for name in names:
            try:
                turns_of(name)
            except SpiralError as error:
                raise DesignError(f"{sized_path}: {error}") from None
            if name not in spirals:
                raise DesignError(f"{sized_path}: {name} is not a library spiral")
    for kind in ("n", "p"):
        sizes = data["diodes"].get(kind) if isinstance(data["diodes"], dict) else None
        if not isinstance(sizes, list) or len(sizes) != specification.stages:
            raise DesignError(f"{sized_path}: diodes {kind} must list one size for each stage")
        for size in sizes:
            values = [size.get(key) if isinstance(size, dict) else None for key in ("width_um", "length_um")]
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                       for value in values):
                raise DesignError(f"{sized_path}: diode size {size!r} needs positive width_um and length_um")

    corners = ngspice.read_corners(LIMITS)
    bias = reference.read_bias(data, sized_path)
    bias_cell = reference.bias_netlist(bias, core, read_passive_facts(), specification.stages)
    facts = measure(core, bias_cell, corners, specification, out / "runs")
    check_bias_band(sized_path, data, facts["bias"])
    least = check_diode_totals(sized_path, specification, data, facts["coefficients"])
    metal = read_metal_facts()
    capacitance = read_capacitance_facts()
    table = {model.cell: model for model in write_pi_library(
        spirals.values(), out / "spirals_pi.spice", metal, capacitance, specification.band_centre_hz)}
    gate_parts, drain_parts = section_parts(specification, data["diodes"], facts)
    ends = synthesis.read_line_ends(data["line_ends"], sized_path)
    try:
        synthesis.check_symmetric_ends(ends, data["gate_spirals"], data["drain_spirals"], table)
    except synthesis.SynthesisError as error:
        raise DesignError(f"{sized_path}: {error}") from None
    choice = synthesis.read_line_choice(data["line_choice"], sized_path)
    try:
        gate, drain = synthesis.lay_out_lines(specification.z0_ohm, specification.r, data["gate_spirals"],
                                              data["drain_spirals"], table, gate_parts, drain_parts,
                                              least_gate_ohm=choice.least_gate_ohm(specification.z0_ohm))
    except synthesis.SynthesisError as error:
        raise DesignError(f"{sized_path}: {error}") from None
    passive = read_passive_facts()
    halves = half_section_parts(synthesis.half_sections(ends, gate, drain, table), passive)

    sections = cells.ladder_sections(data["diodes"], specification.stages)
    parts = cells.write_cells(out, core, sections, [section.padding_ff for section in gate],
                              [section.padding_ff for section in drain], passive, specification.vdd)
    (out / "esd_ladder.tcl").write_text(ladder_tcl(sections))
    (out / "core_parts.yaml").write_text(
        "# Generated by railda build: the core's padding, resistors and decoupling; do not edit.\n"
        + yaml.safe_dump(parts, sort_keys=False))
    write_lines_netlist(out / "da_lines.spice", specification, data, halves)
    (out / "bias.spice").write_text(bias_cell)

    lumped = [lumped_cell_values(cell, FREQUENCIES_HZ, specification.band_centre_hz) for cell in facts["cells"]]
    write_line_table(out / "lines.yaml", specification, gate, drain, data, halves)
    write_ideal_netlist(out / "da_ideal.spice", specification, data, table, gate, drain, lumped, halves,
                        series_ff=[{"source_gate": cell.get("coupling_ff"), "cell_input": cell.get("division_ff")}
                                   for cell in facts["cells"]])
    network = linear_model(specification, data, table, gate, drain, facts["cells"], halves)
    network.write_touchstone(str(out / "linear"))
    ideal = ideal_model(specification, data, table, gate, drain, lumped, halves)
    ideal.write_touchstone(str(out / "ideal"))
    result = linear.figures(network, [edge * 1e9 for edge in specification.band_ghz], UPPER_STRETCH_HZ)
    (out / "linear_figures.yaml").write_text(
        "# Generated by railda build: linear model at tt, 27 C; do not edit.\n"
        + yaml.safe_dump({key: round(value, 3) for key, value in result.items()}, sort_keys=False))
    return {"gate": gate, "drain": drain, "figures": result, "network": network, "ideal": ideal,
            "facts": facts, "lumped": lumped, "table": table, "least_diode_capacitance": least,
            "core": core, "parts": parts, "halves": halves}


def check_diode_totals(sized_path, specification, data, coefficients):
    """Totals recomputed from the sized diodes at every corner, against the total and the record."""
    try:
        least = diode_totals(specification, data["diodes"], coefficients)
    except devices.SizingError as error:
        raise DesignError(f"{sized_path}: {error}") from None
    recorded = data["least_diode_capacitance"]
    for kind, figure in least.items():
        entry = recorded.get(kind) if isinstance(recorded, dict) else None
        if not isinstance(entry, dict) or entry.get("corner") != figure["corner"] \
                or not isinstance(entry.get("capacitance_ff"), (int, float)) \
                or abs(entry["capacitance_ff"] - figure["capacitance_ff"]) > 0.01:
            raise DesignError(f"{sized_path}: least_diode_capacitance of the {kind} diodes records "
                              f"{entry!r}, but the sizes give {figure['capacitance_ff']} fF "
                              f"at {figure['corner']}")
    return least


def lumped_cell_values(cell, frequencies, band_centre_hz):
    """Unilateral small-signal values of a stage's cell at the band centre, its drain source's conductance added."""
    y = cell["y"]
    centre = int(np.argmin(np.abs(frequencies - band_centre_hz)))
    return {
        # the whole cell's input: in the complementary cell its source's divided gate too
        "input_capacitance": (cell["input_ff"] + cell.get("source_gate_ff", 0.0)) * 1e-15,
        "transconductance": float(np.real(y[centre, 1, 0])),
        "output_conductance": float(np.real(y[centre, 1, 1] + cell["source_y"][centre])),
        "output_capacitance": cell["output_ff"] * 1e-15,
    }


def branches(table, names):
    return [linear.SpiralBranch(
        inductance=table[name].inductance_nh * 1e-9,
        resistance=table[name].typical_series_ohm(),
        feedthrough=table[name].feedthrough_ff * 1e-15,
        oxide=table[name].oxide_ff * 1e-15,
        substrate_capacitance=table[name].substrate_ff * 1e-15,
        substrate_resistance=table[name].substrate_ohm) for name in names]


def half_section_parts(halves, passive):
    """Each m-derived half section with its arm's MIM as drawn: plate side, count and fF."""
    result = []
    for half in halves:
        side, count = cells.mim_plates(half.arm_ff, passive)
        result.append({"half": half, "side": side, "count": count,
                       "capacitance_ff": passive.mim_ff(side, side) * count})
    return result


def end_two_ports(table, halves, omega):
    """ABCD of the half sections, by line and position (start, end), None where a line ends plainly."""
    ends = {"gate": [None, None], "drain": [None, None]}
    for part in halves:
        half = part["half"]
        line, position, _, _ = synthesis.ENDS[half.end]
        series, arm = branches(table, [half.series, half.arm])
        ends[line][0 if position == 0 else 1] = linear.half_section_abcd(
            omega, series, arm, part["capacitance_ff"] * 1e-15, outer_first=position == 0)
    return tuple(ends["gate"]), tuple(ends["drain"])


def _amplifier(specification, data, table, gate, drain, cell_ys, frequencies, carried, halves=()):
    """Cells and spirals carry their own capacitance, so the node shunts hold the rest.

    `cell_ys` gives each stage's cell, and `carried` names the drain parts that they already hold.
    """
    omega = 2 * np.pi * frequencies

    def shunts(sections, names):
        return [1j * omega * (section.capacitance_ff - sum(section.intrinsic_ff[name] for name in names)
                              - section.intrinsic_ff["spiral_oxide"]) * 1e-15 for section in sections]

    gate_ends, drain_ends = end_two_ports(table, halves, omega)
    return linear.amplifier(frequencies, specification.z0_ohm, branches(table, data["gate_spirals"]),
                            branches(table, data["drain_spirals"]),
                            shunts(gate, [name for name in CELL_GATE_PARTS if name in gate[0].intrinsic_ff]),
                            shunts(drain, carried), list(cell_ys),
                            data["terminations"]["gate_ohm"], data["terminations"]["drain_ohm"],
                            gate_ends, drain_ends)


def linear_model(specification, data, table, gate, drain, cells, halves=(), frequencies=FREQUENCIES_HZ):
    """The amplifier with each stage's measured cell and drain source, diodes as capacitors and padding."""
    ys = []
    for cell in cells:
        y = np.array(cell["y"], dtype=complex, copy=True)
        y[:, 1, 1] += cell["source_y"]
        ys.append(y)
    return _amplifier(specification, data, table, gate, drain, ys, frequencies,
                      ["cell_output", "source_output"], halves)


def ideal_model(specification, data, table, gate, drain, lumped, halves=(), frequencies=FREQUENCIES_HZ):
    """The same amplifier with each stage's lumped cell of the ideal-L netlist."""
    cell_ys = [linear.lumped_cell(2 * np.pi * frequencies, **values) for values in lumped]
    return _amplifier(specification, data, table, gate, drain, cell_ys, frequencies, ["cell_output"], halves)


def line_elements(specification, data, halves=()):
    """Spirals (tag, cell, left and right node) and half-section MIMs (tag, node, part) of both lines.

    An m-derived half section moves its end spiral's outer node to OUTER_half, puts its series
    spiral between that and the outer node, and its arm from the outer node to OUTER_arm, where
    the MIM returns it to ground.
    """
    stages = specification.stages
    by_end = {part["half"].end: part for part in halves}
    spirals, mims = [], []
    for line, names in (("gate", data["gate_spirals"]), ("drain", data["drain_spirals"])):
        nodes = _nodes(line, stages)
        for index, name in enumerate(names):
            spirals.append({"tag": f"{line}{index}", "cell": name, "left": nodes[index], "right": nodes[index + 1]})
    for end, (line, position, outer, _) in synthesis.ENDS.items():
        if end not in by_end:
            continue
        part = by_end[end]
        end_spiral = next(spiral for spiral in spirals
                          if spiral["tag"] == f"{line}{0 if position == 0 else stages}")
        middle = f"{outer}_half"
        end_spiral["left" if position == 0 else "right"] = middle
        left, right = (outer, middle) if position == 0 else (middle, outer)
        spirals.append({"tag": f"{end}_series", "cell": part["half"].series, "left": left, "right": right})
        spirals.append({"tag": f"{end}_arm", "cell": part["half"].arm, "left": outer, "right": f"{outer}_arm"})
        mims.append({"tag": f"{end}_mim", "node": f"{outer}_arm", "part": part})
    return spirals, mims


def write_lines_netlist(path, specification, data, halves=()):
    """The da_lines subcircuit: every spiral of both lines as its pi-model, and the half sections' MIMs."""
    stages = specification.stages
    spirals, mims = line_elements(specification, data, halves)
    ports = _nodes("gate", stages) + _nodes("drain", stages) + ["sub"]
    Path(path).write_text(templates.get_template("da_lines.spice.j2").render(
        ports=ports, spirals=spirals, mims=mims, mim_device=MIM, number=lambda value: f"{value:.6g}"))


def write_line_table(path, specification, gate, drain, data, halves=()):
    rows = []
    for line, sections, spirals in (("gate", gate, data["gate_spirals"]),
                                    ("drain", drain, data["drain_spirals"])):
        for section in sections:
            rows.append({
                "line": line,
                "section": section.index,
                "inductance_nh": round(section.inductance_nh, 4),
                "capacitance_ff": round(section.capacitance_ff, 2),
                "intrinsic_ff": {key: round(value, 2) for key, value in section.intrinsic_ff.items()},
                "padding_ff": round(section.padding_ff, 2),
                "impedance_ohm": round(section.impedance_ohm, 3),
                "cutoff_ghz": round(section.cutoff_hz / 1e9, 4),
            })
    table = {
        "z0_ohm": specification.z0_ohm,
        "r": specification.r,
        "gate_spirals": data["gate_spirals"],
        "drain_spirals": data["drain_spirals"],
        "cutoff_ratios": [round(ratio, 4) for ratio in synthesis.cutoff_ratios(gate, drain)],
        "sections": rows,
        "line_ends": data["line_ends"],
        "line_choice": data["line_choice"],
        "half_sections": [{"end": part["half"].end, "m": part["half"].m, "series": part["half"].series,
                           "arm": part["half"].arm, "arm_ff": round(part["capacitance_ff"], 2)}
                          for part in halves],
    }
    Path(path).write_text("# Generated by railda build; do not edit.\n" + yaml.safe_dump(table, sort_keys=False))


def _nodes(line, stages):
    if line == "gate":
        return ["in"] + [f"g{index}" for index in range(1, stages + 1)] + ["gt"]
    return ["dt"] + [f"d{index}" for index in range(1, stages + 1)] + ["out"]


def write_ideal_netlist(path, specification, data, table, gate, drain, lumped, halves=(),
                        frequencies=FREQUENCIES_HZ, series_ff=None):
    """The ideal-L netlist with each stage's lumped cell. `series_ff` gives, for each stage, the
    MIM (fF) in series with a gate part where one stands between the line node and the device:
    the complementary cell's coupling MIM before its source's gate, a divided cell's MIM before
    the cell's gate."""
    stages = specification.stages
    series_ff = [{name: value for name, value in entry.items() if value} for entry in (series_ff or [{}] * stages)]
    branches = []
    elements, mims = line_elements(specification, data, halves)
    spirals = []
    for element in elements:
        model = table[element["cell"]]
        spirals.append({
            **element,
            "inductance": model.inductance_nh * 1e-9, "resistance": model.typical_series_ohm(),
            "feedthrough": model.feedthrough_ff * 1e-15, "oxide": model.oxide_ff / 2 * 1e-15,
            "substrate_capacitance": model.substrate_ff * 1e-15,
            "substrate_resistance": model.substrate_ohm,
        })
    shunts = [{"name": mim["tag"], "node": mim["node"], "value": mim["part"]["capacitance_ff"] * 1e-15}
              for mim in mims]
    for line, sections in (("gate", gate), ("drain", drain)):
        for section in sections:
            node = _nodes(line, stages)[section.index]
            series = series_ff[section.index - 1] if line == "gate" else {}
            parts = {key: value for key, value in section.intrinsic_ff.items()
                     if key != "spiral_oxide" and key not in series}
            parts["padding"] = section.padding_ff
            for part, value in parts.items():
                shunts.append({"name": f"{part}_{node}", "node": node, "value": value * 1e-15})
            for part, mim in series.items():
                if part not in section.intrinsic_ff:
                    continue
                # the MIM in series with the rest of the part, as drawn
                total = section.intrinsic_ff[part]
                if not 0 < total < mim:
                    raise DesignError(f"{part.replace('_', ' ')} adds {total:.1f} fF at {node}, which the "
                                      f"{mim:.1f} fF MIM before it cannot give in series")
                branches.append({"name": f"{part}_{node}", "node": node, "inner": f"{part}_{node}_inner",
                                 "coupling": mim * 1e-15, "rest": 1 / (1 / total - 1 / mim) * 1e-15})
    text = templates.get_template("da_ideal.spice.j2").render(
        name=specification.name, spirals=spirals, shunts=shunts, branches=branches, stages=stages,
        cells=[{"transconductance": values["transconductance"], "output_resistance": 1 / values["output_conductance"]}
               for values in lumped],
        z0=specification.z0_ohm, gate_end=data["terminations"]["gate_ohm"],
        drain_start=data["terminations"]["drain_ohm"], count=len(frequencies), start=frequencies[0],
        stop=frequencies[-1],
        number=lambda value: f"{value:.15g}")
    Path(path).write_text(text)
