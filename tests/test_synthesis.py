import math

import pytest

from railda import devices
from railda.devices import DiodeCoefficients, SizingError, check_total, size_square_diode
from railda.linecheck import NetlistError, check, cutoff_ratios
from railda.synthesis import (SynthesisError, check_cutoff_ratio, cutoff_hz, drain_capacitance,
                              lay_out_lines, section_inductances)


class Model:
    def __init__(self, inductance_nh, oxide_ff):
        self.inductance_nh = inductance_nh
        self.oxide_ff = oxide_ff


def test_section_inductance_of_half_sections():
    # spirals L/2, L, L, L/2 give L at every node
    assert section_inductances([0.5, 1.0, 1.0, 0.5]) == pytest.approx([1.0, 1.0, 1.0])
    # the end spirals belong whole to their one node
    assert section_inductances([1.0, 2.0, 4.0, 3.0]) == pytest.approx([2.0, 3.0, 5.0])


def test_drain_capacitance_follows_r():
    assert drain_capacitance(700.0, 0.7) == pytest.approx(1000.0)


def test_cutoff_hand_calculation():
    # 1 / (pi sqrt(2.5 nH * 1 pF)) = 6.366 GHz
    assert cutoff_hz(2.5, 1000.0) == pytest.approx(6.3662e9, rel=1e-4)


def test_padding_closes_each_section():
    table = {"a": Model(1.0, 20.0), "b": Model(2.0, 40.0)}
    gate, drain = lay_out_lines(50.0, 0.7, ["a", "b", "a"], ["b", "b", "b"], table,
                                [{"diode_n": 100.0, "diode_p": 90.0, "cell_input": 200.0}] * 2,
                                [{"cell_output": 80.0}] * 2)
    for section in gate:
        assert section.impedance_ohm == pytest.approx(50.0)
        assert section.intrinsic_ff["diode_n"] == 100.0 and section.intrinsic_ff["diode_p"] == 90.0
        assert section.capacitance_ff == pytest.approx(section.inductance_nh * 1e-9 / 2500 * 1e15)
    for g, d in zip(gate, drain):
        assert d.capacitance_ff == pytest.approx(g.capacitance_ff / 0.7)


def test_negative_padding_refused():
    table = {"a": Model(0.3, 20.0)}
    with pytest.raises(SynthesisError, match="gate section 1"):
        lay_out_lines(50.0, 0.7, ["a", "a"], ["a", "a"], table,
                      [{"diode_n": 200.0, "diode_p": 200.0, "cell_input": 200.0}], [{"cell_output": 80.0}])


@pytest.mark.parametrize("ratio, passes", [
    (0.7 * 1.0199, True), (0.7 * 1.0201, False), (0.7 * 0.9801, True), (0.7 * 0.9799, False)])
def test_cutoff_ratio_edges(ratio, passes):
    if passes:
        check_cutoff_ratio([0.7, ratio], 0.7)
        check_cutoff_ratio([ratio, 0.7], 0.7)
    else:
        with pytest.raises(SynthesisError, match="more than 2%"):
            check_cutoff_ratio([0.7, ratio], 0.7)
        with pytest.raises(SynthesisError, match="section 1"):
            check_cutoff_ratio([ratio, 0.7], 0.7)


@pytest.mark.parametrize("ratios", [[], [float("nan")], [-0.7]])
def test_cutoff_ratio_garbled_refused(ratios):
    with pytest.raises(SynthesisError):
        check_cutoff_ratio(ratios, 0.7)


# ESD totals

def test_total_of_299_ff_at_the_least_corner_refused():
    with pytest.raises(SizingError, match="299.0 fF at ff_cold, below the 300 fF total"):
        check_total({"tt": 340.0, "ff_cold": 299.0, "ss_hot": 380.0}, 300.0, "n diodes")


