import pytest

from railda.spiral import Spiral, SpiralError, load_library, via_cuts

from conftest import CASES, LIBRARY


def test_library_is_the_half_turn_grid():
    spirals = load_library(LIBRARY)
    assert [spiral.turns for spiral in spirals] == [1.0, 1.5, 2.0, 2.5, 3.0, 3.5]
    assert [spiral.name for spiral in spirals] == [
        "spiral_t1p0", "spiral_t1p5", "spiral_t2p0", "spiral_t2p5", "spiral_t3p0", "spiral_t3p5"]


@pytest.mark.parametrize("turns", [1.25, 1.49, 0.5, 0, -1.0, 2.0000001])
def test_turns_off_grid_refused(turns):
    with pytest.raises(SpiralError, match="half-turn grid"):
        Spiral(turns)


@pytest.mark.parametrize("turns", [1, 1.5, 4.0])
def test_turns_on_grid_accepted(turns):
    assert Spiral(turns).sides == 4 * turns


@pytest.mark.parametrize("name", ["width", "spacing", "inner_radius", "lead"])
@pytest.mark.parametrize("value", [0, -0.001])
def test_non_positive_dimension_refused(name, value):
    with pytest.raises(SpiralError, match=f"{name} must be positive"):
        Spiral(2.0, **{name: value})


@pytest.mark.parametrize("value", ["10", None, float("nan"), True])
def test_non_number_refused(value):
    with pytest.raises(SpiralError, match="must be a number"):
        Spiral(2.0, width=value)


def test_smallest_positive_spacing_accepted():
    assert Spiral(2.0, spacing=0.001).pitch == pytest.approx(10.001)


def test_missing_library_refused(tmp_path):
    with pytest.raises(SpiralError, match="not found"):
        load_library(tmp_path / "absent.yaml")


def test_garbled_library_refused():
    with pytest.raises(SpiralError, match="not valid YAML"):
        load_library(CASES / "library_garbled.yaml")


def test_library_missing_key_refused():
    with pytest.raises(SpiralError, match="missing key spacing_um"):
        load_library(CASES / "library_missing_key.yaml")


def test_library_off_grid_refused():
    with pytest.raises(SpiralError, match="library_off_grid.yaml: turns must lie on the half-turn grid"):
        load_library(CASES / "library_off_grid.yaml")


@pytest.mark.parametrize("spiral", load_library(LIBRARY), ids=lambda spiral: spiral.name)
def test_segments_are_one_manhattan_path(spiral):
    segments = spiral.segments()
    for before, after in zip(segments, segments[1:]):
        assert before.end == after.start
    assert all(segment.start[0] == segment.end[0] or segment.start[1] == segment.end[1]
               for segment in segments)
    roles = [segment.role for segment in segments]
    assert roles == ["lead"] + ["coil"] * spiral.sides + ["underpass", "lead"]


@pytest.mark.parametrize("spiral", load_library(LIBRARY), ids=lambda spiral: spiral.name)
def test_turns_keep_drawn_spacing(spiral):
    """Parallel coil sides that overlap along their length lie one pitch or more apart."""
    coil = [segment for segment in spiral.segments() if segment.role == "coil"]
    gaps = []
    for i, first in enumerate(coil):
        for second in coil[i + 2:]:
            if first.axis != second.axis:
                continue
            along = 0 if first.axis == "x" else 1
            a = sorted((first.start[along], first.end[along]))
            b = sorted((second.start[along], second.end[along]))
            if min(a[1], b[1]) - max(a[0], b[0]) > spiral.width:
                gaps.append(abs(first.start[1 - along] - second.start[1 - along]) - spiral.width)
    assert min(gaps) >= spiral.spacing - 1e-9
    if spiral.turns > 1:
        assert min(gaps) == pytest.approx(spiral.spacing)


def test_pins_leave_on_the_expected_sides():
    whole = Spiral(2.0).pins()
    half = Spiral(2.5).pins()
    assert whole["outer"][1] < 0 and whole["inner"][1] < 0
    assert half["outer"][1] > 0 and half["inner"][1] < 0


def test_resistor_length_hand_calculation():
    # one turn, rings at 60 and 72 um: 108 + 120 + 120 + 132 of centre line, less 5 um of landing
    assert Spiral(1.0).resistor_length() == pytest.approx(108 + 120 + 120 + 132 - 5)


def test_dc_resistance_hand_calculation(facts):
    # spiral_t1p0: met5 coil 480 um, outer lead 20 um, exit lead 20 um, all 10 um wide;
    # met4 underpass 12 um; two landings of 36 via4 cuts at 0.38 ohm
    squares_met5 = (480 + 20 + 20) / 10
    squares_met4 = 12 / 10
    expected = 0.029 * squares_met5 + 0.047 * squares_met4 + 2 * 0.38 / 36
    assert expected == pytest.approx(1.5855, abs=1e-4)
    assert Spiral(1.0).dc_resistance(facts) == pytest.approx(expected, rel=1e-9)


def test_via_array_fits_the_landing():
    cuts = via_cuts(10.0)
    assert len(cuts) == 36
    extent = max(x for x, _ in cuts) + 0.4
    assert 5.0 - extent >= 0.31


def test_landing_too_narrow_for_a_via_refused():
    with pytest.raises(SpiralError, match="no via4"):
        via_cuts(1.4)
