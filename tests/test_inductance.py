import math

import pytest

from railda.inductance import greenhouse_nh, mean_distance, mutual_filaments_nh, self_nh
from railda.spiral import (Segment, Spiral, SpiralError, WHEELER_TOLERANCE, load_library,
                           wheeler_agrees, wheeler_deviation)

from conftest import LIBRARY, expect_figure, library_cases


def test_mutual_term_hand_calculation():
    # Greenhouse M = 2 l Q nH (l in cm) for two aligned 100 um filaments 12 um apart:
    # l/d = 8.3333, ln(8.3333 + 8.3931) = 2.81699, sqrt(1 + 0.0144) = 1.00717, d/l = 0.12
    q = 2.81699 - 1.00717 + 0.12
    assert q == pytest.approx(1.92982, abs=1e-5)
    assert mutual_filaments_nh((0, 100), (0, 100), 12) == pytest.approx(2 * 0.01 * q, rel=1e-4)


def test_mutual_of_offset_filaments_is_smaller_and_symmetric():
    aligned = mutual_filaments_nh((0, 100), (0, 100), 12)
    shifted = mutual_filaments_nh((0, 100), (60, 160), 12)
    assert 0 < shifted < aligned
    assert mutual_filaments_nh((60, 160), (0, 100), 12) == pytest.approx(shifted)
    assert mutual_filaments_nh((100, 0), (160, 60), 12) == pytest.approx(shifted)


@pytest.mark.parametrize("distance", [0.0, -12.0])
def test_filaments_not_apart_refused(distance):
    with pytest.raises(ValueError, match="filament distance must be positive"):
        mutual_filaments_nh((0, 100), (0, 100), distance)


def test_filaments_just_apart_accepted():
    assert mutual_filaments_nh((0, 100), (0, 100), 1e-6) > mutual_filaments_nh((0, 100), (0, 100), 12)


def test_self_term_hand_calculation():
    # L = 2 l [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)] nH, l = 0.01 cm, w + t = 11.26 um
    expected = 2 * 0.01 * (math.log(200 / 11.26) + 0.50049 + 11.26 / 300)
    assert expected == pytest.approx(0.06830, abs=1e-5)
    assert self_nh(100, 10, 1.26) == pytest.approx(expected, rel=1e-9)


def test_mean_distance_of_wide_strips():
    assert mean_distance(12, 10, 1.26) == pytest.approx(12 * math.exp(-0.0688), rel=1e-3)
    assert mean_distance(1000, 10, 1.26) == pytest.approx(1000, rel=1e-4)
    assert mean_distance(0, 10, 1.26) == pytest.approx(0.2235 * 11.26)


def test_met5_over_met4_strip_hand_calculation(facts):
    # Two 100 um strips, 10 um wide, one above the other: their centres lie 1.5575 um apart,
    # less than the width, so the distance is 0.2235 (w + mean t) = 0.2235 x 11.0525 = 2.47023 um.
    # l/d = 40.48200: ln(40.48200 + 40.49435) = 4.39416, sqrt(1 + (d/l)^2) = 1.00031, d/l = 0.02470,
    # so M = 2 x 0.01 x 3.41855 = 0.068371 nH.
    assert facts.thickness_um["met4"] == pytest.approx(0.845)
    met5 = Segment((0, 0), (100, 0), 10.0, "met5", "coil")
    met4 = Segment((0, 0), (100, 0), 10.0, "met4", "underpass")
    mutual = (greenhouse_nh([met5, met4], facts) - self_nh(100, 10, 1.26) - self_nh(100, 10, 0.845)) / 2
    assert mutual == pytest.approx(0.068371, rel=1e-4)


