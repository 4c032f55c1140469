"""Gate and drain line synthesis: spirals on the half-turn grid, padding from Z0 and r."""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from railda.files import check_keys


class SynthesisError(ValueError):
    pass


# Sizing works to the same 2% that the emitted lines are held to
RATIO_TOLERANCE = 0.02

# A gate section may fall below Z0 where its devices and oxide alone exceed Z0's capacitance,
# down to this share of Z0: a section at 0.8 Z0 reflects -19 dB on its own
LEAST_GATE_SHARE = 0.8

# Rules that choose among the pairs of lines that hold r: the least gate capacitance first
# (the line's cutoff as high as its gate sections allow), or the highest lowest drain cutoff
CHOICE_RULES = ("least_capacitance", "highest_cutoff")


def drain_capacitance(gate_ff, r):
    """Drain section capacitance for a drain cutoff r times the gate cutoff."""
    return gate_ff / r


def section_inductances(spirals_nh):
    """Section inductance at each inner node from the spirals along a line.

    A spiral between two inner nodes is shared half and half. The first and last spirals
    are the half sections, and each belongs whole to its one inner node.
    """
    count = len(spirals_nh) - 1
    if count < 1:
        raise SynthesisError("a line needs at least two spirals")
    result = []
    for node in range(count):
        left = spirals_nh[node] * (1 if node == 0 else 0.5)
        right = spirals_nh[node + 1] * (1 if node + 1 == count else 0.5)
        result.append(left + right)
    return result


def node_oxide(spirals_oxide_ff):
    """Oxide capacitance that the spirals on both sides put on each inner node."""
    return [(spirals_oxide_ff[node] + spirals_oxide_ff[node + 1]) / 2
            for node in range(len(spirals_oxide_ff) - 1)]


def cutoff_hz(inductance_nh, capacitance_ff):
    return 1 / (math.pi * math.sqrt(inductance_nh * 1e-9 * capacitance_ff * 1e-15))


@dataclass(frozen=True)
class Section:
    """One inner node of a line: nH, fF and Hz."""

    line: str
    index: int
    inductance_nh: float
    intrinsic_ff: dict
    padding_ff: float

    @property
    def capacitance_ff(self):
        return sum(self.intrinsic_ff.values()) + self.padding_ff

    @property
    def impedance_ohm(self):
        return math.sqrt(self.inductance_nh * 1e-9 / (self.capacitance_ff * 1e-15))

    @property
    def cutoff_hz(self):
        return cutoff_hz(self.inductance_nh, self.capacitance_ff)


def lay_out_lines(z0, r, gate_spirals, drain_spirals, spiral_table, gate_parts, drain_parts, least_gate_ohm=None):
    """Sections of both lines from chosen spirals; padding closes each section's capacitance.

    gate_parts and drain_parts give, for each section, the intrinsic capacitances in fF other
    than spiral oxide. The gate section takes L = Z0^2 C, or, where its devices and oxide alone
    exceed that, their own capacitance and no padding, down to `least_gate_ohm` (Z0 if None).
    The drain section takes C_g / r.
    """
    if len(gate_spirals) != len(drain_spirals):
        raise SynthesisError("gate and drain lines need the same number of spirals")
    gate_l = section_inductances([spiral_table[name].inductance_nh for name in gate_spirals])
    drain_l = section_inductances([spiral_table[name].inductance_nh for name in drain_spirals])
    gate_oxide = node_oxide([spiral_table[name].oxide_ff for name in gate_spirals])
    drain_oxide = node_oxide([spiral_table[name].oxide_ff for name in drain_spirals])
    if not len(gate_l) == len(gate_parts) == len(drain_parts):
        raise SynthesisError(f"{len(gate_l)} sections, but parts for {len(gate_parts)} and {len(drain_parts)}")

    least_ohm = _least_gate_ohm(z0, least_gate_ohm)
    gate, drain = [], []
    for index in range(len(gate_l)):
        gate_total = gate_l[index] * 1e-9 / z0 ** 2 * 1e15
        parts = {**gate_parts[index], "spiral_oxide": gate_oxide[index]}
        held = sum(parts.values())
        if gate_total < held <= gate_l[index] * 1e-9 / least_ohm ** 2 * 1e15:
            gate_total = held
        gate.append(Section("gate", index + 1, gate_l[index], parts, gate_total - held))
        drain_total = drain_capacitance(gate_total, r)
        parts = {**drain_parts[index], "spiral_oxide": drain_oxide[index]}
        drain.append(Section("drain", index + 1, drain_l[index], parts, drain_total - sum(parts.values())))
    for section in gate + drain:
        if section.padding_ff < 0:
            parts = ", ".join(f"{name} {value:.1f}" for name, value in section.intrinsic_ff.items())
            below = section.line == "gate" and least_ohm < z0
            allowed = section.inductance_nh * 1e-9 / least_ohm ** 2 * 1e15 if below else section.capacitance_ff
            raise SynthesisError(
                f"{section.line} section {section.index}: {sum(section.intrinsic_ff.values()):.1f} fF of "
                f"devices and spirals ({parts}) exceed the {allowed:.1f} fF "
                f"that its {section.inductance_nh:.3f} nH allows" + (f" down to {least_ohm:g} ohm" if below else ""))
    return gate, drain


