"""The esd_ladder layout: its plan from the sized diodes, its Magic Tcl and the HBM current rule.

Each section is a column: the p diode (in its n-well, inner n+ tap ring to VDD, outer p+ ring to
VSS) in the lower row and the n diode (p+ tap ring to VSS) in the upper row, with the section's
met4 and met5 bar from the p diode's body over the n diode's body to the top edge, which faces
the gate line. VSS is a met2 plane and VDD a met3 plane over the whole cell, each with windows
around the bodies; both reach the top edge, where all five ports are labelled.
"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from railda.files import templates
from railda.kit import KitError, kit_root, read_stack_facts
from railda.layout.spirals import number_text
from railda.primitives import N_DIODE, P_DIODE
from railda.tables import TableError, rst_table

# HBM discharge: 2 kV through 1.5 kohm from 100 pF, so 1.33 A peak decaying with 150 ns.
# An exponential pulse heats a wire as its peak held for half the time constant.
HBM_PEAK_A = 2000.0 / 1500.0
HBM_TIME_CONSTANT_S = 1500.0 * 100e-12
HEATING_TIME_S = HBM_TIME_CONSTANT_S / 2

# Share of the peak that the wiring of sections 2 and 3 is drawn for: section 1 takes about 97%
# of the current in the architecture's ladder, so each of the others is drawn for over three
# times the 3% that the two share.
LATER_SECTION_SHARE = 0.10

# Temperature rise allowed in any wire or cut during the pulse (K): a project margin, far under
# the 535 K that takes aluminium from 125 C to its melting point of 660 C.
RISE_K = 100.0

# Aluminium: density 2.70 g/cm3 times specific heat 0.90 J/(g K), per m3
ALUMINIUM_HEAT_J_PER_M3K = 2.70e6 * 0.90
# Thermal conductivity taken for a via's tungsten plug and its liners (W/(m K)); bulk tungsten
# has 173, and the liners conduct worse, so a round figure well below it.
PLUG_CONDUCTIVITY = 100.0

# Geometry of the kit's generators, measured on their layouts (um): how far each device reaches
# past its body, and where its rings' centre lines lie outside the body.
N_EXTENT_UM = 0.69
P_EXTENT_UM = 1.38
INNER_RING_UM = 0.425
OUTER_RING_UM = 1.115

# Our own drawing (um): the via frames over the rings and their metals' margins inward (kept
# 0.28 from the wide body metal) and outward; insets of the body stack's vias and their metals'
# margin; windows of the VSS met2 and VDD met3 planes round each body
FRAME_VIA1_UM = 0.26
FRAME_VIA2_UM = 0.28
FRAME_VIA1_INWARD_UM = 0.015
FRAME_VIA2_INWARD_UM = 0.06
FRAME_OUTWARD_UM = 0.06
BODY_INSETS_UM = (0.15, 0.3, 0.35, 0.4)
BODY_MARGIN_UM = 0.06
N_WINDOW_MET2_UM = 0.25
P_WINDOW_MET2_UM = 0.95
WINDOW_MET3_UM = 0.3
DEVICE_GAP_UM = 1.5
ROW_SPACE_UM = 1.0
SIDE_MARGIN_UM = 2.0
BOTTOM_MARGIN_UM = 1.5
TOP_BAND_UM = 3.0
LEAST_BAR_UM = 4.0
LABEL_UM = 1.0
GRID_UM = 0.005

# The generators draw a diode no smaller than 0.45 um about its centre, so its side must be
# twice the grid for its edges to land on the grid
LEAST_SIDE_UM = 0.45
SIDE_GRID_UM = 2 * GRID_UM


class LayoutError(ValueError):
    pass


def _snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def wire_capacity_ma_per_um(sheet_ohm, thickness_um):
    """Peak HBM current per um of width that heats a wire by RISE_K with no heat lost.

    Adiabatic: I^2 R t = (rho_d c) W H L dT with R = Rs L / W, so I / W = sqrt(c dT H / (Rs t)).
    """
    thickness = thickness_um * 1e-6
    amperes_per_m = math.sqrt(ALUMINIUM_HEAT_J_PER_M3K * RISE_K * thickness / (sheet_ohm * HEATING_TIME_S))
    return amperes_per_m * 1e-6 * 1e3


def cut_capacity_ma(cut_ohm, size_um, height_um):
    """Peak HBM current through one via cut that heats it by RISE_K above the metal on both sides.

    A cut's thermal time is a few ns, so it is in steady state against the pulse: heat made evenly
    in a plug held at both ends rises by P Rth / 8, with Rth = h / (k A).
    """
    area = (size_um * 1e-6) ** 2
    thermal_ohm = height_um * 1e-6 / (PLUG_CONDUCTIVITY * area)
    return math.sqrt(8 * RISE_K / (cut_ohm * thermal_ohm)) * 1e3


@dataclass(frozen=True)
class Capacities:
    """Peak HBM current per um of each metal (mA/um) and per cut of each via (mA), and how Magic
    fills a contact with cuts: each cut's size and spacing and the border it leaves (um)."""

    wire_ma_per_um: dict
    cut_ma: dict
    cut_size_um: dict
    cut_spacing_um: dict
    cut_border_um: dict

    def cuts(self, layer, span_um):
        """Cuts in a row of a contact `span_um` long, as Magic's squares-grid places them."""
        size, spacing = self.cut_size_um[layer], self.cut_spacing_um[layer]
        room = span_um - 2 * self.cut_border_um[layer] + spacing
        return max(0, math.floor(room / (size + spacing) + 1e-9))


