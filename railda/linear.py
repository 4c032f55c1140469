"""Linear model of the distributed amplifier: a cascade of two-line ABCD sections in scikit-rf.

The state at each cut is (Vg, Vd, Ig, Id), gate line first, currents flowing to the right.
"""

from dataclasses import dataclass

import numpy as np
import skrf

from railda.ngspice import read_table


class LinearModelError(ValueError):
    pass


@dataclass(frozen=True)
class SpiralBranch:
    """Pi-model values in SI units: H, ohm, F."""

    inductance: float
    resistance: float
    feedthrough: float
    oxide: float
    substrate_capacitance: float
    substrate_resistance: float

    def abcd(self, omega):
        series = 1 / (1 / (self.resistance + 1j * omega * self.inductance) + 1j * omega * self.feedthrough)
        if self.oxide > 0:
            substrate = 1j * omega * self.substrate_capacitance + 1 / self.substrate_resistance
            shunt = 1 / (1 / (1j * omega * self.oxide / 2) + 1 / substrate)
        else:
            shunt = np.zeros_like(omega, dtype=complex)
        result = np.empty((len(omega), 2, 2), dtype=complex)
        result[:, 0, 0] = 1 + series * shunt
        result[:, 0, 1] = series
        result[:, 1, 0] = 2 * shunt + shunt * shunt * series
        result[:, 1, 1] = 1 + series * shunt
        return result


def shunt_abcd(admittance):
    result = np.zeros((len(admittance), 2, 2), dtype=complex)
    result[:, 0, 0] = 1
    result[:, 1, 0] = admittance
    result[:, 1, 1] = 1
    return result


def line_two_port(frequency_hz, branches, shunts, z0):
    """One line alone: spirals and node admittances cascaded as scikit-rf two-ports."""
    if len(branches) != len(shunts) + 1:
        raise LinearModelError(f"{len(shunts)} nodes need {len(shunts) + 1} spirals")
    frequency = skrf.Frequency.from_f(np.asarray(frequency_hz), unit="hz")
    omega = 2 * np.pi * frequency.f
    parts = []
    for index, branch in enumerate(branches):
        parts.append(branch.abcd(omega))
        if index < len(shunts):
            parts.append(shunt_abcd(np.broadcast_to(shunts[index], omega.shape)))
    networks = [skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, z0), z0=z0) for abcd in parts]
    return skrf.network.cascade_list(networks)


def lumped_cell(omega, input_capacitance, transconductance, output_conductance, output_capacitance):
    """Y matrix (gate, drain) of a unilateral cell from its small-signal values."""
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * input_capacitance
    y[:, 1, 0] = transconductance
    y[:, 1, 1] = output_conductance + 1j * omega * output_capacitance
    return y


def _identity(count):
    return np.broadcast_to(np.eye(4, dtype=complex), (count, 4, 4)).copy()


def two_line_spirals(gate, drain):
    """4x4 transfer matrix of a gate spiral and a drain spiral side by side."""
    result = np.zeros((len(gate), 4, 4), dtype=complex)
    for line, abcd in ((0, gate), (1, drain)):
        result[:, line, line] = abcd[:, 0, 0]
        result[:, line, line + 2] = abcd[:, 0, 1]
        result[:, line + 2, line] = abcd[:, 1, 0]
        result[:, line + 2, line + 2] = abcd[:, 1, 1]
    return result


def two_line_shunt(admittance):
    """4x4 transfer matrix of a 2x2 admittance from the two line nodes to ground."""
    result = _identity(len(admittance))
    result[:, 2:, :2] = admittance
    return result


def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = total @ matrix
    return total


def four_port_z(transfer):
    """Z matrix with ports (gate in, drain start, gate end, drain out) from the transfer matrix."""
    a = transfer[:, :2, :2]
    b = transfer[:, :2, 2:]
    c = transfer[:, 2:, :2]
    d = transfer[:, 2:, 2:]
    try:
        c_inverse = np.linalg.inv(c)
    except np.linalg.LinAlgError:
        raise LinearModelError("the cascade has no shunt path, so its Z matrix does not exist") from None
    z = np.empty_like(transfer)
    z[:, :2, :2] = a @ c_inverse
    z[:, :2, 2:] = a @ c_inverse @ d - b
    z[:, 2:, :2] = c_inverse
    z[:, 2:, 2:] = c_inverse @ d
    return z


def terminate(z, gate_end_ohm, drain_start_ohm):
    """Load the gate end and the drain start; Z of the remaining (input, output) two-port.

    Each termination is a resistance or an impedance over frequency with a positive real part.
    """
    count = len(z)
    ends = []
    for value in (gate_end_ohm, drain_start_ohm):
        value = np.broadcast_to(np.asarray(value, dtype=complex), (count,))
        if not np.all(np.isfinite(value)) or not np.all(value.real > 0):
            raise LinearModelError("termination must have a positive real part at every frequency")
        ends.append(value)
    kept = [0, 3]
    loaded = [2, 1]
    z_kept = z[:, kept][:, :, kept]
    z_across = z[:, kept][:, :, loaded]
    z_back = z[:, loaded][:, :, kept]
    z_loaded = z[:, loaded][:, :, loaded].copy()
    z_loaded[:, 0, 0] += ends[0]
    z_loaded[:, 1, 1] += ends[1]
    return z_kept - z_across @ np.linalg.solve(z_loaded, z_back)