def _least_gate_ohm(z0, least_gate_ohm):
    if least_gate_ohm is None:
        return z0
    if isinstance(least_gate_ohm, bool) or not isinstance(least_gate_ohm, (int, float)) \
            or not LEAST_GATE_SHARE * z0 <= least_gate_ohm <= z0:
        raise SynthesisError(f"least gate section impedance must lie from {LEAST_GATE_SHARE * z0:g} to {z0:g} ohm, "
                             f"got {least_gate_ohm!r}")
    return float(least_gate_ohm)


def cutoff_ratios(gate, drain):
    return [d.cutoff_hz / g.cutoff_hz for g, d in zip(gate, drain)]


def choose_spirals(z0, r, spiral_table, gate_parts, drain_parts, tolerance=RATIO_TOLERANCE, cutoff_scale=1.0,
                   ends=None, every_pair=False, least_gate_ohm=None, rule="least_capacitance"):
    """Turn counts for both lines, searched over the library.

    A gate section holds its devices and oxide at Z0 with padding, or, down to `least_gate_ohm`,
    at their own capacitance. By the least_capacitance rule at cutoff_scale 1 the gate line
    takes the least capacitance that holds its devices, so its cutoff is the highest the grid
    allows, and for each gate choice the drain line takes the spirals whose cutoff ratio lies
    closest to r with padding that is not negative. Below 1 the pair is taken, of all whose ratio
    lies within the tolerance, whose gate line's lowest section cutoff lies nearest that share of
    the highest such cutoff among them, the lesser gate capacitance first on a tie. By the
    highest_cutoff rule the pair within the tolerance whose lowest drain section cutoff is highest
    is taken, the lesser gate capacitance first on a tie. A symmetric end of `ends` takes only
    end spirals of half their neighbour. every_pair returns every pair of spiral lists within the
    tolerance instead, the lesser gate capacitance first.
    """
    if isinstance(cutoff_scale, bool) or not isinstance(cutoff_scale, (int, float)) \
            or not 0 < cutoff_scale <= 1:
        raise SynthesisError(f"cutoff scale must lie above 0 and at most 1, got {cutoff_scale!r}")
    if rule not in CHOICE_RULES:
        raise SynthesisError(f"line choice rule must be one of {', '.join(CHOICE_RULES)}, got {rule!r}")
    if rule == "highest_cutoff" and cutoff_scale != 1:
        raise SynthesisError("a cutoff scale below 1 goes with the least_capacitance rule only")
    least_ohm = _least_gate_ohm(z0, least_gate_ohm)
    names = list(spiral_table)
    values = np.array([spiral_table[name].inductance_nh for name in names])
    oxide = np.array([spiral_table[name].oxide_ff for name in names])
    sections = len(gate_parts)
    combos = np.array(list(itertools.product(range(len(names)), repeat=sections + 1)))

    def lines(indices):
        spirals = values[indices]
        half = spirals / 2
        inductance = half[:, :-1] + half[:, 1:]
        inductance[:, 0] += half[:, 0]
        inductance[:, -1] += half[:, -1]
        oxides = oxide[indices]
        return inductance, (oxides[:, :-1] + oxides[:, 1:]) / 2

    line_l, line_oxide = lines(combos)
    gate_l, gate_oxide = line_l, line_oxide
    drain_l, drain_oxide = line_l, line_oxide
    partner = np.array([names.index(symmetric_partner(spiral_table, name)) for name in names])
    allowed = {"gate": np.ones(len(combos), dtype=bool), "drain": np.ones(len(combos), dtype=bool)}
    for name, end in (ends or {}).items():
        if end.kind == "symmetric":
            line, position, _, _ = ENDS[name]
            neighbour = 1 if position == 0 else -2
            allowed[line] &= combos[:, position] == partner[combos[:, neighbour]]
    gate_need = np.array([sum(parts.values()) for parts in gate_parts])
    drain_need = np.array([sum(parts.values()) for parts in drain_parts])

    held = gate_need + gate_oxide
    gate_c = np.maximum(gate_l * 1e-9 / z0 ** 2 * 1e15, held)
    feasible = np.all(gate_l * 1e-9 / least_ohm ** 2 * 1e15 >= held, axis=1) & allowed["gate"]
    order = [index for index in np.argsort(gate_c.sum(axis=1), kind="stable") if feasible[index]]
    if not order:
        raise SynthesisError("no gate spirals in the library hold the section capacitance")

    matched, cutoffs = [], []
    for gate_index in order:
        drain_c = drain_capacitance(gate_c[gate_index], r)
        fits = np.all(drain_c >= drain_need + drain_oxide, axis=1) & allowed["drain"]
        error = np.abs(np.sqrt(gate_l[gate_index] * gate_c[gate_index] / (drain_l * drain_c)) / r - 1)
        worst = np.where(fits, error.max(axis=1), np.inf)
        if every_pair or rule == "highest_cutoff":
            within = np.flatnonzero(worst <= tolerance)
            matched += [(gate_index, int(index)) for index in within]
            # a section's cutoff 1 / (pi sqrt(L C)), with L in nH and C in fF
            cutoffs += list(1e12 / (np.pi * np.sqrt(drain_l[within] * drain_c).max(axis=1)))
            continue
        best = int(np.argmin(worst))
        if worst[best] <= tolerance:
            if cutoff_scale == 1:
                return ([names[i] for i in combos[gate_index]], [names[i] for i in combos[best]])
            matched.append((gate_index, best))
    if every_pair:
        return [([names[i] for i in combos[gate_index]], [names[i] for i in combos[drain_index]])
                for gate_index, drain_index in matched]
    if not matched:
        raise SynthesisError(f"no drain spirals in the library bring the cutoff ratio within "
                             f"{tolerance:.0%} of r = {r}")
    if rule == "highest_cutoff":
        # pairs come in order of gate capacitance, so the first of equal cutoffs has the least
        gate_index, drain_index = matched[int(np.argmax(cutoffs))]
        return ([names[i] for i in combos[gate_index]], [names[i] for i in combos[drain_index]])
    # a section's cutoff at Z0 is z0 / (pi L); the line's is its lowest section's
    lowest = z0 / (np.pi * gate_l.max(axis=1) * 1e-9)
    target = cutoff_scale * max(lowest[gate_index] for gate_index, _ in matched)
    gate_index, drain_index = min(matched, key=lambda pair: abs(lowest[pair[0]] - target))
    return ([names[i] for i in combos[gate_index]], [names[i] for i in combos[drain_index]])