def capacities(tech_path=None):
    facts = read_stack_facts(tech_path)
    wires = {layer: wire_capacity_ma_per_um(facts.sheet_ohm[layer], facts.thickness_um[layer])
             for layer in facts.sheet_ohm}
    cuts = {cut: cut_capacity_ma(facts.cut_ohm[cut], facts.cut_size_um[cut], facts.cut_height_um[cut])
            for cut in facts.cut_ohm}
    return Capacities(wires, cuts, facts.cut_size_um, facts.cut_spacing_um, facts.cut_border_um)


@dataclass(frozen=True)
class Section:
    index: int
    n_side_um: float
    p_side_um: float
    current_a: float
    x_um: float
    n_y_um: float
    p_y_um: float
    bar_um: float

    @property
    def node(self):
        return f"g{self.index}"


@dataclass(frozen=True)
class Plan:
    width_um: float
    height_um: float
    sections: tuple

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def section_currents(stages):
    return [HBM_PEAK_A if index == 0 else LATER_SECTION_SHARE * HBM_PEAK_A for index in range(stages)]


def _side(width, length, kind, index):
    """The side of a square diode that the generator can draw about its centre."""
    if abs(width - length) > 1e-9:
        raise LayoutError(f"the {kind} diode of section {index} is {width} by {length} um; "
                          "the ladder draws square diodes only")
    if width < LEAST_SIDE_UM:
        raise LayoutError(f"the {kind} diode of section {index} has a side of {width} um, under {LEAST_SIDE_UM} um")
    if abs(round(width / SIDE_GRID_UM) * SIDE_GRID_UM - width) > 1e-9:
        raise LayoutError(f"the {kind} diode of section {index} has a side of {width} um, off the {SIDE_GRID_UM} um "
                          "grid that puts its edges on the layout's grid")
    return width


def plan(sections, capacity):
    """Places of every diode and bar, from the ladder's sections (section 1 first)."""
    if not sections:
        raise LayoutError("the ladder has no section")
    for index, section in enumerate(sections, 1):
        for kind in ("n", "p"):
            _side(section[f"{kind}_side_um"], section.get(f"{kind}_length_um", section[f"{kind}_side_um"]), kind, index)
    currents = section_currents(len(sections))
    halves = [max(section["p_side_um"] / 2 + P_EXTENT_UM, section["n_side_um"] / 2 + N_EXTENT_UM)
              for section in sections]
    p_tallest = max(section["p_side_um"] for section in sections)
    n_tallest = max(section["n_side_um"] for section in sections)
    p_top = BOTTOM_MARGIN_UM + P_EXTENT_UM + p_tallest
    n_bottom = p_top + P_EXTENT_UM + ROW_SPACE_UM + N_EXTENT_UM
    height = _snap(n_bottom + n_tallest + N_EXTENT_UM + TOP_BAND_UM)

    placed = []
    x = SIDE_MARGIN_UM
    for index, (section, half, current) in enumerate(zip(sections, halves, currents), 1):
        x += half
        bar = max(LEAST_BAR_UM, math.ceil(current * 1e3 / capacity.wire_ma_per_um["met5"] * 2) / 2)
        least_side = min(section["n_side_um"], section["p_side_um"])
        if bar > least_side - 2 * BODY_INSETS_UM[-1]:
            raise LayoutError(f"section {index} needs a {bar} um bar for {current:.2f} A, wider than "
                              f"its {least_side} um diode")
        placed.append(Section(index, section["n_side_um"], section["p_side_um"], current, _snap(x),
                              _snap(n_bottom + section["n_side_um"] / 2),
                              _snap(p_top - section["p_side_um"] / 2), bar))
        x += half + DEVICE_GAP_UM
    width = _snap(x - DEVICE_GAP_UM + SIDE_MARGIN_UM)
    return Plan(width, height, tuple(placed))


