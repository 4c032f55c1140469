"""Small-signal facts of the kit's devices at their operating bias, from ngspice."""

import math
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from railda import ngspice
from railda.core import coupling_elements, division_elements
from railda.kit import read_passive_facts
from railda.primitives import N_DIODE, P_DIODE

# Two square test diodes separate the area and perimeter parts
TEST_SIDES_UM = (10.0, 20.0)
# Band of gate bias either side of each corner's vb over which the diodes hold their totals (V)
BAND_V = 0.03


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class DiodeCoefficients:
    """Junction capacitance per area (fF/um2) and per perimeter (fF/um) at one bias."""

    area: float
    perimeter: float

    def capacitance(self, width, length):
        return self.area * width * length + self.perimeter * 2 * (width + length)


def _groups(corners):
    groups = defaultdict(list)
    for corner in corners:
        groups[corner.models].append(corner)
    return groups


def bias_points(corners, core, vdd, folder, bias_cell, stages=3, workers=3):
    """Bias nodes of the replica and the PMOS mirror, and the diode coefficients there, at every corner.

    `bias_cell` is the netlist of the bias cell, which feeds the replica; its buffer holds vb,
    here tied to its own sense inputs, at the replica's gate. The n diode sits from VSS to the
    gate node and the p diode from the gate node to VDD, so both are reverse biased, by vb and by
    VDD less vb. Each polarity is measured at the edge of the band of gate bias (BAND_V either
    side of vb) where its capacitance is least: the n diode at vb + BAND_V, the p diode at
    vb - BAND_V. One ngspice run serves each model section; its corners differ in temperature.
    """
    groups = list(_groups(corners).items())
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        parts = pool.map(lambda group: _bias_group(*group, core, vdd, folder, bias_cell, stages), groups)
        result = {}
        for part in parts:
            result.update(part)
    return {corner.name: result[corner.name] for corner in corners}


def _bias_group(models, members, core, vdd, folder, bias_cell, stages):
    process, res, cap = models
    lines = [f"Replica bias and ESD diodes, {process}", *ngspice.model_lines(process, res, cap),
             *bias_cell.splitlines(),
             f"vdd vdd 0 {vdd}",
             f"xbias ref vb {' '.join(['vb'] * stages)} vdd 0 bias",
             core.replica.instance("replica", "ref", "ref", "0", "0"),
             core.replica.instance("sink", "vp", "ref", "0", "0"),
             core.mirror.instance("mirror", "vp", "vp", "vdd", "vdd")]
    for index, side in enumerate(TEST_SIDES_UM):
        lines += [
            f"vn{index} n{index} 0 0 ac 1",
            f"xdn{index} 0 n{index} {N_DIODE} area={side * side:g} perim={4 * side:g}",
            f"vp{index} p{index} 0 0 ac 1",
            f"xdp{index} p{index} vdd {P_DIODE} area={side * side:g} perim={4 * side:g}",
        ]
    lines += [".control", "set num_threads=1"]
    for position, corner in enumerate(members):
        lines += [f"option temp={corner.temp:g}", "op",
                  f"let vb_{position} = v(vb)", f"let vp_{position} = v(vp)",
                  f"let n_edge_{position} = v(vb) + {BAND_V:g}", f"let p_edge_{position} = v(vb) - {BAND_V:g}",
                  f"print vb_{position} vp_{position}"]
        lines += [f"alter v{kind}{index} dc = $&{kind}_edge_{position}"
                  for kind in ("n", "p") for index in range(len(TEST_SIDES_UM))]
        lines.append("ac lin 1 1e9 1e9")
        for kind in ("n", "p"):
            for index in range(len(TEST_SIDES_UM)):
                name = f"c{kind}{index}_{position}"
                lines += [f"let {name} = -imag(i(v{kind}{index}))/(2*pi*1e9)*1e15", f"print {name}"]
    lines += [".endc", ".end", ""]
    text = ngspice.run("\n".join(lines), Path(folder) / f"bias_{process}_{res}", "bias")
    result = {}
    for position, corner in enumerate(members):
        bias = ngspice.values(text, [f"vb_{position}", f"vp_{position}"])
        entry = {"vb": bias[f"vb_{position}"], "vp": bias[f"vp_{position}"]}
        for kind in ("n", "p"):
            names = [f"c{kind}{index}_{position}" for index in range(len(TEST_SIDES_UM))]
            measured = ngspice.values(text, names)
            entry[kind] = _split([measured[name] for name in names])
        result[corner.name] = entry
    return result


