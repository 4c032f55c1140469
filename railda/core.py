"""The active core and its ESD ladder: device decisions, their checks and the cell netlists."""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from railda.files import check_keys, templates
from railda.primitives import (HIGH_PO, HIGH_POLY, MIM, N_DIODE, N_FET, P_DIODE, P_FET, P_FET_LVT, POLY, Records,
                               Transistor, transistor_record)

FEEDS = ("fixed", "tracking", "servo")

# Cell forms: the plain common-source cell under a current source, or the complementary cell,
# whose source's gate is coupled to the cell's gate node by a MIM and set at DC from the servo
# through a high-poly resistor
CELL_FORMS = ("plain", "complementary")
# Coupling MIM of the complementary cell (pF): at least a fifth of a pF to divide less than by
# half against a source's gate, at most what a gate section can hold beside its cell
COUPLING_RANGE_PF = (0.2, 2.0)
# The source's gate resistor: at least 100 kohm, so that its noise at 2 GHz is shunted by the
# coupling MIM; at most 2 Mohm of high poly
BIAS_RANGE_OHM = (100e3, 2e6)
# Capacitive division of either form: a series MIM from the gate-line node to each cell's gate
# (pF), which takes k from 1/2 to 9/10 of the swing against cell inputs of 0.1 to 0.5 pF; the
# divided gate's DC comes from vb through high poly of BIAS_RANGE_OHM
DIVISION_RANGE_PF = (0.1, 5.0)
# Drain termination's return: to VDD, carrying the cells' current less the sources', or through
# a MIM to VDD, carrying none
DRAIN_RETURNS = ("vdd", "coupled")
# The return MIM's reactance at the band's low edge is held to a tenth of the termination
RETURN_REACTANCE_SHARE = 0.1
# and no more than 200 pF of MIM
LARGEST_RETURN_PF = 200.0

# Termination types: the kit device, its strips' width (um) and whether it has a body terminal
TERMINATIONS = {"generic": (POLY, None, False), "high": (HIGH_PO, 5.73, True), "xhigh": (HIGH_POLY, 5.73, True)}

# Least strip length of the high and extra-high poly terminations (um)
LEAST_STRIP_UM = 1.0

# Largest and least MIM plate drawn as one device (um); larger capacitors are arrays
MIM_UNIT_UM = 30.0
LEAST_PLATE_UM = 1.0

# DC current per um of width held in the drain termination's poly (mA/um)
POLY_CURRENT_MA_PER_UM = 0.5

# Feed amplifier of the tracking and servo feeds: a PMOS pair with an NMOS mirror load, whose
# output is the sources' gate. The pair sits at half the held level to leave its tail room.
FEED_BIAS_SINK_UM = 1.0
SENSE_OHM = 60e3
SENSE_GROUND_OHM = 20e3
TARGET_OHM = 100e3
TRACKING_DIVIDER_OHM = 200e3
FILTER_FF = 500.0
HIGH_POLY_WIDTH_UM = 1.0
# The feed's target divider and sense network, and the resistors that set a coupled source's or a
# divided cell's gate, are res_high_po, whose model is linear: the voltage coefficient of
# res_xhigh_po's model takes its resistance to zero some 100 V across it, and the solver found
# operating points with such a node there (a sense node at 99 V, a source's gate at 1e9 V). The
# kit's narrowest strip keeps the gate nodes' parasitic capacitance small.
HIGH_PO_WIDTH_UM = 0.35


class CoreError(ValueError):
    pass


FEED_BIAS = Transistor(P_FET_LVT, 1.0, 5.0, 2)
FEED_TAIL = Transistor(P_FET_LVT, 1.0, 5.0, 4)
FEED_PAIR = Transistor(P_FET_LVT, 1.0, 5.0, 4)
FEED_LOAD = Transistor(N_FET, 1.0, 10.0, 2)


