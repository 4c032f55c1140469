"""Greenhouse inductance of straight rectangular segments (lengths in um, results in nH)."""

import math

# 1e-7 H/m is 1e-4 nH/um
MU0_OVER_4PI_NH_PER_UM = 1e-4

# Greenhouse series for the geometric mean distance of two equal parallel strips
GMD_SERIES = (1 / 12, 1 / 60, 1 / 168, 1 / 360, 1 / 660)

# Geometric mean distance of a rectangle from itself, as a share of width plus thickness
SELF_GMD = 0.2235


def self_nh(length, width, thickness):
    """Self inductance of a rectangular bar (Greenhouse, after Grover)."""
    if length <= 0:
        raise ValueError(f"segment length must be positive, got {length}")
    length_cm = length * 1e-4
    ratio = (width + thickness) / length
    return 2 * length_cm * (math.log(2 / ratio) + 0.50049 + ratio / 3)


def _primitive(u, distance):
    return u * math.asinh(u / distance) - math.hypot(u, distance)


def mutual_filaments_nh(first, second, distance):
    """Mutual inductance of two parallel filaments spanning `first` and `second` along one axis."""
    if distance <= 0:
        raise ValueError(f"filament distance must be positive, got {distance}")
    a1, a2 = sorted(first)
    b1, b2 = sorted(second)
    f = _primitive
    return MU0_OVER_4PI_NH_PER_UM * (f(a2 - b1, distance) - f(a1 - b1, distance)
                                     - f(a2 - b2, distance) + f(a1 - b2, distance))


def mean_distance(distance, width, thickness):
    """Geometric mean distance of two parallel strips of one width, centres `distance` apart."""
    if distance < width:
        return max(distance, SELF_GMD * (width + thickness))
    ratio = width / distance
    return distance * math.exp(-sum(c * ratio ** (2 * (k + 1)) for k, c in enumerate(GMD_SERIES)))


def _centre_height(facts, layer):
    return facts.bottom_um[layer] + facts.thickness_um[layer] / 2


def greenhouse_nh(segments, facts):
    """Sum of self inductances and signed mutual inductances of parallel segment pairs."""
    total = 0.0
    for segment in segments:
        total += self_nh(segment.length, segment.width, facts.thickness_um[segment.layer])

    for i, first in enumerate(segments):
        for second in segments[i + 1:]:
            if first.axis != second.axis:
                continue
            along = 0 if first.axis == "x" else 1
            across = 1 - along
            in_plane = abs(first.start[across] - second.start[across])
            height = abs(_centre_height(facts, first.layer) - _centre_height(facts, second.layer))
            thickness = (facts.thickness_um[first.layer] + facts.thickness_um[second.layer]) / 2
            width = (first.width + second.width) / 2
            distance = mean_distance(math.hypot(in_plane, height), width, thickness)
            mutual = mutual_filaments_nh((first.start[along], first.end[along]),
                                         (second.start[along], second.end[along]), distance)
            total += 2 * first.direction * second.direction * mutual
    return total
