"""Square met5 spiral: one segment list for the layout, the inductance and the pi-model."""

import math
import re
from dataclasses import dataclass

from railda import inductance
from railda.files import read_mapping

MU0 = 4e-7 * math.pi

# Modified Wheeler coefficients for a square coil
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75

# Wheeler must check the Greenhouse design value within this share
WHEELER_TOLERANCE = 0.10


class SpiralError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    """A straight conductor along x or y, centre line in um, in the direction of current."""

    start: tuple
    end: tuple
    width: float
    layer: str
    role: str

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    @property
    def axis(self):
        return "x" if self.start[1] == self.end[1] else "y"

    @property
    def direction(self):
        index = 0 if self.axis == "x" else 1
        return 1 if self.end[index] > self.start[index] else -1


def _check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiralError(f"{name} must be a number, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Spiral:
    """A square spiral of `turns` turns, starting just past the inner corner of its first ring.

    The path runs counter-clockwise from the inner end and steps out by one pitch at the
    lower left corner of every ring. The inner end drops to a met4 underpass that leaves
    under the bottom sides. Integer turn counts put both pins below the coil, half turns
    put the outer pin above it.
    """

    turns: float
    inner_radius: float = 55.0
    width: float = 10.0
    spacing: float = 2.0
    lead: float = 20.0

    def __post_init__(self):
        turns = _check_number("turns", self.turns)
        for name in ("inner_radius", "width", "spacing", "lead"):
            value = _check_number(name, getattr(self, name))
            if value <= 0:
                raise SpiralError(f"{name} must be positive, got {value}")
        if turns < 1 or abs(turns * 2 - round(turns * 2)) > 1e-9:
            raise SpiralError(f"turns must lie on the half-turn grid from 1 up, got {turns}")

    @property
    def name(self):
        whole, half = divmod(round(self.turns * 2), 2)
        return f"spiral_t{whole}p{5 if half else 0}"

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def sides(self):
        return round(self.turns * 4)

    @property
    def rings(self):
        return math.ceil(self.turns)

    def ring(self, k):
        """Centre-line half size of ring k."""
        return self.inner_radius + self.width / 2 + k * self.pitch

    def coil_points(self):
        """Centre-line corner points from the inner end to the outer end."""
        r = self.ring
        points = [(-r(0) + self.pitch, -r(0))]
        k = 0
        while len(points) < self.sides + 1:
            points += [(r(k), -r(k)), (r(k), r(k)), (-r(k), r(k)), (-r(k), -r(k + 1))]
            k += 1
        return points[: self.sides + 1]

    @property
    def pin_offset(self):
        """Distance from the centre to each pin's centre line."""
        return self.ring(self.rings) + self.lead

    def segments(self):
        """Every conductor in the direction of current, from the outer pin to the inner pin."""
        points = self.coil_points()
        inner = points[0]
        outer = points[-1]
        w = self.width
        pin_y = self.pin_offset if outer[1] > 0 else -self.pin_offset
        exit_y = -self.ring(self.rings)

        result = [Segment((outer[0], pin_y), outer, w, "met5", "lead")]
        for begin, end in zip(points[::-1], points[-2::-1]):
            result.append(Segment(begin, end, w, "met5", "coil"))
        result.append(Segment(inner, (inner[0], exit_y), w, "met4", "underpass"))
        result.append(Segment((inner[0], exit_y), (inner[0], -self.pin_offset), w, "met5", "lead"))
        return result

    def pins(self):
        """Pin name and the centre of its w x w pad at the end of each lead."""
        leads = [segment for segment in self.segments() if segment.role == "lead"]
        return {"outer": leads[0].start, "inner": leads[1].end}

    def vias(self):
        """Centres of the two via4 landings of the underpass."""
        underpass = next(segment for segment in self.segments() if segment.role == "underpass")
        return [underpass.start, underpass.end]

    def coil_length(self):
        return sum(segment.length for segment in self.segments() if segment.role == "coil")

    def resistor_length(self):
        """Length of the met5 resistor under the marker, by the centre line.

        The marker starts one half width past the inner end, where the via landing ends,
        and stops at the outer end of the coil. Magic reads a bent strip by its centre line.
        """
        return self.coil_length() - self.width / 2

    def outline(self):
        """Bounding box (x0, y0, x1, y1) of the coil metal, leads and landing excluded."""
        half = self.width / 2
        points = self.coil_points()
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        return (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)

    def outer_diameter(self):
        x0, y0, x1, y1 = self.outline()
        return ((x1 - x0) + (y1 - y0)) / 2

    def inner_diameter(self):
        return 2 * self.inner_radius

    def wheeler_nh(self):
        """Modified Wheeler inductance with the average diameter of the drawn outline."""
        d_out = self.outer_diameter() * 1e-6
        d_in = self.inner_diameter() * 1e-6
        d_avg = (d_out + d_in) / 2
        fill = (d_out - d_in) / (d_out + d_in)
        return WHEELER_K1 * MU0 * self.turns ** 2 * d_avg / (1 + WHEELER_K2 * fill) * 1e9

    def greenhouse_nh(self, facts):
        """Greenhouse sum of self and mutual inductances over every drawn segment."""
        return inductance.greenhouse_nh(self.segments(), facts)

    def dc_resistance(self, facts):
        """DC resistance in ohm from the kit's sheet and via resistance, pin to pin."""
        squares = {}
        for segment in self.segments():
            squares[segment.layer] = squares.get(segment.layer, 0.0) + segment.length / segment.width
        cuts = len(via_cuts(self.width))
        metal = sum(facts.sheet_ohm[layer] * count for layer, count in squares.items())
        return metal + 2 * facts.via_ohm["via4"] / cuts


def turns_of(name):
    """Turn count of a spiral name such as spiral_t2p5, which must lie on the half-turn grid."""
    match = re.fullmatch(r"spiral_t(\d+)p(\d+)", name) if isinstance(name, str) else None
    if not match:
        raise SpiralError(f"{name!r} is not a spiral name")
    whole, fraction = match.groups()
    if fraction not in ("0", "5"):
        raise SpiralError(f"{name}: {whole}.{fraction} turns lie off the half-turn grid")
    return int(whole) + int(fraction) / 10


def wheeler_deviation(greenhouse_nh, wheeler_nh):
    """Wheeler's departure from the Greenhouse design value, as a signed share."""
    for name, value in (("Greenhouse", greenhouse_nh), ("Wheeler", wheeler_nh)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise SpiralError(f"{name} inductance must be a positive number, got {value!r}")
    return (wheeler_nh - greenhouse_nh) / greenhouse_nh


def wheeler_agrees(greenhouse_nh, wheeler_nh, tolerance=WHEELER_TOLERANCE):
    return abs(wheeler_deviation(greenhouse_nh, wheeler_nh)) <= tolerance


# Via4 cut rules from the kit's DRC deck (via4.1a, via4.2, m5.3, via4.4)
VIA4_SIZE = 0.8
VIA4_SPACE = 0.8
VIA4_MET5_ENCLOSURE = 0.31


def via_cuts(width):
    """Offsets of a square via4 array centred in a width x width landing."""
    pitch = VIA4_SIZE + VIA4_SPACE
    count = int((width - 2 * VIA4_MET5_ENCLOSURE - VIA4_SIZE) // pitch) + 1
    if count < 1:
        raise SpiralError(f"a {width} um landing holds no via4")
    first = -(count - 1) * pitch / 2
    offsets = [first + i * pitch for i in range(count)]
    return [(x, y) for x in offsets for y in offsets]


LIBRARY_KEYS = {"inner_radius_um", "width_um", "spacing_um", "lead_um", "turns"}


def load_library(path):
    """Read the spiral library definition and return its spirals."""
    data = read_mapping(path, "spiral library file", SpiralError)
    missing = LIBRARY_KEYS - set(data)
    unknown = set(data) - LIBRARY_KEYS
    if missing:
        raise SpiralError(f"{path}: missing key {', '.join(sorted(missing))}")
    if unknown:
        raise SpiralError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    turns = data["turns"]
    if not isinstance(turns, list) or not turns:
        raise SpiralError(f"{path}: turns must be a list of turn counts")
    spirals = []
    for count in turns:
        try:
            spirals.append(Spiral(turns=count, inner_radius=data["inner_radius_um"],
                                  width=data["width_um"], spacing=data["spacing_um"],
                                  lead=data["lead_um"]))
        except SpiralError as error:
            raise SpiralError(f"{path}: {error}") from None
    names = [spiral.name for spiral in spirals]
    if len(set(names)) != len(names):
        raise SpiralError(f"{path}: a turn count is listed twice")
    return spirals