def _split(capacitances):
    matrix = np.array([[side * side, 4 * side] for side in TEST_SIDES_UM])
    area, perimeter = np.linalg.solve(matrix, np.array(capacitances))
    if not (area > 0 and perimeter > 0):
        raise SizingError(f"diode capacitances {capacitances} fF give no positive area and perimeter part")
    return DiodeCoefficients(float(area), float(perimeter))


def least_capacitance(coefficients, kind, width, length):
    """Smallest capacitance over the corners and the corner that gives it."""
    if not coefficients:
        raise SizingError("no corner to judge the diode capacitance by")
    values = {corner: table[kind].capacitance(width, length) for corner, table in coefficients.items()}
    corner = min(values, key=values.get)
    return values[corner], corner


def check_total(capacitance_by_corner, target_ff, what):
    """A total is judged by its minimum over the corners."""
    if not capacitance_by_corner:
        raise SizingError(f"{what}: no corner was measured")
    corner = min(capacitance_by_corner, key=capacitance_by_corner.get)
    least = capacitance_by_corner[corner]
    if not math.isfinite(least) or least < target_ff:
        raise SizingError(f"{what}: {least:.1f} fF at {corner}, below the {target_ff:g} fF total")
    return least, corner


def size_square_diode(coefficients, kind, target_ff, grid_um=0.01):
    """Side of the smallest square diode that holds `target_ff` at every corner.

    The kit's generator draws a diode about its centre, so the side is held to twice the
    layout's 0.005 um grid and every edge lands on the grid.
    """
    if target_ff <= 0:
        raise SizingError(f"diode target must be positive, got {target_ff} fF")
    side = 0.0
    for table in coefficients.values():
        part = table[kind]
        # area * s^2 + 4 * perimeter * s = target
        root = (-4 * part.perimeter + math.sqrt(16 * part.perimeter ** 2 + 4 * part.area * target_ff)) \
            / (2 * part.area)
        side = max(side, root)
    return round(math.ceil(side / grid_um - 1e-9) * grid_um, 6)


def balancing_source_gate(core, corner, folder, gate_v, drain_v, name="balance"):
    """The sources' gate level at which a source carries its cell's whole current, both drains at
    drain_v: the complementary cell's operating point, which its servo holds."""
    lines = [f"Source gate that balances the cell, {corner.name}", *ngspice.model_lines(*corner.models),
             f"vsupply supply 0 {corner.vdd:g}", f"vg g 0 {gate_v:.6g}", f"vd d 0 {drain_v:.6g}",
             f"vgp gp 0 {drain_v:.6g}",
             core.cell.instance("cell", "d", "g", "0", "0"),
             core.source.instance("source", "d", "gp", "supply", "supply"),
             ".control", "set num_threads=1", f"option temp={corner.temp:g}",
             f"dc vgp 0 {corner.vdd:g} 0.001", f"wrdata {name}.dat i(vd)", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, name)
    rows = np.array(ngspice.read_table(Path(folder) / f"{name}.dat", 2))
    # i(vd) is the source's current less the cell's; it falls as the source's gate rises
    if not rows[0, 1] > 0 > rows[-1, 1]:
        raise SizingError(f"{corner.name}: no source gate level between 0 and {corner.vdd:g} V carries the "
                          f"cell's current with the drains at {drain_v:g} V")
    return float(np.interp(0.0, rows[::-1, 1], rows[::-1, 0]))


def cell_lines(core, suffix, gate_v, drain_v, mirror_v=None, supply=None, divided_v=None):
    """A gain cell driven at its gate (a) and one at its drain (b); the currents give y11, y21, y12, y22.

    The complementary cell is its nfet_01v8_lvt with the drain source on the same drain, the
    source's gate coupled to the cell's gate by the MIM and held at `mirror_v` through the
    high-poly resistor, as da_core draws them. A divided cell is driven at its gate-line node,
    behind which the series MIM and the cell's gate, held at `divided_v` (vb) through its
    resistor, stand as da_core draws them.
    """
    facts = read_passive_facts() if core.cell_form == "complementary" or core.divided else None
    lines = []
    for side, gate_drive, drain_drive in (("a", " ac 1", ""), ("b", "", " ac 1")):
        gate, drain = f"g{side}{suffix}", f"d{side}{suffix}"
        cell_gate = f"cg{side}{suffix}" if core.divided else gate
        lines += [f"vg{side}{suffix} {gate} 0 {gate_v:.6g}{gate_drive}",
                  f"vd{side}{suffix} {drain} 0 {drain_v:.6g}{drain_drive}",
                  core.cell.instance(f"{side}{suffix}", drain, cell_gate, "0", "0")]
        if core.divided:
            level = gate_v if divided_v is None else divided_v
            lines += [f"vb{side}{suffix} b{side}{suffix} 0 {level:.6g}",
                      *division_elements(core, f"{side}{suffix}", gate, cell_gate, f"b{side}{suffix}", "0", facts)]
        if core.cell_form == "complementary":
            if mirror_v is None or supply is None:
                raise SizingError("the complementary cell's measurement needs the sources' gate level and supply")
            source_gate = f"pg{side}{suffix}"
            lines += [f"vp{side}{suffix} p{side}{suffix} 0 {mirror_v:.6g}",
                      core.source.instance(f"s{side}{suffix}", drain, source_gate, supply, supply),
                      *coupling_elements(core, f"{side}{suffix}", gate, source_gate, f"p{side}{suffix}", "0", facts)]
    return lines, [f"-i(vga{suffix})", f"-i(vda{suffix})", f"-i(vgb{suffix})", f"-i(vdb{suffix})"]


