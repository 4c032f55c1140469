"""Small-signal facts of the kit's devices at their operating bias, from ngspice."""

import math
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from railda import ngspice

N_DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
P_DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
CELL_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"

# Two square test diodes separate the area and perimeter parts
TEST_SIDES_UM = (10.0, 20.0)

# Source or drain strip length beside each finger
DIFFUSION_UM = 0.29


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class DiodeCoefficients:
    """Junction capacitance per area (fF/um2) and per perimeter (fF/um) at one bias."""

    area: float
    perimeter: float

    def capacitance(self, width, length):
        return self.area * width * length + self.perimeter * 2 * (width + length)


@dataclass(frozen=True)
class Cell:
    """A common-source gain cell of nfet_01v8_lvt fingers."""

    width_um: float
    length_um: float
    fingers: int
    gate_bias_v: float
    drain_bias_v: float

    def instance(self, name, drain, gate, source="0", bulk="0"):
        width = self.width_um
        diffusion = DIFFUSION_UM * width / 2 * (1 + 1 / self.fingers)
        perimeter = width + self.fingers * 2 * DIFFUSION_UM
        # No nrd or nrs: Magic's extraction gives none, and they would add series resistance.
        return (f"x{name} {drain} {gate} {source} {bulk} {CELL_DEVICE} w={width:g} l={self.length_um:g} "
                f"nf={self.fingers} ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} "
                f"ps={perimeter:.4g}")


def _groups(corners):
    groups = defaultdict(list)
    for corner in corners:
        groups[corner.models].append(corner)
    return groups


def diode_coefficients(corners, gate_bias_v, vdd, folder, workers=3):
    """Area and perimeter capacitance of both ESD diodes at bias, for every corner.

    The n diode sits from VSS to the gate node and the p diode from the gate node to VDD,
    so both are reverse biased, by the gate bias and by VDD less the gate bias.
    One ngspice run serves each model section; its corners differ in temperature only.
    """
    groups = list(_groups(corners).items())
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        parts = pool.map(lambda group: _diode_group(*group, gate_bias_v, vdd, folder), groups)
        result = {}
        for part in parts:
            result.update(part)
    return {corner.name: result[corner.name] for corner in corners}


def _diode_group(models, members, gate_bias_v, vdd, folder):
    process, res, cap = models
    lines = [f"ESD diode capacitance, {process}", *ngspice.model_lines(process, res, cap)]
    for index, side in enumerate(TEST_SIDES_UM):
        lines += [
            f"vn{index} n{index} 0 {gate_bias_v} ac 1",
            f"xdn{index} 0 n{index} {N_DIODE} area={side * side:g} perim={4 * side:g}",
            f"vp{index} p{index} 0 {gate_bias_v} ac 1",
            f"vdd{index} s{index} 0 {vdd}",
            f"xdp{index} p{index} s{index} {P_DIODE} area={side * side:g} perim={4 * side:g}",
        ]
    lines += [".control", "set num_threads=1"]
    for position, corner in enumerate(members):
        lines += [f"option temp={corner.temp:g}", "ac lin 1 1e9 1e9"]
        for kind in ("n", "p"):
            for index in range(len(TEST_SIDES_UM)):
                name = f"c{kind}{index}_{position}"
                lines += [f"let {name} = -imag(i(v{kind}{index}))/(2*pi*1e9)*1e15", f"print {name}"]
    lines += [".endc", ".end", ""]
    text = ngspice.run("\n".join(lines), Path(folder) / f"diodes_{process}_{res}", "diodes")
    result = {}
    for position, corner in enumerate(members):
        coefficients = {}
        for kind in ("n", "p"):
            names = [f"c{kind}{index}_{position}" for index in range(len(TEST_SIDES_UM))]
            measured = ngspice.values(text, names)
            coefficients[kind] = _split([measured[name] for name in names])
        result[corner.name] = coefficients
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


def size_square_diode(coefficients, kind, target_ff, grid_um=0.005):
    """Side of the smallest square diode that holds `target_ff` at every corner."""
    if target_ff <= 0:
        raise SizingError(f"diode target must be positive, got {target_ff} fF")
    side = 0.0
    for table in coefficients.values():
        part = table[kind]
        # area * s^2 + 4 * perimeter * s = target
        root = (-4 * part.perimeter + math.sqrt(16 * part.perimeter ** 2 + 4 * part.area * target_ff)) \
            / (2 * part.area)
        side = max(side, root)
    return math.ceil(side / grid_um - 1e-9) * grid_um


def cell_two_port(cell, corner, frequencies_hz, folder, name="cell"):
    """Y parameters (gate, drain) of the gain cell at its bias, from an AC run.

    Port 1 is the gate and port 2 the drain, both against the grounded source.
    """
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if frequencies_hz.ndim != 1 or len(frequencies_hz) < 2 or np.any(frequencies_hz <= 0) \
            or np.any(np.diff(frequencies_hz) <= 0):
        raise SizingError("cell frequencies must rise and be positive, at least two of them")
    start, stop, count = frequencies_hz[0], frequencies_hz[-1], len(frequencies_hz)
    if not np.allclose(frequencies_hz, np.linspace(start, stop, count), rtol=1e-9):
        raise SizingError("cell frequencies must be a linear grid")
    lines = [
        f"Gain cell two-port, {corner.name}",
        *ngspice.model_lines(*corner.models),
        f"vga ga 0 {cell.gate_bias_v} ac 1",
        f"vda da 0 {cell.drain_bias_v}",
        cell.instance("a", "da", "ga"),
        f"vgb gb 0 {cell.gate_bias_v}",
        f"vdb db 0 {cell.drain_bias_v} ac 1",
        cell.instance("b", "db", "gb"),
        ".control",
        "set num_threads=1",
        f"option temp={corner.temp:g}",
        f"ac lin {count} {start:.9g} {stop:.9g}",
        "let y11 = -i(vga)", "let y21 = -i(vda)", "let y12 = -i(vgb)", "let y22 = -i(vdb)",
        f"wrdata {name}.dat y11 y21 y12 y22",
        ".endc", ".end", "",
    ]
    ngspice.run("\n".join(lines), folder, name)
    rows = np.array(ngspice.read_table(Path(folder) / f"{name}.dat", 12))
    if len(rows) != count or not np.allclose(rows[:, 0], frequencies_hz, rtol=1e-6):
        raise SizingError(f"{name}.dat does not hold the {count} frequencies asked for")
    complex_part = lambda column: rows[:, column] + 1j * rows[:, column + 1]
    y = np.empty((count, 2, 2), dtype=complex)
    y[:, 0, 0] = complex_part(1)
    y[:, 1, 0] = complex_part(4)
    y[:, 0, 1] = complex_part(7)
    y[:, 1, 1] = complex_part(10)
    return y


def input_capacitance(y, frequencies_hz, load_ohm):
    """AC input capacitance with the Miller share, the drain loaded by `load_ohm`."""
    omega = 2 * np.pi * np.asarray(frequencies_hz)
    y_in = y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 1, 1] + 1 / load_ohm)
    return np.imag(y_in) / omega


def output_capacitance(y, frequencies_hz, source_ohm):
    omega = 2 * np.pi * np.asarray(frequencies_hz)
    y_out = y[:, 1, 1] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 0, 0] + 1 / source_ohm)
    return np.imag(y_out) / omega