@dataclass(frozen=True)
class Use:
    """One wire or cut array of the plan: what it is, as drawn, the current it must carry and can."""

    section: str
    what: str
    drawn: str
    needed: float
    carried: float
    unit: str = "mA"


def current_uses(plan, capacity):
    """Every wire and cut array of the plan against its share of the HBM peak."""
    uses = []
    wire, cut = capacity.wire_ma_per_um, capacity.cut_ma
    total = sum(section.current_a for section in plan.sections) * 1e3
    for section in plan.sections:
        name, current = str(section.index), section.current_a * 1e3
        uses.append(Use(name, "bar to the top edge", f"{section.bar_um:g} um of met5", current,
                        wire["met5"] * section.bar_um))
        for kind, side in (("n", section.n_side_um), ("p", section.p_side_um)):
            # the body's met1 brings the current from both sides of the strip to its edges
            per_um = current * (side - section.bar_um) / (2 * side ** 2)
            uses.append(Use(name, f"{kind} body's met1 into the strip", f"{side:g} um square of met1", per_um,
                            wire["met1"], "mA/um"))
            for layer, inset in zip(("via1", "via2", "via3", "via4"), BODY_INSETS_UM):
                across = capacity.cuts(layer, section.bar_um - 2 * inset)
                along = capacity.cuts(layer, side - 2 * inset)
                uses.append(Use(name, f"{kind} body's {layer}", f"{across} x {along} cuts", current,
                                across * along * cut[layer]))
        # each ring tied by one row of via1 (and via2 to VDD) along its centre line; a side's row
        # runs the frame's outer length, so the corner cuts are counted once
        for ring, half, layers in (("n ring to VSS", section.n_side_um / 2 + INNER_RING_UM, ("via1",)),
                                   ("p inner ring to VDD", section.p_side_um / 2 + INNER_RING_UM,
                                    ("via1", "via2"))):
            for layer in layers:
                width = FRAME_VIA1_UM if layer == "via1" else FRAME_VIA2_UM
                count = 4 * (capacity.cuts(layer, 2 * half + width) - 1)
                uses.append(Use(name, f"{ring}, {layer}", f"{count} cuts", current, count * cut[layer]))
        # VSS leaves the n ring upward through the met2 plane above its window
        width = section.n_side_um + 2 * INNER_RING_UM
        uses.append(Use(name, "VSS above the n diode", f"{width:g} um of met2", current, wire["met2"] * width))
    # VDD leaves each p ring through the met3 plane on both sides of its window, then rises past
    # the n row through the met3 beside the n windows
    strips = _met3_strips(plan)
    for index, section in enumerate(plan.sections):
        name, share = str(section.index), section.current_a * 1e3 / 2
        left = plan.sections[index - 1].current_a * 1e3 / 2 if index > 0 else 0.0
        right = plan.sections[index + 1].current_a * 1e3 / 2 if index + 1 < len(plan.sections) else 0.0
        uses.append(Use(name, "VDD left of the p diode", f"{strips[index]:.2f} um of met3", share + left,
                        wire["met3"] * strips[index]))
        uses.append(Use(name, "VDD right of the p diode", f"{strips[index + 1]:.2f} um of met3", share + right,
                        wire["met3"] * strips[index + 1]))
    beside = plan.width_um - sum(section.n_side_um + 2 * WINDOW_MET3_UM for section in plan.sections)
    uses.append(Use("all", "VDD beside the n diodes", f"{beside:.2f} um of met3", total, wire["met3"] * beside))
    return uses