@dataclass(frozen=True)
class Core:
    """Decisions of the active core.

    The replica is the gain cell with fewer fingers, so it runs at the cells' current
    density. With the fixed feed a copy of the replica sinks the reference into the PMOS
    mirror, whose diode has `mirror_fingers` of the drain sources' fingers. With the tracking
    and servo feeds an amplifier sets the sources' gate instead, so that a replica drain or
    the average of the real drains sits at `feed_target_v`. A taper gives each stage's cell
    fingers of its own; that stage's source, coupling MIM and division MIM scale with them
    from the ones recorded for `cell`.
    """

    cell: Transistor
    replica_fingers: int
    reference_current_ua: float
    source: Transistor
    mirror_fingers: int
    vb_decoupling_pf: float
    vp_decoupling_pf: float
    vdd_decoupling_pf: float
    vdd_damping_ohm: float
    vdd_damped_share: float
    gate_termination_ohm: float = 50.0
    drain_termination_ohm: float = 50.0
    termination_kind: str = "generic"
    feed: str = "fixed"
    feed_target_v: float = 0.0
    cell_form: str = "plain"
    coupling_pf: float = 0.0
    source_bias_ohm: float = 0.0
    drain_return: str = "vdd"
    drain_return_pf: float = 0.0
    division_pf: float = 0.0
    division_bias_ohm: float = 0.0
    taper: tuple = ()

    @property
    def divided(self):
        return self.division_pf > 0

    def stage(self, index):
        """The core as stage `index` (from 1) draws it: its own cell and, in proportion, its
        source, coupling MIM and division MIM."""
        if not self.taper:
            return self
        fingers = self.taper[index - 1]
        share = fingers / self.cell.fingers
        return dataclasses.replace(self, cell=self.cell.with_fingers(fingers),
                                   source=self.source.with_fingers(round(self.source.fingers * share)),
                                   coupling_pf=self.coupling_pf * share, division_pf=self.division_pf * share,
                                   taper=())

    def stages_of(self, stages):
        """Each stage's core, stage 1 first."""
        if self.taper and len(self.taper) != stages:
            raise CoreError(f"a taper of {len(self.taper)} cells for {stages} stages")
        return [self.stage(index) for index in range(1, stages + 1)]

    @property
    def replica(self):
        return self.cell.with_fingers(self.replica_fingers)

    @property
    def mirror(self):
        return self.source.with_fingers(self.mirror_fingers)

    @property
    def cell_current_ma(self):
        return self.reference_current_ua * 1e-3 * self.cell.fingers / self.replica_fingers

    @property
    def source_current_ma(self):
        return self.reference_current_ua * 1e-3 * self.source.fingers / self.mirror_fingers

    @property
    def k(self):
        """Share of each cell's current that its drain source carries, by the mirror ratios."""
        return self.source_current_ma / self.cell_current_ma


CORE_KEYS = ("cell", "replica", "reference_current_ua", "sources", "mirror", "decoupling", "terminations", "feed",
             "cell_form")
# given only where the stages' cells differ
TAPER_KEY = "taper"


def _feed(data, records):
    kind = records.kind(data, "feed", FEEDS)
    if kind == "fixed":
        records.table(data, "feed", ("kind",))
        return kind, 0.0
    target = records.number(records.table(data, "feed", ("kind", "target_v"))["target_v"], "feed.target_v")
    return kind, target


def _ranged(records, table, key, label, limits, unit):
    """A number of `table` under `key` within `limits`, named `label`."""
    value = records.number(table[key], label)
    least, most = limits
    if not least <= value <= most:
        raise CoreError(f"{records.path}: {label} = {value:g} lies outside {least:g} to {most:g} {unit}")
    return value