# Line ends: the end spiral, its line's outer node and the section beside it, by end
ENDS = {
    "gate_port": ("gate", 0, "in", 0),
    "gate_termination": ("gate", -1, "gt", -1),
    "drain_termination": ("drain", 0, "dt", 0),
    "drain_port": ("drain", -1, "out", -1),
}
END_KINDS = ("whole", "symmetric", "m_derived")

# range of m accepted for an m-derived half section
LEAST_M, MOST_M = 0.3, 0.9


@dataclass(frozen=True)
class LineEnd:
    """How a line ends at a port or a termination.

    whole: the end spiral as the synthesis chooses it, its whole inductance in the end section.
    symmetric: the end spiral is the library's nearest to half its neighbour, so the end
    section is near a whole section split at the middle of its series arm.
    m_derived: an m-derived half section between the end spiral and the outer node, a series
    spiral of m L / 2 and at the outer node a shunt arm of a spiral of (1 - m^2) / (2 m) L and a
    MIM of m C / 2, L and C being the end section's.
    """

    kind: str = "whole"
    m: float = 0.0


def read_line_ends(data, path="sized design"):
    """The four line ends of a sized design; a missing, unknown or garbled entry is named."""
    if not isinstance(data, dict):
        raise SynthesisError(f"{path}: line_ends must be a mapping of {', '.join(ENDS)}")
    check_keys(data, "line_ends", ENDS, path, SynthesisError)
    ends = {}
    for name in ENDS:
        entry = data[name]
        kind = entry.get("kind") if isinstance(entry, dict) else None
        if kind not in END_KINDS:
            raise SynthesisError(f"{path}: line_ends.{name}.kind must be one of {', '.join(END_KINDS)}, "
                                 f"got {kind!r}")
        keys = {"kind", "m"} if kind == "m_derived" else {"kind"}
        extra = sorted(set(entry) - keys)
        if extra:
            raise SynthesisError(f"{path}: unknown key line_ends.{name}.{extra[0]}")
        if kind != "m_derived":
            ends[name] = LineEnd(kind)
            continue
        m = entry.get("m")
        if isinstance(m, bool) or not isinstance(m, (int, float)) or not LEAST_M <= m <= MOST_M:
            raise SynthesisError(f"{path}: line_ends.{name}.m must be a number from {LEAST_M:g} to {MOST_M:g}, "
                                 f"got {m!r}")
        ends[name] = LineEnd(kind, float(m))
    return ends