def test_narrow_met5_over_met4_strip_hand_calculation(facts):
    # 1 um strips, where the layers' centre heights set the distance: met5 from 5.3711 um, 1.26 um
    # thick, centre 6.0011; met4 from 4.0211 um, 0.845 um thick, centre 4.4436; 1.5575 um apart,
    # above the width. w/d = 0.64205 gives the series sum 0.037700, so the mean distance is
    # 1.5575 exp(-0.037700) = 1.49987 um. l/d = 66.6722: asinh = 4.89290, sqrt(1 + (d/l)^2) = 1.00011,
    # d/l = 0.015, so M = 2 x 0.01 x 3.90788 = 0.078158 nH.
    assert facts.bottom_um["met5"] - facts.bottom_um["met4"] == pytest.approx(1.35)
    met5 = Segment((0, 0), (100, 0), 1.0, "met5", "coil")
    met4 = Segment((0, 0), (100, 0), 1.0, "met4", "underpass")
    mutual = (greenhouse_nh([met5, met4], facts) - self_nh(100, 1, 1.26) - self_nh(100, 1, 0.845)) / 2
    assert mutual == pytest.approx(0.078158, rel=1e-4)


def _square_loop(side, reverse_top=False):
    corners = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    segments = [Segment(a, b, 10.0, "met5", "coil") for a, b in zip(corners, corners[1:])]
    if reverse_top:
        top = segments[2]
        segments[2] = Segment(top.end, top.start, top.width, top.layer, top.role)
    return segments


def test_closed_square_against_grover(facts):
    # Grover's square loop: L = 8 a [ln(a / g) - 0.774] nH with a in cm, g = 0.2235 (w + t).
    # Greenhouse's (w + t) / 3l term of the self inductance adds about 1% here.
    side = 120.0
    grover = 8 * side * 1e-4 * (math.log(side / (0.2235 * 11.26)) - 0.774)
    assert grover == pytest.approx(0.2967, abs=1e-3)
    assert greenhouse_nh(_square_loop(side), facts) == pytest.approx(grover, rel=0.02)


def test_mutual_sign_follows_current(facts):
    # Opposite sides carry opposite currents; turning one round must raise the sum.
    assert greenhouse_nh(_square_loop(120.0, reverse_top=True), facts) > \
        greenhouse_nh(_square_loop(120.0), facts) + 0.04


def test_wheeler_hand_calculation():
    # two turns: d_in = 110 um, outline 154 x 166 um, so d_out = 160 um, d_avg = 135 um,
    # fill = 50 / 270; L = 2.34 * 4 pi 1e-7 * 4 * 135e-6 / (1 + 2.75 * 0.185185)
    expected = 2.34 * 4 * math.pi * 1e-7 * 4 * 135e-6 / (1 + 2.75 * 50 / 270) * 1e9
    assert expected == pytest.approx(1.0521, abs=1e-4)
    assert Spiral(2.0).wheeler_nh() == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("greenhouse, wheeler, agrees", [
    (1.0, 1.0999, True), (1.0, 1.1001, False),
    (1.0, 0.9001, True), (1.0, 0.8999, False),
    (1.1001, 1.0, True), (1.2, 1.0, False),
])
def test_wheeler_tolerance_edges(greenhouse, wheeler, agrees):
    assert WHEELER_TOLERANCE == 0.10
    assert wheeler_agrees(greenhouse, wheeler) is agrees


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None, "1.0"])
def test_wheeler_comparison_refuses_garbled_input(value):
    with pytest.raises(SpiralError):
        wheeler_deviation(value, 1.0)
    with pytest.raises(SpiralError):
        wheeler_deviation(1.0, value)


@pytest.mark.parametrize("spiral", library_cases("wheeler"))
def test_wheeler_checks_greenhouse_for_every_spiral(spiral, facts):
    greenhouse = spiral.greenhouse_nh(facts)
    wheeler = spiral.wheeler_nh()
    expect_figure(wheeler_agrees(greenhouse, wheeler),
                  f"Wheeler {wheeler:.3f} nH against Greenhouse {greenhouse:.3f} nH")


def test_library_inductance_in_budget(facts):
    values = [spiral.greenhouse_nh(facts) for spiral in load_library(LIBRARY)]
    assert values == sorted(values)
    assert 0.25 < values[0] < 0.4 and 2.8 < values[-1] < 3.4