def _cell_form(data, records):
    """The form, its coupling MIM and source bias, and its division's MIM and bias (zero where none)."""
    kind = records.kind(data, "cell_form", CELL_FORMS)
    keys = ("kind",) if kind == "plain" else ("kind", "coupling_pf", "bias_ohm")
    if "division" in records.mapping(data, "cell_form"):
        keys += ("division",)
    table = records.table(data, "cell_form", keys)
    coupling = bias = division = division_bias = 0.0
    if kind == "complementary":
        coupling = _ranged(records, table, "coupling_pf", "cell_form.coupling_pf", COUPLING_RANGE_PF, "pF")
        bias = _ranged(records, table, "bias_ohm", "cell_form.bias_ohm", BIAS_RANGE_OHM, "ohm")
    if "division" in table:
        divided = records.table(table, "division", ("series_pf", "bias_ohm"), "cell_form.division")
        division = _ranged(records, divided, "series_pf", "cell_form.division.series_pf", DIVISION_RANGE_PF, "pF")
        division_bias = _ranged(records, divided, "bias_ohm", "cell_form.division.bias_ohm", BIAS_RANGE_OHM, "ohm")
    return kind, coupling, bias, division, division_bias


def _drain_return(terminations, records, band_low_hz):
    """The return and its MIM; the table's keys are already checked for this return."""
    path = records.path
    kind = terminations.get("drain_return")
    if kind not in DRAIN_RETURNS:
        raise CoreError(f"{path}: terminations.drain_return must be one of {', '.join(DRAIN_RETURNS)}, got {kind!r}")
    if kind == "vdd":
        return kind, 0.0
    value = records.number(terminations["drain_return_pf"], "terminations.drain_return_pf")
    least = 1e12 / (2 * math.pi * band_low_hz * RETURN_REACTANCE_SHARE
                    * records.number(terminations["drain_ohm"], "terminations.drain_ohm"))
    if not least <= value <= LARGEST_RETURN_PF:
        raise CoreError(f"{path}: terminations.drain_return_pf = {value:g} lies outside {least:.1f} to "
                        f"{LARGEST_RETURN_PF:g} pF: its reactance at {band_low_hz / 1e9:g} GHz must be at most "
                        f"{RETURN_REACTANCE_SHARE:g} of the termination")
    return kind, value


# Low edge of the band that the drain return's MIM is held against (Hz)
BAND_LOW_HZ = 0.5e9


def read_core(data, path="sized design"):
    """The core decisions of a sized design; a missing or garbled key is named."""
    records = Records(path, CoreError)
    number = records.number
    for key in CORE_KEYS:
        if key not in data:
            raise CoreError(f"{path}: missing key {key}")
    cell = records.transistor(data, "cell", N_FET)
    replica = records.whole(records.table(data, "replica", ("fingers",))["fingers"], "replica.fingers")
    source = records.transistor(data, "sources", P_FET)
    mirror = records.whole(records.table(data, "mirror", ("fingers",))["fingers"], "mirror.fingers")
    decoupling = records.table(data, "decoupling", ("vb_pf", "vp_pf", "vdd_pf", "vdd_damping_ohm", "vdd_damped_share"))
    share = number(decoupling["vdd_damped_share"], "decoupling.vdd_damped_share")
    if share >= 1:
        raise CoreError(f"{path}: decoupling.vdd_damped_share must lie below 1, got {share:g}")
    if replica > cell.fingers:
        raise CoreError(f"{path}: replica.fingers = {replica} exceeds the cell's {cell.fingers}")
    feed, target = _feed(data, records)
    terminations = data.get("terminations")
    if not isinstance(terminations, dict):
        raise CoreError(f"{path}: terminations must be a mapping")
    keys = ("kind", "gate_ohm", "drain_ohm", "drain_return")
    keys += ("drain_return_pf",) if terminations.get("drain_return") == "coupled" else ()
    check_keys(terminations, "terminations", keys, path, CoreError)
    if terminations["kind"] not in TERMINATIONS:
        raise CoreError(f"{path}: terminations.kind must be one of {', '.join(TERMINATIONS)}, "
                        f"got {terminations['kind']!r}")
    drain_return, return_pf = _drain_return(terminations, records, BAND_LOW_HZ)
    form, coupling, bias, division, division_bias = _cell_form(data, records)
    if form == "complementary" and feed != "servo":
        raise CoreError(f"{path}: the complementary cell needs feed.kind servo, which sets its sources' gates, "
                        f"got {feed}")
    if form == "complementary" and drain_return != "coupled":
        raise CoreError(f"{path}: the complementary cell needs terminations.drain_return coupled: a termination "
                        "to VDD would carry the current that its sources must")
    taper = _taper(data, records, cell, source, replica, feed)
    return Core(
        cell=cell,
        replica_fingers=replica,
        reference_current_ua=number(data["reference_current_ua"], "reference_current_ua"),
        source=source,
        mirror_fingers=mirror,
        vb_decoupling_pf=number(decoupling["vb_pf"], "decoupling.vb_pf"),
        vp_decoupling_pf=number(decoupling["vp_pf"], "decoupling.vp_pf"),
        vdd_decoupling_pf=number(decoupling["vdd_pf"], "decoupling.vdd_pf"),
        vdd_damping_ohm=number(decoupling["vdd_damping_ohm"], "decoupling.vdd_damping_ohm"),
        vdd_damped_share=share,
        gate_termination_ohm=number(terminations["gate_ohm"], "terminations.gate_ohm"),
        drain_termination_ohm=number(terminations["drain_ohm"], "terminations.drain_ohm"),
        termination_kind=terminations["kind"],
        feed=feed,
        feed_target_v=target,
        cell_form=form,
        coupling_pf=coupling,
        source_bias_ohm=bias,
        drain_return=drain_return,
        drain_return_pf=return_pf,
        division_pf=division,
        division_bias_ohm=division_bias,
        taper=taper,
    )


