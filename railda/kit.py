"""Facts read from the SKY130 kit under PDK_ROOT."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class MetalFacts:
    """Sheet resistance (ohm/sq), via resistance (ohm/cut) and stack heights (um)."""

    sheet_ohm: dict
    via_ohm: dict
    bottom_um: dict
    thickness_um: dict


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under {root}")
    return path


def magic_tech_file(kit=KIT):
    return kit_root(kit) / "libs.tech" / "magic" / f"{kit}.tech"


def _extract_style_lines(text):
    """Lines of the first extract style that apply to its typical variant ()."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "extract")
    except StopIteration:
        raise KitError("the Magic technology file has no extract section") from None
    block = []
    typical = True
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped == "end" or (stripped.startswith("style") and block):
            break
        if stripped.startswith("variants"):
            names = stripped.split(None, 1)[1] if " " in stripped else ""
            typical = names.strip() == "*" or "()" in names.replace(" ", "").split(",")
            continue
        if typical:
            block.append(stripped)
    return block


def _typical_extract(tech_path):
    path = Path(tech_path) if tech_path else magic_tech_file()
    if not path.is_file():
        raise KitError(f"Magic technology file not found: {path}")
    return path, _extract_style_lines(path.read_text(errors="replace"))


def read_metal_facts(tech_path=None):
    """Read met4 and met5 resistance and heights from the Magic technology file."""
    path, block = _typical_extract(tech_path)
    sheet, heights, via, _ = _stack_lines(block)
    sheet = {layer: sheet[layer] for layer in ("met4", "met5") if layer in sheet}
    via = {cut: via[cut] for cut in ("via4",) if cut in via}
    heights = {layer: heights[layer] for layer in ("met4", "met5") if layer in heights}

    missing = [name for name, table in (("met4 sheet resistance", sheet.get("met4")),
                                        ("met5 sheet resistance", sheet.get("met5")),
                                        ("via4 resistance", via.get("via4")),
                                        ("met4 height", heights.get("met4")),
                                        ("met5 height", heights.get("met5")))
               if table is None]
    if missing:
        raise KitError(f"{path}: could not read {', '.join(missing)}")
    for layer, value in sheet.items():
        if not 0.001 < value < 1.0:
            raise KitError(f"{path}: {layer} sheet resistance {value} ohm/sq is out of range")
    return MetalFacts(
        sheet_ohm=sheet,
        via_ohm=via,
        bottom_um={layer: value[0] for layer, value in heights.items()},
        thickness_um={layer: value[1] for layer, value in heights.items()},
    )


# Layers of the stack that the ESD wiring uses, by their names in the Magic technology file
STACK_METALS = {"li": "li", "met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5"}
# cut: (its type in the extract section's height lines, its contact line, its cifoutput layer)
STACK_CUTS = {"mcon": ("mcon", "mcon", "MCON"), "via1": ("v1", "m2c", "VIA1"), "via2": ("v2", "m3c", "VIA2"),
              "via3": ("v3", "via3", "VIA3"), "via4": ("v4", "via4", "VIA4")}


@dataclass(frozen=True)
class StackFacts:
    """Each metal's sheet resistance (ohm/sq) and thickness, each cut's resistance (ohm), size,
    spacing and height (um)."""

    sheet_ohm: dict
    thickness_um: dict
    cut_ohm: dict
    cut_size_um: dict
    cut_spacing_um: dict
    cut_height_um: dict
    cut_border_um: dict


def _first_cif_style(text):
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "cifoutput")
    except StopIteration:
        raise KitError("the Magic technology file has no cifoutput section") from None
    block = []
    styles = 0
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.startswith("style"):
            styles += 1
        if stripped == "end" or styles > 1:
            break
        block.append(stripped)
    return block


def _stack_lines(block):
    """Sheet resistance (ohm/sq) and (bottom, thickness) of each metal, and resistance (ohm) and
    (bottom, thickness) of each cut, from the extract section's lines; the first of each counts."""
    number = r"([0-9]+(?:\.[0-9]+)?)"
    sheet, heights, cut_ohm, cut_heights = {}, {}, {}, {}
    for line in block:
        for layer, short in STACK_METALS.items():
            pattern = (r"resist\s+\(allli\)/locali" if layer == "li"
                       else rf"resist\s+\(all{short}\)/metal{short[1]}")
            match = re.match(pattern + r"\s+" + number + r"\s*$", line)
            if match:
                sheet.setdefault(layer, float(match.group(1)) / 1000.0)
            match = re.match(rf"height\s+all{'li' if layer == 'li' else short}\s+{number}\s+{number}\s*$", line)
            if match:
                heights.setdefault(layer, (float(match.group(1)), float(match.group(2))))
        for cut, (height_type, contact_type, _) in STACK_CUTS.items():
            match = re.match(rf"contact\s+{contact_type}\s+{number}\s*$", line)
            if match:
                cut_ohm.setdefault(cut, float(match.group(1)) / 1000.0)
            match = re.match(rf"height\s+{height_type}\s+{number}\s+{number}\s*$", line)
            if match:
                cut_heights.setdefault(cut, (float(match.group(1)), float(match.group(2))))
    return sheet, heights, cut_ohm, cut_heights


