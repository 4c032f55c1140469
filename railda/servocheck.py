"""Own check of a servo feed: each corner's operating point in the sign-off run against the state
that a start-up from 0 V reaches, and the sources' share of their cells' current.

A servo loop has more than one operating point, and ngspice's can be a false one (a node at
-99.6 V was found once). At every corner the sparam bench's operating point of the sign-off run
(its drains, the sources' gate vp and each cell's and source's current) is held to the end of a
transient of our own: the bias cell and the core from all nodes at 0 V on a VDD ramp of 1 us,
the lines at DC only, each spiral as its pi-model's DC resistance at the corner, until 30 us. A
drain or vp more than TOLERANCE_V apart, a start-up that has not settled (a node still moving by
more than SETTLED_V over the last 3 us), or, in the complementary cell, a source carrying under
half its cell's current fails.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from railda import corners as corner_runs
from railda import design, ngspice
from railda.kit import read_metal_resistors
from railda.specification import read_specification
from railda.spiral import load_library

# The start-up's lines carry the pi-models' DC resistance, as the bench's do, so its end and the
# bench's operating point should agree closely; 50 mV lies far below any false state seen
TOLERANCE_V = 0.05
SETTLED_V = 0.002
LEAST_SHARE = 0.5
NODES = ("drain1_v", "drain2_v", "drain3_v", "mirror_v")

# The start-up's run and the tail over which its end is judged (s)
STOP_S = 30e-6
TAIL_S = 3e-6
LEAST_TAIL_POINTS = 10


class ServoError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    """Drains, the sources' gate and each source's share of its cell's current."""

    voltages: dict
    shares: tuple


def bench_state(log_path):
    """The sparam bench's operating point from its log in the sign-off run."""
    path = Path(log_path)
    if not path.is_file():
        raise ServoError(f"sparam log not found: {path}")
    values = ngspice.all_values(path.read_text())
    names = [*NODES, *(f"{kind}{index}_ma" for kind in ("cell", "source") for index in (1, 2, 3))]
    missing = [name for name in names if name not in values]
    if missing:
        raise ServoError(f"{path}: no value for {', '.join(missing)}")
    shares = tuple(values[f"source{index}_ma"] / values[f"cell{index}_ma"] if values[f"cell{index}_ma"] else 0.0
                   for index in (1, 2, 3))
    return State({name: values[name] for name in NODES}, shares)


def line_ohms(data, corner):
    """DC resistance of each spiral of the gate and the drain line at the corner, as its pi-model
    simulates it: the kit's met5 and met4 resistor cards at the corner's temperature, the vias and
    the skin term."""
    ends = [name for name, end in data["line_ends"].items() if end.get("kind") == "m_derived"]
    if ends:
        raise ServoError(f"the start-up deck draws no m-derived half sections, which {', '.join(ends)} carry")
    band_centre_hz = read_specification(data["specification"]).band_centre_hz
    table = design.spiral_table(load_library(design.LIBRARY), band_centre_hz)
    cards = read_metal_resistors(corner.res)
    return tuple([table[name].series_ohm(cards, corner.temp) for name in data[line]]
                 for line in ("gate_spirals", "drain_spirals"))


def startup_deck(corner, build, gate_ohms, drain_ohms):
    gate_nodes = ["in", "g1", "g2", "g3", "gt"]
    drain_nodes = ["dt", "d1", "d2", "d3", "out"]
    if not len(gate_ohms) == len(drain_ohms) == len(gate_nodes) - 1:
        raise ServoError(f"{len(gate_ohms)} gate and {len(drain_ohms)} drain spirals, where the start-up "
                         f"deck draws {len(gate_nodes) - 1} of each")
    lines = [f"r{line}{index} {nodes[index]} {nodes[index + 1]} {ohm:.6g}"
             for line, nodes, ohms in (("gate", gate_nodes, gate_ohms), ("drain", drain_nodes, drain_ohms))
             for index, ohm in enumerate(ohms)]
    return "\n".join([
        "Start-up of the bias and the core from 0 V, the lines at DC",
        *corner_runs._header(corner, build),
        "vdd VDD 0 pwl(0 0 1u {vdd})",
        "xbias iref vb g1 g2 g3 VDD 0 bias",
        "xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core",
        *lines,
        ".control", "set num_threads=1", "save d1 d2 d3 xcore.vp",
        f"tran 10n {STOP_S:g} 0 50n uic", "wrdata startup.dat v(d1) v(d2) v(d3) v(xcore.vp)", ".endc", ".end", ""])


def startup_state(corner, build, spiral_ohms, folder):
    """The drains and vp at the end of a start-up from 0 V; refuses one that has not settled."""
    ngspice.run(startup_deck(corner, build, *spiral_ohms), folder, "startup")
    rows = np.array(ngspice.read_table(Path(folder) / "startup.dat", 8))
    time = rows[:, 0]
    nodes = rows[:, 1::2]
    return end_state(corner.name, time, nodes)


def end_state(name, time, nodes):
    """The median of each node over the last 3 us; refuses a start-up whose nodes still spread, one
    that stopped before the run's end, and a table with a value that is not a finite number.

    The median and the spread between the 5th and 95th percentiles leave out a lone point: the
    run's last, short step can land the kit diodes' internal node tens of mV off (45 mV at tt on
    a complementary variant, between two points 20 uV apart).
    """
    time, nodes = np.asarray(time, dtype=float), np.asarray(nodes, dtype=float)
    if time.ndim != 1 or nodes.shape != (len(time), len(NODES)) or not len(time):
        raise ServoError(f"{name}: the start-up table is not a time column and {len(NODES)} node columns")
    unfinished = [label for label, column in zip(("time", *NODES), (time, *nodes.T))
                  if not np.all(np.isfinite(column))]
    if unfinished:
        raise ServoError(f"{name}: the start-up table holds values that are not finite numbers in "
                         f"{', '.join(unfinished)}")
    if time[-1] < STOP_S * (1 - 1e-6):
        raise ServoError(f"{name}: the start-up ends at {time[-1] * 1e6:.3g} us, short of the run's "
                         f"{STOP_S * 1e6:g} us")
    tail = time >= time[-1] - TAIL_S
    if tail.sum() < LEAST_TAIL_POINTS:
        raise ServoError(f"{name}: the start-up wrote too few points to judge its end")
    spread = np.percentile(nodes[tail], 95, axis=0) - np.percentile(nodes[tail], 5, axis=0)
    if np.max(spread) > SETTLED_V:
        raise ServoError(f"{name}: the start-up from 0 V has not settled at {STOP_S * 1e6:g} us: a node spreads "
                         f"{np.max(spread) * 1e3:.1f} mV over the last {TAIL_S * 1e6:g} us")
    return dict(zip(NODES, np.median(nodes[tail], axis=0)))


def compare(bench, startup, complementary):
    """Problems of one corner: nodes apart by more than the tolerance, sources under their share."""
    problems = []
    worst = max(NODES, key=lambda name: abs(bench.voltages[name] - startup[name]))
    apart = abs(bench.voltages[worst] - startup[worst])
    if apart > TOLERANCE_V:
        problems.append(f"{worst} is {bench.voltages[worst]:.3f} V at the operating point and "
                        f"{startup[worst]:.3f} V after a start-up from 0 V")
    if complementary:
        least = min(range(3), key=lambda index: bench.shares[index])
        if bench.shares[least] < LEAST_SHARE:
            problems.append(f"source {least + 1} carries {bench.shares[least]:.2f} of its cell's current, "
                            f"under {LEAST_SHARE:g}")
    return problems, apart