def _taper(data, records, cell, source, replica, feed):
    """Each stage's cell fingers, or () where the sized design gives no taper."""
    if TAPER_KEY not in data:
        return ()
    value = data[TAPER_KEY]
    if not isinstance(value, list) or len(value) < 2:
        raise CoreError(f"{records.path}: taper must list each stage's cell fingers, got {value!r}")
    fingers = tuple(records.whole(entry, f"taper[{index}]") for index, entry in enumerate(value))
    if feed == "tracking":
        raise CoreError(f"{records.path}: the tracking feed's replica stands for equal sections, so it takes no taper")
    for index, count in enumerate(fingers):
        sources = source.fingers * count / cell.fingers
        if abs(sources - round(sources)) > 1e-9:
            raise CoreError(f"{records.path}: taper[{index}] = {count} fingers gives {sources:g} source fingers "
                            f"against the cell's {cell.fingers} and {source.fingers}, no whole number")
        if replica > count:
            raise CoreError(f"{records.path}: replica.fingers = {replica} exceeds taper[{index}] = {count}")
    return fingers


def core_record(core):
    """The core decisions as the sized design writes them."""
    transistor = transistor_record
    feed = {"kind": core.feed} if core.feed == "fixed" else {"kind": core.feed, "target_v": core.feed_target_v}
    return {
        "cell": transistor(core.cell),
        "replica": {"fingers": core.replica_fingers},
        "reference_current_ua": core.reference_current_ua,
        "sources": transistor(core.source),
        "mirror": {"fingers": core.mirror_fingers},
        "decoupling": {"vb_pf": core.vb_decoupling_pf, "vp_pf": core.vp_decoupling_pf,
                       "vdd_pf": core.vdd_decoupling_pf,
                       "vdd_damping_ohm": core.vdd_damping_ohm, "vdd_damped_share": core.vdd_damped_share},
        "terminations": {"kind": core.termination_kind, "gate_ohm": core.gate_termination_ohm,
                         "drain_ohm": core.drain_termination_ohm, "drain_return": core.drain_return,
                         **({"drain_return_pf": core.drain_return_pf} if core.drain_return == "coupled" else {})},
        "feed": feed,
        "cell_form": cell_form_record(core),
        **({TAPER_KEY: list(core.taper)} if core.taper else {}),
    }