def check_currents(plan, capacity):
    """Raise for the first wire or cut array short of its share of the HBM peak; return the tightest."""
    uses = current_uses(plan, capacity)
    for use in uses:
        if use.needed > use.carried:
            raise LayoutError(f"section {use.section}: {use.what} ({use.drawn}) carries {use.carried:.0f} "
                              f"{use.unit}, under the {use.needed:.0f} {use.unit} of the HBM peak that it must")
    use = tightest(uses)
    return use.needed / use.carried, f"section {use.section}: {use.what}"


def tightest(uses):
    """The use nearest its capacity, the first of equals."""
    if not uses:
        raise LayoutError("no wire or cut to judge")
    best = uses[0]
    for use in uses[1:]:
        if use.needed / use.carried > best.needed / best.carried:
            best = use
    return best


def _met3_strips(plan):
    """Width of met3 left of, between and right of the p windows (um)."""
    edges = [0.0]
    for section in plan.sections:
        half = section.p_side_um / 2 + WINDOW_MET3_UM
        edges += [section.x_um - half, section.x_um + half]
    edges.append(plan.width_um)
    return [edges[2 * index + 1] - edges[2 * index] for index in range(len(plan.sections) + 1)]


def ladder_tcl(sections, capacity=None, procedures=None):
    """The Magic Tcl that draws esd_ladder from the ladder's sections, its plan in comment lines.

    The current rule is held when the Tcl is drawn, so that a build of a faulty ladder still
    writes its netlist and Tcl for the own checks to judge.
    """
    capacity = capacity or capacities()
    layout = plan(sections, capacity)
    procedures = Path(procedures) if procedures else Path(__file__).resolve().parents[2] / "layout" / "esd_ladder.tcl"
    return templates.get_template("esd_ladder.tcl.j2").render(
        plan=layout, procedures=procedures, number=number_text,
        inner_ring=INNER_RING_UM, outer_ring=OUTER_RING_UM, frame_via1=FRAME_VIA1_UM,
        frame_via2=FRAME_VIA2_UM, insets=" ".join(number_text(value) for value in BODY_INSETS_UM),
        n_window_met2=N_WINDOW_MET2_UM, p_window_met2=P_WINDOW_MET2_UM, window_met3=WINDOW_MET3_UM,
        label=LABEL_UM, n_diode=N_DIODE, p_diode=P_DIODE, via1_inward=FRAME_VIA1_INWARD_UM,
        via2_inward=FRAME_VIA2_INWARD_UM, outward=FRAME_OUTWARD_UM, body_margin=BODY_MARGIN_UM)


# Plan lines of the rendered Tcl
PLAN_CELL = re.compile(r"^# plan cell (\S+) (\S+)$")
PLAN_SECTION = re.compile(r"^# plan section" + r" (\S+)" * 8 + r"$")


def read_tcl_plan(path):
    """The plan that a rendered ladder Tcl records in its comment lines.

    Every field must be a finite number, and each section's current the one that the ladder's
    rule gives it, so that the current rule is never held to a current that the Tcl claims.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"ladder Tcl not found: {path}")
    cell, placed, numbers = None, [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("# plan"):
            continue
        try:
            match = PLAN_CELL.match(line)
            if match:
                cell = tuple(_finite(value) for value in match.groups())
                continue
            match = PLAN_SECTION.match(line)
            if not match:
                raise ValueError
            index, *values = match.groups()
            placed.append(Section(int(index), *(_finite(value) for value in values)))
            numbers.append(number)
        except ValueError:
            raise LayoutError(f"{path}:{number}: unreadable plan line: {line}") from None
    if cell is None or not placed:
        raise LayoutError(f"{path}: records no plan of the cell and its sections")
    if [section.index for section in placed] != list(range(1, len(placed) + 1)):
        raise LayoutError(f"{path}: the plan's sections are not numbered 1 to {len(placed)}")
    for section, number, current in zip(placed, numbers, section_currents(len(placed))):
        if not math.isclose(section.current_a, current, rel_tol=1e-5):
            raise LayoutError(f"{path}:{number}: section {section.index} records {section.current_a:g} A, where "
                              f"the ladder's rule gives it {current:.6g} A")
    return Plan(cell[0], cell[1], tuple(placed))


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


# Diode lines of the rendered Tcl: ladder::place GENERATOR NAME SIDE X Y
PLACE = re.compile(r"^\s*ladder::place\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_tcl_diodes(path):
    """Side (um) of each diode that a rendered ladder Tcl places, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"ladder Tcl not found: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "ladder::place" not in line or line.lstrip().startswith(("#", "proc")):
            continue
        match = PLACE.match(line)
        if not match:
            raise LayoutError(f"{path}:{number}: unreadable diode line: {line.strip()}")
        generator, name, side = match.group(1), match.group(2), match.group(3)
        try:
            value = _finite(side)
        except ValueError:
            raise LayoutError(f"{path}:{number}: diode side {side!r} is no number") from None
        if value <= 0:
            raise LayoutError(f"{path}:{number}: diode side {side!r} is not positive")
        if name in found:
            raise LayoutError(f"{path}:{number}: diode {name} is placed twice")
        found[name] = (generator, value)
    if not found:
        raise LayoutError(f"{path}: places no diode")
    return found