def read_stack_facts(tech_path=None):
    """Read every metal and cut of the stack from the Magic technology file."""
    path, block = _typical_extract(tech_path)
    sheet, heights, cut_ohm, cut_heights = _stack_lines(block)
    thickness = {layer: value[1] for layer, value in heights.items()}
    cut_height = {cut: value[1] for cut, value in cut_heights.items()}

    size, spacing, border = {}, {}, {}
    cif = _first_cif_style(path.read_text(errors="replace"))
    names = {layer: cut for cut, (_, _, layer) in STACK_CUTS.items()}
    current = None
    for line in cif:
        words = line.split()
        if len(words) >= 2 and words[0] == "layer":
            current = names.get(words[1])
            continue
        if current and words and words[0] in ("squares", "squares-grid"):
            try:
                border_nm, cut_nm, space_nm = (int(value) for value in words[1:4])
            except ValueError:
                raise KitError(f"{path}: unreadable cut line for {current}: {line}") from None
            border.setdefault(current, border_nm / 1000.0)
            size.setdefault(current, cut_nm / 1000.0)
            spacing.setdefault(current, space_nm / 1000.0)

    missing = [f"{layer} sheet resistance" for layer in STACK_METALS if layer not in sheet]
    missing += [f"{layer} thickness" for layer in STACK_METALS if layer not in thickness]
    for cut in STACK_CUTS:
        missing += [f"{cut} {what}" for what, table in (("resistance", cut_ohm), ("height", cut_height),
                                                       ("size", size)) if cut not in table]
    if missing:
        raise KitError(f"{path}: could not read {', '.join(missing)}")
    for layer, value in sheet.items():
        if not 0.001 < value < 100.0:
            raise KitError(f"{path}: {layer} sheet resistance {value} ohm/sq is out of range")
    for cut, value in cut_ohm.items():
        if not 0.01 < value < 100.0:
            raise KitError(f"{path}: {cut} resistance {value} ohm is out of range")
    return StackFacts(sheet, thickness, cut_ohm, size, spacing, cut_height, border)


@dataclass(frozen=True)
class CapacitanceFacts:
    """Capacitance to substrate and met5 over met4, in aF/um2 for areas and aF/um for edges."""

    met5_area: float
    met5_perimeter: float
    met4_area: float
    met4_perimeter: float
    met5_met4_overlap: float


def read_capacitance_facts(tech_path=None):
    """Read the met4 and met5 parasitic capacitances from the Magic technology file."""
    path, block = _typical_extract(tech_path)

    patterns = {
        "met5_area": (r"defaultareacap\s+allm5\s+metal5", "met5 area capacitance"),
        "met5_perimeter": (r"defaultperimeter\s+allm5\s+metal5", "met5 perimeter capacitance"),
        "met4_area": (r"defaultareacap\s+allm4\s+metal4", "met4 area capacitance"),
        "met4_perimeter": (r"defaultperimeter\s+allm4\s+metal4", "met4 perimeter capacitance"),
        "met5_met4_overlap": (r"defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4",
                              "met5 over met4 overlap capacitance"),
    }

    # first typical line of each kind
    values = {}
    for line in block:
        for key, (pattern, label) in patterns.items():
            if key in values or not re.match(pattern + r"(\s|$)", line):
                continue
            match = re.match(pattern + r"\s+([0-9]+(?:\.[0-9]+)?)\s*$", line)
            if not match:
                raise KitError(f"{path}: {label} is not a number in {line!r}")
            values[key] = float(match.group(1))

    missing = [label for key, (_, label) in patterns.items() if key not in values]
    if missing:
        raise KitError(f"{path}: could not read {', '.join(missing)}")
    return CapacitanceFacts(**values)


@dataclass(frozen=True)
class PassiveFacts:
    """MIM capacitance per area (fF/um2) and plate growth (um); poly sheet (ohm/sq) and narrowing (um).

    Typical values of the kit's SPICE models, which is what the padding and terminations are
    sized from.
    """

    mim_ff_per_um2: float
    mim_growth_um: float
    poly_ohm_per_square: float
    poly_narrowing_um: float
    high_poly_ohm_per_square: float = 2000.0
    high_po_ohm_per_square: float = 325.0
    high_po_head_ohm: float = 345.8312

    def mim_ff(self, width, length):
        return self.mim_ff_per_um2 * (width + self.mim_growth_um) * (length + self.mim_growth_um)

    def poly_ohm(self, width, length):
        return self.poly_ohm_per_square * length / (width - self.poly_narrowing_um)

    def high_poly_ohm(self, width, length):
        """res_xhigh_po of width 0.69 um or more: body and two heads, with the model's own corrections."""
        width_effective = width - 0.056
        return (self.high_poly_ohm_per_square * (length - 0.0592) / width_effective
                + 2 * 188.2 / (width_effective + 1.41))

    def high_po_ohm(self, width, length):
        """One strip of res_high_po: its head and its body, each on the model's own effective size,
        with the model's narrowing of strips under 0.69 um."""
        width_effective = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
        return (self.high_po_head_ohm / (width_effective + 0.1558)
                + self.high_po_ohm_per_square * (length + 0.247) / width_effective)