def cell_form_record(core):
    record = ({"kind": "plain"} if core.cell_form == "plain" else
              {"kind": core.cell_form, "coupling_pf": core.coupling_pf, "bias_ohm": core.source_bias_ohm})
    if core.divided:
        record["division"] = {"series_pf": core.division_pf, "bias_ohm": core.division_bias_ohm}
    return record


# Kit passives

def mim_plates(target_ff, facts, grid_um=0.01):
    """Plate side and count of a square MIM array of at least `target_ff`."""
    if not target_ff > 0:
        raise CoreError(f"capacitor target must be positive, got {target_ff!r} fF")
    unit = facts.mim_ff(MIM_UNIT_UM, MIM_UNIT_UM)
    count = max(1, math.ceil(target_ff / unit - 1e-9))
    share = target_ff / count
    side = math.sqrt(share / facts.mim_ff_per_um2) - facts.mim_growth_um
    side = math.ceil(side / grid_um - 1e-9) * grid_um
    if side < LEAST_PLATE_UM:
        raise CoreError(f"{target_ff:.1f} fF needs a MIM plate of {side:.2f} um, below the "
                        f"{LEAST_PLATE_UM:g} um least plate")
    return round(side, 2), count


def poly_length(target_ohm, width, facts, grid_um=0.01):
    """Length of a poly resistor of `width` that gives `target_ohm` at the typical corner."""
    if not target_ohm > 0:
        raise CoreError(f"resistor target must be positive, got {target_ohm!r} ohm")
    length = target_ohm * (width - facts.poly_narrowing_um) / facts.poly_ohm_per_square
    return round(max(grid_um, round(length / grid_um) * grid_um), 2)


def termination_strips(kind, target_ohm, least_strips, facts, grid_um=0.01):
    """Width, length and count of parallel strips of high or extra-high poly for `target_ohm` at tt.

    The count is the least from least_strips whose strips are at least LEAST_STRIP_UM long.
    """
    device, width, _ = TERMINATIONS[kind]
    if not target_ohm > 0:
        raise CoreError(f"resistor target must be positive, got {target_ohm!r} ohm")
    # a strip's ohms are linear in its length
    strip_ohm = facts.high_po_ohm if kind == "high" else facts.high_poly_ohm
    offset, per_um = strip_ohm(width, 0.0), strip_ohm(width, 1.0) - strip_ohm(width, 0.0)
    for count in range(max(1, least_strips), 200):
        length = (target_ohm * count - offset) / per_um
        if length >= LEAST_STRIP_UM:
            return width, round(round(length / grid_um) * grid_um, 2), count
    raise CoreError(f"{target_ohm:g} ohm of {device} needs more than 200 strips")


# Netlists

def ladder_sections(diodes, stages):
    """The diode pair at each gate node, section 1 first, as both the netlist and the layout take it."""
    sections = []
    for index in range(stages):
        n = diodes["n"][index]
        p = diodes["p"][index]
        sections.append({
            "node": f"g{index + 1}",
            "n_side_um": n["width_um"], "p_side_um": p["width_um"],
            "n_length_um": n["length_um"], "p_length_um": p["length_um"],
            "n_area": n["width_um"] * n["length_um"], "n_perimeter": 2 * (n["width_um"] + n["length_um"]),
            "p_area": p["width_um"] * p["length_um"], "p_perimeter": 2 * (p["width_um"] + p["length_um"]),
        })
    return sections


def ladder_netlist(sections):
    """The esd_ladder cell: a diode pair at each gate node, section 1 first."""
    return templates.get_template("esd_ladder.spice.j2").render(
        sections=sections, n_diode=N_DIODE, p_diode=P_DIODE, number=lambda value: f"{value:.6g}")


