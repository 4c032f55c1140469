"""Single-pi models of the library spirals after Yue and Wong, section III."""

import math
from dataclasses import dataclass
from pathlib import Path

from railda.files import templates
from railda.layout.spirals import metal_outline
from railda.spiral import MU0, via_cuts

EPSILON_SI = 11.7 * 8.8541878128e-12

# substrate below the oxide
SUBSTRATE_RESISTIVITY_OHM_CM = 10.0
SUBSTRATE_DEPTH_UM = 10.0

MET5_RESISTOR = "sky130_fd_pr__res_generic_m5"
MET4_RESISTOR = "sky130_fd_pr__res_generic_m4"

class PiModelError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise PiModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class PiModel:
    """Series branch, feed-through and shunt branches of one spiral; um, ohm, nH and fF.

    metal_ohm is the met5 and met4 DC resistance at the Magic sheet resistances. oxide_ff is
    the total over both ports; substrate_ff and substrate_ohm stand under each port.
    """

    cell: str
    band_centre_hz: float
    inductance_nh: float
    width_um: float
    met5_length_um: float
    met4_length_um: float
    metal_ohm: float
    via_ohm: float
    skin_ohm: float
    crossings: int
    feedthrough_ff: float
    oxide_ff: float
    substrate_ff: float
    substrate_ohm: float

    @property
    def name(self):
        return f"{self.cell}_pi"

    @property
    def port_oxide_ff(self):
        return self.oxide_ff / 2

    def typical_series_ohm(self):
        """Series resistance at the band centre with the Magic sheet resistances."""
        return self.metal_ohm + self.via_ohm + self.skin_ohm

    def series_ohm(self, cards, temperature):
        """Series resistance as the subcircuit simulates it: the kit's resistor cards at `temperature`."""
        return (cards["met5"].ohm(self.width_um, self.met5_length_um, temperature)
                + cards["met4"].ohm(self.width_um, self.met4_length_um, temperature)
                + self.via_ohm + self.skin_ohm)


def skin_factor(sheet_ohm, thickness_um, frequency_hz):
    """AC over DC resistance of a strip whose current crowds to one face."""
    _positive("frequency", frequency_hz)
    thickness = _positive("thickness", thickness_um) * 1e-6
    resistivity = _positive("sheet resistance", sheet_ohm) * thickness
    depth = math.sqrt(resistivity / (math.pi * frequency_hz * MU0))
    ratio = thickness / depth
    return ratio / -math.expm1(-ratio)


def crossings(spiral):
    """Places where the met4 underpass passes under a met5 coil side."""
    segments = spiral.segments()
    underpass = next(segment for segment in segments if segment.role == "underpass")
    along = 0 if underpass.axis == "x" else 1
    low, high = sorted((underpass.start[along], underpass.end[along]))
    count = 0
    for segment in segments:
        if segment.role != "coil" or segment.axis == underpass.axis:
            continue
        first, last = sorted((segment.start[1 - along], segment.end[1 - along]))
        if low < segment.start[along] < high and first <= underpass.start[1 - along] <= last:
            count += 1
    return count


def pi_model(spiral, metal_facts, capacitance_facts, band_centre_hz):
    band_centre_hz = _positive("band centre frequency", band_centre_hz)
    segments = spiral.segments()
    width = spiral.width

    # series branch
    lengths = {"met5": 0.0, "met4": 0.0}
    for segment in segments:
        lengths[segment.layer] += segment.length
    metal = {layer: metal_facts.sheet_ohm[layer] * length / width
             for layer, length in lengths.items()}
    skin = sum(ohm * (skin_factor(metal_facts.sheet_ohm[layer], metal_facts.thickness_um[layer],
                                  band_centre_hz) - 1)
               for layer, ohm in metal.items())
    via = 2 * metal_facts.via_ohm["via4"] / len(via_cuts(width))

    # feed-through
    count = crossings(spiral)
    feedthrough_af = count * width ** 2 * capacitance_facts.met5_met4_overlap

    # oxide to substrate
    # Edges that face the next turn across the 2 um spacing lose their fringe to it, and met5
    # over met4 is shielded by the met4, as Magic's extraction has it.
    outline = metal_outline(spiral)
    oxide_af = ((outline["met5_area"] - outline["overlap_area"]) * capacitance_facts.met5_area
                + (outline["met5_perimeter"] - outline["met5_facing"]) * capacitance_facts.met5_perimeter
                + outline["met4_area"] * capacitance_facts.met4_area
                + outline["met4_perimeter"] * capacitance_facts.met4_perimeter)

    # substrate under each port
    port_area = sum(segment.length * width for segment in segments) / 2 * 1e-12
    depth = SUBSTRATE_DEPTH_UM * 1e-6
    resistivity = SUBSTRATE_RESISTIVITY_OHM_CM * 1e-2
    substrate_farad = port_area * EPSILON_SI / depth
    substrate_ohm = resistivity * depth / port_area

    return PiModel(
        cell=spiral.name,
        band_centre_hz=band_centre_hz,
        inductance_nh=spiral.greenhouse_nh(metal_facts),
        width_um=width,
        met5_length_um=lengths["met5"],
        met4_length_um=lengths["met4"],
        metal_ohm=sum(metal.values()),
        via_ohm=via,
        skin_ohm=skin,
        crossings=count,
        feedthrough_ff=feedthrough_af * 1e-3,
        oxide_ff=oxide_af * 1e-3,
        substrate_ff=substrate_farad * 1e15,
        substrate_ohm=substrate_ohm,
    )


def oxide_agreement(model_ff, extracted_ff, tolerance=0.25):
    """True when the model's oxide capacitance lies within `tolerance` of the extracted one."""
    model_ff = _positive("model oxide capacitance", model_ff)
    extracted_ff = _positive("extracted capacitance", extracted_ff)
    tolerance = _positive("tolerance", tolerance)
    return abs(model_ff - extracted_ff) / extracted_ff <= tolerance


def write_pi_library(spirals, path, metal_facts, capacitance_facts, band_centre_hz):
    """Write one include file with a `<cell>_pi` subcircuit per spiral; return the models."""
    models = [pi_model(spiral, metal_facts, capacitance_facts, band_centre_hz)
              for spiral in spirals]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(templates.get_template("spiral_pi.spice.j2").render(
        models=models,
        band_ghz=_number(band_centre_hz / 1e9),
        resistivity=_number(SUBSTRATE_RESISTIVITY_OHM_CM),
        depth=_number(SUBSTRATE_DEPTH_UM),
        met5_resistor=MET5_RESISTOR,
        met4_resistor=MET4_RESISTOR,
        number=_number,
    ))
    return models


def _number(value):
    return f"{value:.6g}"