# Lines of Magic's log that mean the drawing failed
MAGIC_FAILURE = re.compile(r"\berror\b|^fail", re.IGNORECASE)


def draw(tcl_path, out_folder=None):
    """Hold the Tcl's plan to the current rule, then run Magic on it in a fresh work folder; return
    the GDS it wrote.

    Magic would load cells saved by an earlier run from its working folder, so the folder
    esd_ladder.magic is emptied first.
    """
    tcl_path = Path(tcl_path)
    if not tcl_path.is_file():
        raise LayoutError(f"ladder Tcl not found: {tcl_path}")
    check_currents(read_tcl_plan(tcl_path), capacities())
    folder = Path(out_folder) if out_folder else tcl_path.parent
    work = folder / "esd_ladder.magic"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    gds = folder / "esd_ladder.gds"
    if gds.exists():
        gds.unlink()
    rcfile = kit_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise KitError(f"Magic start-up file not found: {rcfile}")
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl_path.resolve())],
                             cwd=work, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise LayoutError("magic is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic did not finish {tcl_path} within 600 s") from None
    log = run.stdout + run.stderr
    log_path = folder / "esd_ladder.magic.log"
    log_path.write_text(log)
    errors = [line.strip() for line in log.splitlines() if MAGIC_FAILURE.search(line.strip())]
    written = work / "esd_ladder.gds"
    if run.returncode != 0 or errors or not written.is_file() or written.stat().st_size == 0:
        detail = errors[0] if errors else (f"exit status {run.returncode}" if run.returncode
                                           else "no GDS was written")
        raise LayoutError(f"magic failed on {tcl_path}: {detail} (see {log_path})")
    written.replace(gds)
    return gds


def current_table(tcl_path, run_name, tech_path=None):
    """The HBM current rule and every wire and cut array of a rendered ladder, as reStructuredText."""
    if not run_name or not run_name.strip():
        raise TableError("the table must name the run that made its figures")
    layout = read_tcl_plan(tcl_path)
    facts = read_stack_facts(tech_path)
    capacity = capacities(tech_path)
    lines = rst_table(("Metal", "Sheet (ohm/sq)", "Thickness (um)", "Peak current (mA/um)"),
                      [(layer, f"{facts.sheet_ohm[layer]:g}", f"{facts.thickness_um[layer]:g}",
                        f"{capacity.wire_ma_per_um[layer]:.1f}") for layer in facts.sheet_ohm])
    lines += [""]
    lines += rst_table(("Cut", "Resistance (ohm)", "Size (um)", "Height (um)", "Peak current (mA/cut)"),
                       [(cut, f"{facts.cut_ohm[cut]:g}", f"{facts.cut_size_um[cut]:g}",
                         f"{facts.cut_height_um[cut]:g}", f"{capacity.cut_ma[cut]:.1f}") for cut in facts.cut_ohm])
    lines += [""]
    body = [(use.section, use.what, use.drawn, f"{use.needed:.0f}", f"{use.carried:.0f}", use.unit,
             f"{100 * use.needed / use.carried:.0f}") for use in current_uses(layout, capacity)]
    lines += rst_table(("Section", "Path", "Drawn", "Needs", "Carries", "Unit", "Use (%)"), body)
    tight = tightest(current_uses(layout, capacity))
    lines += [
        "",
        "Generated by ``railda ladder-table``; do not edit.",
        f"Cell {layout.width_um:g} by {layout.height_um:g} um, {layout.area_um2:.1f} um2. Tightest: section "
        f"{tight.section}, {tight.what}, at {100 * tight.needed / tight.carried:.0f}% of what it carries.",
        f"Figures from {run_name.strip()}.",
        "",
    ]
    return "\n".join(lines)