def core_netlist(core, gate_padding_ff, drain_padding_ff, facts, vdd=1.2):
    """The da_core cell from the core decisions and each section's padding (fF)."""
    stages = len(gate_padding_ff)
    padding = []
    for line, values in (("gate", gate_padding_ff), ("drain", drain_padding_ff)):
        for index, value in enumerate(values, 1):
            node = f"{line[0]}{index}"
            padding.append({"name": f"{line}_padding{index}", "top": node, "bottom": "VSS",
                            **_plates(value, facts)})

    # The sources fall short of k at the cold corners, so the width is drawn for the cells' whole current;
    # a termination returned through a MIM carries none.
    cores = core.stages_of(stages)
    termination_current_ma = sum(stage.cell_current_ma for stage in cores) if core.drain_return == "vdd" else 0.0
    drain_top = "VDD" if core.drain_return == "vdd" else "dt_return"

    def generic(name, first, second, ohm, width):
        return {"name": name, "first": first, "second": second, "device": POLY, "body": False, "width": width,
                "length": poly_length(ohm, width, facts), "count": 1}

    if core.termination_kind == "generic":
        drain_width = max(2.0, math.ceil(termination_current_ma / POLY_CURRENT_MA_PER_UM))
        terminations = [generic("gate_termination", "gt", "vb", core.gate_termination_ohm, 2.0),
                        generic("drain_termination", drain_top, "dt", core.drain_termination_ohm, drain_width)]
    else:
        device, width, body = TERMINATIONS[core.termination_kind]
        drain_strips = max(1, math.ceil(termination_current_ma / (POLY_CURRENT_MA_PER_UM * width)))
        terminations = []
        for name, first, second, ohm, least in (("gate_termination", "gt", "vb", core.gate_termination_ohm, 1),
                                                ("drain_termination", drain_top, "dt", core.drain_termination_ohm,
                                                 drain_strips)):
            strip_width, length, count = termination_strips(core.termination_kind, ohm, least, facts)
            terminations.append({"name": name, "first": first, "second": second, "device": device, "body": body,
                                 "width": strip_width, "length": length, "count": count})
    resistors = [*terminations, generic("vdd_damping", "VDD", "vdd_damped", core.vdd_damping_ohm, 20.0)]
    if core.feed == "tracking":
        resistors.append(generic("termination_replica", "VDD", "replica_d",
                                 core.drain_termination_ohm * stages * core.source.fingers, 1.0))
    decoupling = [
        {"name": "vb_decoupling", "top": "vb", "bottom": "VSS",
         **_plates(core.vb_decoupling_pf * 1e3, facts)},
        {"name": "vp_decoupling", "top": "vp", "bottom": "VDD",
         **_plates(core.vp_decoupling_pf * 1e3, facts)},
        {"name": "vdd_decoupling_damped", "top": "vdd_damped", "bottom": "VSS",
         **_plates(core.vdd_decoupling_pf * 1e3 * core.vdd_damped_share, facts)},
        {"name": "vdd_decoupling", "top": "VDD", "bottom": "VSS",
         **_plates(core.vdd_decoupling_pf * 1e3 * (1 - core.vdd_damped_share), facts)},
    ]
    if core.drain_return == "coupled":
        decoupling.append({"name": "drain_return", "top": "dt_return", "bottom": "VDD",
                           **_plates(core.drain_return_pf * 1e3, facts)})
    cells = []
    for index, stage in enumerate(cores, 1):
        gate = "vp" if core.cell_form == "plain" else f"pg{index}"
        cell_gate = f"cg{index}" if core.divided else f"g{index}"
        cell = {"cell": stage.cell.instance(f"cell{index}", f"d{index}", cell_gate, "VSS", "VSS"),
                "source": stage.source.instance(f"source{index}", f"d{index}", gate, "VDD", "VDD"), "coupling": [],
                "division": []}
        if core.cell_form == "complementary":
            cell["coupling"] = coupling_elements(stage, index, f"g{index}", f"pg{index}", "vp", "VSS", facts)
        if core.divided:
            cell["division"] = division_elements(stage, index, f"g{index}", cell_gate, "vb", "VSS", facts)
        cells.append(cell)
    currents = [f"{stage.cell_current_ma:.6g}" for stage in cores]
    text = templates.get_template("da_core.spice.j2").render(
        stages=stages, cells=cells,
        replica=core.replica.instance("replica", "iref", "iref", "VSS", "VSS"),
        feed=feed_groups(core, stages, vdd, facts),
        resistors=resistors, mim=MIM, padding=padding, decoupling=decoupling,
        core=core, termination_current_ma=termination_current_ma,
        cell_currents=currents[0] if len(set(currents)) == 1 else ", ".join(currents),
        current_per_um=POLY_CURRENT_MA_PER_UM, number=lambda value: f"{value:.6g}")
    return text, {"padding": padding, "resistors": resistors, "decoupling": decoupling,
                  "termination_current_ma": termination_current_ma}