def test_total_judged_by_least_corner_in_either_order():
    assert check_total({"tt": 300.0, "ff_cold": 312.0}, 300.0, "n")[1] == "tt"
    assert check_total({"ff_cold": 312.0, "tt": 300.0}, 300.0, "n")[1] == "tt"
    with pytest.raises(SizingError, match="at tt"):
        check_total({"ff_cold": 312.0, "tt": 299.99}, 300.0, "n")


def test_total_without_corners_refused():
    with pytest.raises(SizingError, match="no corner"):
        check_total({}, 300.0, "n")


def test_square_diode_sized_at_weakest_corner():
    weak = {"n": DiodeCoefficients(0.8, 0.03)}
    strong = {"n": DiodeCoefficients(1.0, 0.04)}
    for order in ((("tt", strong), ("ff_cold", weak)), (("ff_cold", weak), ("tt", strong))):
        coefficients = dict(order)
        side = size_square_diode(coefficients, "n", 150.0)
        least, corner = devices.least_capacitance(coefficients, "n", side, side)
        assert corner == "ff_cold"
        assert 150.0 <= least < 150.0 + 0.8 * 2 * side * 0.005 + 0.03 * 4 * 0.005 + 1e-9


def test_diode_area_and_perimeter_split():
    # C = a s^2 + 4 p s at s = 10 and 20 um with a = 1 fF/um2 and p = 0.04 fF/um
    coefficients = devices._split([100 + 1.6, 400 + 3.2])
    assert coefficients.area == pytest.approx(1.0)
    assert coefficients.perimeter == pytest.approx(0.04)


def test_n_diode_against_model_card_hand_calculation(built):
    # tt, 27 C, 0.8 V reverse: cj / (1 + V / pb)^mj = 1.35 fF/um2 / (1 + 0.8 / 0.729)^0.44
    expected = 1.35 / (1 + 0.8 / 0.729) ** 0.44
    assert expected == pytest.approx(0.9745, abs=1e-4)
    assert built["facts"]["coefficients"]["tt"]["n"].area == pytest.approx(expected, rel=0.01)


# own check of emitted netlists

def one_stage_netlist(path, ratio, r=0.7):
    gate_l, gate_c = 1e-9, 400e-15
    drain_c = gate_c / r
    drain_l = gate_l * gate_c / (ratio ** 2 * drain_c)
    path.write_text("\n".join([
        "one stage", f"L1 in g1 {gate_l / 2:.9g}", f"L2 g1 gt {gate_l / 2:.9g}",
        f"C1 g1 0 {gate_c:.9g}", f"L3 dt d1s {drain_l / 2:.9g}", "R3 d1s d1 0.5",
        f"L4 d1 out {drain_l / 2:.9g}", f"C2 d1 0 {drain_c:.9g}", "Cfeed g1 d1 1p", ".end", ""]))
    return path


def test_netlist_ratio_read_back(tmp_path):
    path = one_stage_netlist(tmp_path / "a.spice", 0.7 * 1.01)
    assert cutoff_ratios(path) == pytest.approx([0.707], rel=1e-6)


@pytest.mark.parametrize("factor, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_netlist_check_edges(tmp_path, factor, passes):
    path = one_stage_netlist(tmp_path / "a.spice", 0.7 * factor)
    if passes:
        check(path, 0.7)
    else:
        with pytest.raises(NetlistError, match="more than 2% from r = 0.7"):
            check(path, 0.7)


def test_netlist_missing_refused(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        check(tmp_path / "absent.spice", 0.7)


def test_netlist_garbled_value_refused(tmp_path):
    path = one_stage_netlist(tmp_path / "a.spice", 0.7)
    path.write_text(path.read_text().replace("C1 g1 0", "C1 g1 0 four"))
    with pytest.raises(NetlistError, match="not a SPICE number"):
        check(path, 0.7)


def test_netlist_without_drain_spiral_refused(tmp_path):
    path = one_stage_netlist(tmp_path / "a.spice", 0.7)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("L4")))
    with pytest.raises(NetlistError, match="no inductor between d1 and out"):
        check(path, 0.7)