def source_lines(core, suffix, mirror_v, drain_v, supply):
    """A drain source driven at its drain, its gate held on the mirror level, and the current that gives its y22.

    In the complementary cell the source is part of the cell's two-port (cell_lines), so there is
    no part of its own: no lines and no current.
    """
    if core.cell_form == "complementary":
        return [], []
    lines = [f"vgs{suffix} gs{suffix} 0 {mirror_v:.6g}", f"vds{suffix} ds{suffix} 0 {drain_v:.6g} ac 1",
             core.source.instance(f"s{suffix}", f"ds{suffix}", f"gs{suffix}", supply, supply)]
    return lines, [f"-i(vds{suffix})"]


def device_admittances(core, corner, frequencies_hz, folder, gate_bias_v, mirror_v, drain_v, name="devices"):
    """Y of the gain cell (gate, drain) and y22 of a drain source at the given bias, from an AC run.

    Port 1 of the cell is its gate and port 2 its drain, both against the grounded source.
    The drain source's gate sits on the mirror node, which is held at AC ground here.
    """
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if frequencies_hz.ndim != 1 or len(frequencies_hz) < 2 or np.any(frequencies_hz <= 0) \
            or np.any(np.diff(frequencies_hz) <= 0):
        raise SizingError("cell frequencies must rise and be positive, at least two of them")
    start, stop, count = frequencies_hz[0], frequencies_hz[-1], len(frequencies_hz)
    if not np.allclose(frequencies_hz, np.linspace(start, stop, count), rtol=1e-9):
        raise SizingError("cell frequencies must be a linear grid")
    cell, cell_currents = cell_lines(core, "", gate_bias_v, drain_v, mirror_v, "supply")
    source, source_currents = source_lines(core, "", mirror_v, drain_v, "supply")
    labels = ("y11", "y21", "y12", "y22", "ysource")[:len(cell_currents) + len(source_currents)]
    lines = [
        f"Gain cell and drain source admittances, {corner.name}",
        *ngspice.model_lines(*corner.models),
        *cell,
        "vsupply supply 0 1.2",
        *source,
        ".control",
        "set num_threads=1",
        f"option temp={corner.temp:g}",
        f"ac lin {count} {start:.9g} {stop:.9g}",
        *(f"let {label} = {current}" for label, current in zip(labels, cell_currents + source_currents)),
        f"wrdata {name}.dat {' '.join(labels)}",
        ".endc", ".end", "",
    ]
    ngspice.run("\n".join(lines), folder, name)
    rows = np.array(ngspice.read_table(Path(folder) / f"{name}.dat", 3 * len(labels)))
    if len(rows) != count or not np.allclose(rows[:, 0], frequencies_hz, rtol=1e-6):
        raise SizingError(f"{name}.dat does not hold the {count} frequencies asked for")
    complex_part = lambda column: rows[:, column] + 1j * rows[:, column + 1]
    y = np.empty((count, 2, 2), dtype=complex)
    y[:, 0, 0] = complex_part(1)
    y[:, 1, 0] = complex_part(4)
    y[:, 0, 1] = complex_part(7)
    y[:, 1, 1] = complex_part(10)
    # the complementary cell's source is in its y22
    return y, complex_part(13) if source_currents else np.zeros(count, dtype=complex)


def input_capacitance(y, frequencies_hz, load_ohm):
    """AC input capacitance with the Miller share, the drain loaded by `load_ohm`."""
    omega = 2 * np.pi * np.asarray(frequencies_hz)
    y_in = y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 1, 1] + 1 / load_ohm)
    return np.imag(y_in) / omega


def output_capacitance(y, frequencies_hz, source_ohm):
    omega = 2 * np.pi * np.asarray(frequencies_hz)
    y_out = y[:, 1, 1] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 0, 0] + 1 / source_ohm)
    return np.imag(y_out) / omega