def coupling_elements(core, name, gate, source_gate, feed, ground, facts):
    """The complementary cell's coupling MIM (top plate on the source's gate) and the high-poly
    resistor that sets the source's gate from the feed, as netlist lines."""
    side, count = mim_plates(core.coupling_pf * 1e3, facts)
    multiple = f" m={count}" if count > 1 else ""
    return [f"xcoupling{name} {source_gate} {gate} {MIM} w={side:g} l={side:g}{multiple}",
            high_po(f"source_bias{name}", feed, source_gate, ground, core.source_bias_ohm, facts)]


def division_elements(core, name, gate, cell_gate, bias, ground, facts):
    """A divided cell's series MIM from the gate-line node (bottom plate) to the cell's gate (top
    plate), and the high-poly resistor that holds the cell's gate at `bias`, as netlist lines."""
    side, count = mim_plates(core.division_pf * 1e3, facts)
    multiple = f" m={count}" if count > 1 else ""
    return [f"xdivision{name} {cell_gate} {gate} {MIM} w={side:g} l={side:g}{multiple}",
            high_po(f"division_bias{name}", bias, cell_gate, ground, core.division_bias_ohm, facts)]


def division_ff(core, facts):
    """A divided cell's series MIM as drawn, at tt (fF)."""
    side, count = mim_plates(core.division_pf * 1e3, facts)
    return facts.mim_ff(side, side) * count


def coupling_ff(core, facts):
    """The complementary cell's coupling MIM as drawn, at tt (fF)."""
    side, count = mim_plates(core.coupling_pf * 1e3, facts)
    return facts.mim_ff(side, side) * count


def high_poly_length(target_ohm, facts, width=HIGH_POLY_WIDTH_UM, grid_um=0.01):
    """Length of a res_xhigh_po of `width` that gives `target_ohm` at the typical corner."""
    heads = facts.high_poly_ohm(width, 0.0592)
    if not target_ohm > heads:
        raise CoreError(f"{target_ohm!r} ohm is no more than the {heads:.0f} ohm of a high-poly resistor's heads")
    length = (target_ohm - heads) * (width - 0.056) / facts.high_poly_ohm_per_square + 0.0592
    return round(round(length / grid_um) * grid_um, 2)


def high_po_length(target_ohm, facts, width=HIGH_PO_WIDTH_UM, grid_um=0.01):
    """Length of a res_high_po of `width` that gives `target_ohm` at the typical corner."""
    heads = facts.high_po_ohm(width, 0.0)
    if not target_ohm > heads:
        raise CoreError(f"{target_ohm!r} ohm is no more than the {heads:.0f} ohm of a high-poly resistor's "
                        "head and its effective length")
    per_um = facts.high_po_ohm(width, 1.0) - heads
    return round(round((target_ohm - heads) / per_um / grid_um) * grid_um, 2)


def high_po(name, first, second, body, target_ohm, facts):
    """A res_high_po of `target_ohm` at tt, HIGH_PO_WIDTH_UM wide, as a netlist line."""
    return f"x{name} {first} {second} {body} {HIGH_PO} w={HIGH_PO_WIDTH_UM:g} l={high_po_length(target_ohm, facts):g}"