# a SPICE number, and a cornered one: {base+corner_factor*term}
NUMBER = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"
CORNERED = r"\{" + NUMBER + r"\+corner_factor\*" + NUMBER + r"\}"


def _parameter(path, name, pattern):
    """The first line matching pattern: its one number, or base plus corner term at corner_factor = 1."""
    if not path.is_file():
        raise KitError(f"kit model file not found: {path}")
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(pattern, line.strip())
        if match:
            try:
                return sum(float(group) for group in match.groups())
            except ValueError:
                break
    raise KitError(f"{path}: could not read {name}")


def read_passive_facts(folder=None):
    """Typical MIM and generic poly parameters from the kit's continuous SPICE models."""
    folder = Path(folder) if folder else kit_root() / "libs.tech" / "combined" / "continuous"
    area = _parameter(folder / "parameters_cap_nom.spice", "sw_cap_mim_ca",
                      r"\.param\s+sw_cap_mim_ca\s*=\s*\{" + NUMBER + r"\+corner_factor")
    growth = _parameter(folder / "parameters_cap_nom.spice", "sw_cap_mim_dw",
                        r"\.param\s+sw_cap_mim_dw\s*=\s*\{" + NUMBER + r"\+corner_factor")
    sheet = _parameter(folder / "parameters_res_nom.spice", "sw_rp1",
                       r"\.param\s+sw_rp1\s*=\s*\{" + NUMBER + r"\+corner_factor")
    narrowing = _parameter(folder / "models_resistors.spice", "poly_dw",
                           r"\+\s*poly_dw\s*=\s*" + NUMBER + r"u\s*$")
    high = _parameter(folder / "parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs",
                      r"\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{" + NUMBER + r"\+corner_factor")
    high_po = _parameter(folder / "parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs",
                         r"\.param\s+sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{" + NUMBER + r"\+corner_factor")
    head = _parameter(folder / "models_resistors.spice", "rhead_ps", r"\+\s*rhead_ps\s*=\s*" + NUMBER + r"\s*$")
    facts = PassiveFacts(mim_ff_per_um2=area * 1e15, mim_growth_um=growth * 1e6,
                         poly_ohm_per_square=sheet, poly_narrowing_um=-narrowing, high_poly_ohm_per_square=high,
                         high_po_ohm_per_square=high_po, high_po_head_ohm=head)
    if not (0.5 < facts.mim_ff_per_um2 < 5 and 0 <= facts.mim_growth_um < 1
            and 10 < facts.poly_ohm_per_square < 200 and 0 <= facts.poly_narrowing_um < 1):
        raise KitError(f"{folder}: MIM or poly parameters out of range: {facts}")
    return facts


@dataclass(frozen=True)
class MetalResistor:
    """A kit metal resistor card: ohm/sq, the narrowing of each edge (um) and its temperature terms."""

    sheet_ohm: float
    edge_um: float
    tc1: float
    tc2: float

    def ohm(self, width, length, temperature):
        # ngspice 45 drops the card's tref = 30, so the terms act from 27 C
        delta = temperature - 27.0
        return self.sheet_ohm * length / (width - 2 * self.edge_um) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def read_metal_resistors(res="typ", folder=None):
    """The met4 and met5 resistor cards at a resistance corner (typ, low or high)."""
    folder = Path(folder) if folder else kit_root() / "libs.tech" / "combined" / "continuous"
    files = {"typ": "parameters_res_nom.spice", "low": "parameters_res_low.spice", "high": "parameters_res_high.spice"}
    if res not in files:
        raise KitError(f"unknown resistance corner {res!r}")
    cards = {}
    for layer in ("m4", "m5"):
        sheet = _parameter(folder / files[res], f"sw_sky130_fd_pr__res_generic_{layer}_rs",
                           rf"\.param\s+sw_sky130_fd_pr__res_generic_{layer}_rs\s*=\s*" + CORNERED)
        spread = _parameter(folder / files[res], f"sw_{layer}_dw", rf"\.param\s+sw_{layer}_dw\s*=\s*" + CORNERED)
        drawn = _parameter(folder / "models_resistors.spice", f"{layer}_dw",
                           rf"\+\s*{layer}_dw\s*=\s*" + NUMBER + r"u\s*$")
        tc1 = _parameter(folder / "models_resistors.spice", f"tc1 of {layer}",
                         rf"\.param\s+tc1sky130_fd_pr__res_generic_{layer}\s*=\s*" + NUMBER + r"\s*$")
        tc2 = _parameter(folder / "models_resistors.spice", f"tc2 of {layer}",
                         rf"\.param\s+tc2sky130_fd_pr__res_generic_{layer}\s*=\s*" + NUMBER + r"\s*$")
        # dw = -sw_dw/2 - drawn/2 on each edge, sw_dw in m and drawn in um
        edge = -(spread * 1e6) / 2 - drawn / 2
        cards["met" + layer[1]] = MetalResistor(sheet, edge, tc1, tc2)
    return cards