@dataclass(frozen=True)
class LineChoice:
    """How the synthesis chooses its lines: the rule among the pairs that hold r, and the least
    gate section impedance as a share of Z0 (1 keeps every gate section at Z0)."""

    rule: str = "least_capacitance"
    least_gate_share: float = 1.0

    def least_gate_ohm(self, z0):
        return self.least_gate_share * z0


def read_line_choice(data, path="sized design"):
    """The line choice of a sized design; a missing, unknown or garbled entry is named."""
    if not isinstance(data, dict):
        raise SynthesisError(f"{path}: line_choice must be a mapping of rule and least_gate_share")
    check_keys(data, "line_choice", ("rule", "least_gate_share"), path, SynthesisError)
    if data["rule"] not in CHOICE_RULES:
        raise SynthesisError(f"{path}: line_choice.rule must be one of {', '.join(CHOICE_RULES)}, got {data['rule']!r}")
    share = data["least_gate_share"]
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not LEAST_GATE_SHARE <= share <= 1:
        raise SynthesisError(f"{path}: line_choice.least_gate_share must be a number from {LEAST_GATE_SHARE:g} to 1, "
                             f"got {share!r}")
    return LineChoice(data["rule"], float(share))


def line_choice_record(choice):
    return {"rule": choice.rule, "least_gate_share": choice.least_gate_share}


def line_end_record(ends):
    return {name: {"kind": end.kind, **({"m": end.m} if end.kind == "m_derived" else {})}
            for name, end in ends.items()}


def nearest_spiral(spiral_table, inductance_nh):
    """The library spiral whose inductance lies nearest `inductance_nh`, the smaller on a tie."""
    return min(spiral_table, key=lambda name: (abs(spiral_table[name].inductance_nh - inductance_nh),
                                               spiral_table[name].inductance_nh))


def symmetric_partner(spiral_table, neighbour):
    """The end spiral of a symmetric end beside the inner spiral `neighbour`."""
    return nearest_spiral(spiral_table, spiral_table[neighbour].inductance_nh / 2)


def check_symmetric_ends(ends, gate_spirals, drain_spirals, spiral_table):
    """Each symmetric end's spiral must be the library's nearest to half its neighbour's inductance."""
    spirals = {"gate": gate_spirals, "drain": drain_spirals}
    for name, end in ends.items():
        if end.kind != "symmetric":
            continue
        line, position, _, _ = ENDS[name]
        names = spirals[line]
        neighbour = names[1] if position == 0 else names[-2]
        want = symmetric_partner(spiral_table, neighbour)
        if names[position] != want:
            raise SynthesisError(f"{name} is symmetric, but its end spiral {names[position]} is not {want}, "
                                 f"the library's nearest to half of {neighbour}")


@dataclass(frozen=True)
class HalfSection:
    """The m-derived half section at a line end: spirals by name, the MIM in fF."""

    end: str
    m: float
    series: str
    arm: str
    arm_ff: float


def half_sections(ends, gate, drain, spiral_table):
    """The m-derived half sections of the line ends, from the end sections' L and C."""
    sections = {"gate": gate, "drain": drain}
    result = []
    for name, end in ends.items():
        if end.kind != "m_derived":
            continue
        line, _, _, index = ENDS[name]
        section = sections[line][index]
        inductance, capacitance = section.inductance_nh, section.capacitance_ff
        result.append(HalfSection(
            end=name, m=end.m,
            series=nearest_spiral(spiral_table, end.m * inductance / 2),
            arm=nearest_spiral(spiral_table, (1 - end.m ** 2) / (2 * end.m) * inductance),
            arm_ff=end.m * capacitance / 2))
    return result


def check_cutoff_ratio(ratios, r, tolerance=RATIO_TOLERANCE):
    """Every section's drain to gate cutoff ratio must lie within `tolerance` of r."""
    if not ratios:
        raise SynthesisError("no sections to check")
    for index, ratio in enumerate(ratios, 1):
        if not math.isfinite(ratio) or ratio <= 0:
            raise SynthesisError(f"section {index}: cutoff ratio {ratio!r} is not a positive number")
        if abs(ratio / r - 1) > tolerance:
            raise SynthesisError(f"section {index}: fc_d / fc_g = {ratio:.4f}, more than "
                                 f"{tolerance:.0%} from r = {r}")
    return max(abs(ratio / r - 1) for ratio in ratios)