def feed_groups(core, stages, vdd, facts):
    """Netlist lines of the drain feed, in labelled groups."""
    def high(name, first, second, ohm):
        return high_po(name, first, second, "VSS", ohm, facts)

    def cap(name, node):
        side, count = mim_plates(FILTER_FF, facts)
        return f"x{name} {node} VSS {MIM} w={side:g} l={side:g}"

    if core.feed == "fixed":
        return [("copy of the replica into the PMOS mirror",
                 [core.replica.instance("sink", "vp", "iref", "VSS", "VSS"),
                  core.mirror.instance("mirror", "vp", "vp", "VDD", "VDD")])]

    share = core.feed_target_v / (2 * vdd)
    if not 0 < share < 0.5:
        raise CoreError(f"feed target {core.feed_target_v:g} V must lie between 0 and the {vdd:g} V supply")
    sink = Transistor(N_FET, core.cell.length_um, FEED_BIAS_SINK_UM, 1)
    groups = [
        ("feed amplifier, its output on the sources' gate",
         [sink.instance("feed_bias_sink", "feed_bias", "iref", "VSS", "VSS"),
          FEED_BIAS.instance("feed_bias", "feed_bias", "feed_bias", "VDD", "VDD"),
          FEED_TAIL.instance("feed_tail", "feed_tail", "feed_bias", "VDD", "VDD"),
          FEED_PAIR.instance("feed_sense", "feed_load", "sense", "feed_tail", "feed_tail"),
          FEED_PAIR.instance("feed_target", "vp", "target", "feed_tail", "feed_tail"),
          FEED_LOAD.instance("feed_load", "feed_load", "feed_load", "VSS", "VSS"),
          FEED_LOAD.instance("feed_out", "vp", "feed_load", "VSS", "VSS")]),
        (f"target, half of {core.feed_target_v:g} V at {vdd:g} V",
         [high("target_top", "VDD", "target", TARGET_OHM * (1 - share)),
          high("target_bottom", "target", "VSS", TARGET_OHM * share),
          cap("target_filter", "target")]),
    ]
    if core.feed == "servo":
        groups.append(("sense, half the drains' average",
                       [*(high(f"sense{index}", f"d{index}", "sense", SENSE_OHM) for index in range(1, stages + 1)),
                        high("sense_ground", "sense", "VSS", SENSE_GROUND_OHM * 3 / stages),
                        cap("sense_filter", "sense")]))
    else:
        scale = core.source.fingers
        cell = Transistor(N_FET, core.cell.length_um, core.cell.width_um / scale, 1)
        groups.append((f"drain replica at 1/{scale} of a section, and half its level as the sense",
                       [cell.instance("cell_replica", "replica_d", "vb", "VSS", "VSS"),
                        core.source.with_fingers(1).instance("source_replica", "replica_d", "vp", "VDD", "VDD"),
                        high("sense_top", "replica_d", "sense", TRACKING_DIVIDER_OHM),
                        high("sense_ground", "sense", "VSS", TRACKING_DIVIDER_OHM),
                        cap("sense_filter", "sense")]))
    return groups


def _plates(target_ff, facts):
    # a padding below the least plate is left out
    if target_ff < facts.mim_ff(LEAST_PLATE_UM, LEAST_PLATE_UM):
        return {"side": 0.0, "count": 0, "value_ff": 0.0}
    side, count = mim_plates(target_ff, facts)
    return {"side": side, "count": count, "value_ff": facts.mim_ff(side, side) * count}


def write_cells(folder, core, sections, gate_padding_ff, drain_padding_ff, facts, vdd):
    """Render esd_ladder.spice from the ladder's sections and da_core.spice into `folder`; return the
    core's parts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "esd_ladder.spice").write_text(ladder_netlist(sections))
    text, parts = core_netlist(core, gate_padding_ff, drain_padding_ff, facts, vdd)
    (folder / "da_core.spice").write_text(text)
    return parts