def half_section_abcd(omega, series, arm, arm_capacitance, outer_first):
    """ABCD of an m-derived half section: a series spiral and, at the outer node, a shunt arm.

    The arm is a spiral to a capacitor to ground. outer_first puts the outer node (port or
    termination) on the left, as at the start of a line.
    """
    spiral = arm.abcd(omega)
    load = 1j * omega * arm_capacitance
    arm_admittance = (spiral[:, 1, 0] + spiral[:, 1, 1] * load) / (spiral[:, 0, 0] + spiral[:, 0, 1] * load)
    parts = [shunt_abcd(arm_admittance), series.abcd(omega)]
    if not outer_first:
        parts.reverse()
    return parts[0] @ parts[1]


def amplifier(frequency_hz, z0, gate_spirals, drain_spirals, gate_shunt, drain_shunt, cells,
              gate_end_ohm, drain_start_ohm, gate_ends=(None, None), drain_ends=(None, None)):
    """Two-port (input, output) of the whole amplifier.

    gate_spirals and drain_spirals hold SpiralBranch objects, one more than there are cells.
    gate_shunt and drain_shunt hold the node admittances besides the cells, per section.
    cells holds each cell's 2x2 Y matrix over frequency. gate_ends and drain_ends hold the ABCD
    over frequency of what sits between each line's first and last spiral and its outer node
    (the gate's port and termination, the drain's termination and port), or None.
    """
    sections = len(cells)
    if not len(gate_spirals) == len(drain_spirals) == sections + 1:
        raise LinearModelError(f"{sections} cells need {sections + 1} spirals on each line")
    if not len(gate_shunt) == len(drain_shunt) == sections:
        raise LinearModelError(f"{sections} cells need {sections} shunt admittances on each line")
    frequency = skrf.Frequency.from_f(np.asarray(frequency_hz), unit="hz")
    omega = 2 * np.pi * frequency.f

    def ends(position):
        gate, drain = gate_ends[position], drain_ends[position]
        if gate is None and drain is None:
            return []
        identity = np.broadcast_to(np.eye(2, dtype=complex), (len(omega), 2, 2))
        return [two_line_spirals(identity if gate is None else gate, identity if drain is None else drain)]

    stages = ends(0)
    for index in range(sections + 1):
        stages.append(two_line_spirals(gate_spirals[index].abcd(omega), drain_spirals[index].abcd(omega)))
        if index < sections:
            admittance = np.array(cells[index], dtype=complex, copy=True)
            admittance[:, 0, 0] += gate_shunt[index]
            admittance[:, 1, 1] += drain_shunt[index]
            stages.append(two_line_shunt(admittance))
    stages += ends(1)
    z = terminate(four_port_z(cascade(stages)), gate_end_ohm, drain_start_ohm)
    return skrf.Network(frequency=frequency, s=skrf.network.z2s(z, z0), z0=z0)


def figures(network, band_hz, upper_hz=None):
    """The sparam bench's figures from a two-port over the band."""
    f = network.frequency.f
    inside = (f >= band_hz[0] - 1) & (f <= band_hz[1] + 1)
    if inside.sum() < 2:
        raise LinearModelError("fewer than two frequencies inside the band")
    s21 = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    delay = np.real(network.s21.group_delay[:, 0, 0]) * 1e12
    result = {
        "s21_min_db": float(s21[inside].min()),
        "s21_ripple_db": float(s21[inside].max() - s21[inside].min()),
        "s11_max_db": float(20 * np.log10(np.abs(network.s[inside, 0, 0])).max()),
        "s22_max_db": float(20 * np.log10(np.abs(network.s[inside, 1, 1])).max()),
        "gd_spread_ps": float(delay[inside].max() - delay[inside].min()),
        "s21_2g_db": float(np.interp(2e9, f, s21)),
    }
    if upper_hz:
        wide = (f >= band_hz[0] - 1) & (f <= upper_hz + 1)
        result["s21_min_4g_db"] = float(s21[wide].min())
    return result


def read_ngspice_sparameters(path):
    """Two-port from wrdata of S_1_1 S_2_1 S_1_2 S_2_2 after an ngspice .sp run."""
    rows = np.array(read_table(path, 12))
    frequency = skrf.Frequency.from_f(rows[:, 0], unit="hz")
    s = np.empty((len(rows), 2, 2), dtype=complex)
    for position, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        column = 3 * position
        if not np.allclose(rows[:, column], rows[:, 0]):
            raise LinearModelError(f"{path}: frequency columns disagree")
        s[:, i, j] = rows[:, column + 1] + 1j * rows[:, column + 2]
    return skrf.Network(frequency=frequency, s=s, z0=50)


def deviation(first, second, floor=1e-6):
    """Largest difference in dB and degrees over the S-parameters both networks carry."""
    if first.s.shape != second.s.shape:
        raise LinearModelError(f"networks differ in shape: {first.s.shape} and {second.s.shape}")
    if not np.allclose(first.frequency.f, second.frequency.f, rtol=1e-9):
        raise LinearModelError("networks differ in frequency")
    worst_db = 0.0
    worst_degrees = 0.0
    for i in range(2):
        for j in range(2):
            a = first.s[:, i, j]
            b = second.s[:, i, j]
            if np.all(np.abs(a) < floor) and np.all(np.abs(b) < floor):
                continue
            if np.any(np.abs(a) < floor) or np.any(np.abs(b) < floor):
                raise LinearModelError(f"S{i + 1}{j + 1} vanishes in one network only")
            worst_db = max(worst_db, float(np.max(np.abs(20 * np.log10(np.abs(a) / np.abs(b))))))
            worst_degrees = max(worst_degrees, float(np.max(np.abs(np.degrees(np.angle(a / b))))))
    return worst_db, worst_degrees
