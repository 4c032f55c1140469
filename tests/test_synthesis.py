import pytest

from railda import devices
from railda.devices import DiodeCoefficients, SizingError, check_total, size_square_diode
from railda.synthesis import (SynthesisError, check_cutoff_ratio, choose_spirals, cutoff_hz,
                              drain_capacitance, lay_out_lines, section_inductances)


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


@pytest.mark.parametrize("ratios, message", [
    ([], "no sections"), ([float("nan")], "not a positive number"), ([-0.7], "not a positive number"),
    ([0.0], "not a positive number"), ([0.7, 0.0], "section 2: cutoff ratio 0.0 is not a positive number")])
def test_cutoff_ratio_garbled_refused(ratios, message):
    with pytest.raises(SynthesisError, match=message):
        check_cutoff_ratio(ratios, 0.7)


# Choice of spirals

# 1 and 2 nH, oxide 20 and 40 fF. One section of two spirals holds both ends whole, so (a, a) is
# 2 nH and 2 nH / 50^2 = 800 fF, (a, b) 3 nH and 1200 fF, (b, b) 4 nH and 1600 fF. At r = 0.5
# the drain line takes 800 / 0.5 = 1600 fF, and fc_d / fc_g = sqrt(L_g r / L_d) = r only at
# L_d = 4 nH, which is (b, b).
LIBRARY = {"a": Model(1.0, 20.0), "b": Model(2.0, 40.0)}


def test_spirals_chosen_by_hand():
    assert choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}]) == \
        (["a", "a"], ["b", "b"])


@pytest.mark.parametrize("gate_need, expected", [
    ([500.0, 900.0], (["a", "a", "b"], ["b", "c", "d"])),
    ([900.0, 500.0], (["b", "a", "a"], ["d", "c", "b"]))], ids=["long_second", "long_first"])
def test_spirals_chosen_for_the_worst_section(gate_need, expected):
    # The gate's sections of 1.5 and 2.5 nH want drain sections of 3 and 5 nH at r = 0.5. Drain
    # (b, c, d) gives 3.25 and 4.75 nH, 3.9% and 2.6% off; (b, b, d) gives 3 and 5.5 nH, 0% and
    # 5.4% off, the lesser sum but the greater worst, outside 5%.
    library = {"a": Model(1.0, 0.0), "b": Model(2.0, 0.0), "c": Model(2.5, 0.0), "d": Model(3.5, 0.0)}
    chosen = choose_spirals(50.0, 0.5, library, [{"cell_input": need} for need in gate_need],
                            [{"cell_output": 100.0}] * 2, tolerance=0.05)
    assert chosen == expected


def test_section_capacitance_exactly_met_is_held():
    # (a, a): 780 fF of devices and 20 fF of oxide are exactly its 800 fF; the drain's 1560 fF
    # of devices and 40 fF of oxide are exactly the 1600 fF of (b, b)
    assert choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 780.0}], [{"cell_output": 1560.0}]) == \
        (["a", "a"], ["b", "b"])


def test_section_capacitance_just_short_takes_the_next_spirals():
    # 781 fF no longer fits (a, a), so the gate takes 1200 fF of (a, b) and the drain 2400 fF;
    # L_d = 3 / 0.5 = 6 nH is outside the library, so no drain spirals come within 2%
    with pytest.raises(SynthesisError, match="no drain spirals"):
        choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 781.0}], [{"cell_output": 500.0}])


def test_drain_oxide_decides_the_fit():
    # (b, b) holds 1600 fF: 1561 fF of devices and its 40 fF of oxide exceed it by 1 fF, and no
    # other drain spirals come within 2% of r
    with pytest.raises(SynthesisError, match="no drain spirals"):
        choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 1561.0}])


def test_gate_that_no_spirals_hold_refused():
    with pytest.raises(SynthesisError, match="no gate spirals"):
        choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 1600.0}], [{"cell_output": 500.0}])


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


@pytest.mark.parametrize("frequencies", [[1e9, 1e9, 2e9], [2e9, 1e9], [0.0, 1e9], [1e9]])
def test_cell_frequencies_that_do_not_rise_refused(tmp_path, frequencies):
    from railda.design import PLAIN_CORE
    with pytest.raises(SizingError, match="must rise and be positive"):
        devices.device_admittances(PLAIN_CORE, None, frequencies, tmp_path, 0.75, 0.3, 0.7)


def test_diode_area_and_perimeter_split():
    # C = a s^2 + 4 p s at s = 10 and 20 um with a = 1 fF/um2 and p = 0.04 fF/um
    coefficients = devices._split([100 + 1.6, 400 + 3.2])
    assert coefficients.area == pytest.approx(1.0)
    assert coefficients.perimeter == pytest.approx(0.04)


def test_n_diode_against_model_card_hand_calculation(built):
    # tt, 27 C, reverse by the replica's vb and the 30 mV band above it, where the n diode's
    # capacitance is least: cj / (1 + V / pb)^mj = 1.35 fF/um2 / (1 + V / 0.729)^0.44, which is
    # 0.9808 fF/um2 at V = 0.7478 + 0.03 V
    vb = built["facts"]["bias"]["tt"]["vb"]
    assert vb == pytest.approx(0.7478, abs=5e-4)
    expected = 1.35 / (1 + (vb + devices.BAND_V) / 0.729) ** 0.44
    assert 1.35 / (1 + 0.7778 / 0.729) ** 0.44 == pytest.approx(0.9808, abs=1e-4)
    assert built["facts"]["coefficients"]["tt"]["n"].area == pytest.approx(expected, rel=0.01)


# Placement of the gate cutoff

def test_cutoff_scale_one_keeps_the_least_capacitance():
    assert choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}],
                          cutoff_scale=1.0) == (["a", "a"], ["b", "b"])


def test_cutoff_scale_by_hand():
    # one section's cutoff is 50 / (pi L): (a, a) 2 nH 7.96 GHz, (a, b) and (b, a) 3 nH 5.31 GHz,
    # (b, b) 4 nH 3.98 GHz. Half of 7.96 GHz is (b, b); 0.7 of it, 5.57 GHz, is (a, b), the first
    # of the tie. At r = 1 the drain takes the gate's inductance.
    assert choose_spirals(50.0, 1.0, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}],
                          cutoff_scale=0.5) == (["b", "b"], ["b", "b"])
    assert choose_spirals(50.0, 1.0, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}],
                          cutoff_scale=0.7) == (["a", "b"], ["a", "b"])


@pytest.mark.parametrize("names", [("a", "b", "c"), ("c", "b", "a")])
def test_cutoff_scale_takes_the_nearest_in_either_order(names):
    # 0.6 of 7.96 GHz is 4.77 GHz: 3.5 nH (4.55 GHz) lies nearer than 3 nH (5.31 GHz), so a
    # 1 nH and a 2.5 nH spiral, in whichever order the library lists them
    models = {"a": Model(1.0, 0.0), "b": Model(2.0, 0.0), "c": Model(2.5, 0.0)}
    library = {name: models[name] for name in names}
    gate, drain = choose_spirals(50.0, 1.0, library, [{"cell_input": 500.0}], [{"cell_output": 500.0}],
                                 cutoff_scale=0.6)
    assert sorted(gate) == ["a", "c"]
    assert sum(library[name].inductance_nh for name in drain) == pytest.approx(3.5)


@pytest.mark.parametrize("scale", [0.0, -0.5, 1.0001, float("nan"), True, "0.5", None])
def test_cutoff_scale_garbled_refused(scale):
    with pytest.raises(SynthesisError, match="cutoff scale"):
        choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}], cutoff_scale=scale)


def test_cutoff_scale_passes_over_gates_without_a_drain_match():
    # at r = 0.5 only (a, a) finds drain spirals, (b, b) at 4 nH; half its cutoff would be the
    # gate (b, b), whose drain would need 8 nH, so (a, a) stays
    assert choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}],
                          cutoff_scale=0.5) == (["a", "a"], ["b", "b"])


# Line ends

def test_symmetric_end_takes_half_its_neighbour():
    # one section of e + e' nH at r = 1, 1160 fF of devices, so at least 2.9 nH. The least
    # capacitance is (a, b), 3 nH. A symmetric gate termination needs its spiral to be the
    # library's nearest to half its neighbour: half of a is nearest a, half of b is a, so the
    # gate takes (b, a) instead
    from railda.synthesis import LineEnd
    library = {"a": Model(1.0, 0.0), "b": Model(2.0, 0.0), "d": Model(4.0, 0.0)}
    parts = [{"cell_input": 1160.0}]
    assert choose_spirals(50.0, 1.0, library, parts, parts)[0] == ["a", "b"]
    gate, drain = choose_spirals(50.0, 1.0, library, parts, parts, ends={"gate_termination": LineEnd("symmetric")})
    assert gate == ["b", "a"]
    assert drain == ["a", "b"]


def test_symmetric_ends_that_the_library_cannot_hold_refused():
    # with one spiral of 2 nH, half of it is nearest itself, so every end is its own partner and
    # the symmetric line is the plain one; at r = 0.5 no drain spirals match
    from railda.synthesis import LineEnd
    library = {"b": Model(2.0, 0.0)}
    with pytest.raises(SynthesisError, match="no drain spirals"):
        choose_spirals(50.0, 0.5, library, [{"cell_input": 100.0}], [{"cell_output": 100.0}],
                       ends={"drain_port": LineEnd("symmetric")})


@pytest.mark.parametrize("inductance, expected", [(0.74, "a"), (0.76, "b"), (0.75, "a")])
def test_nearest_spiral_in_either_order_and_on_a_tie(inductance, expected):
    # 0.5 and 1.0 nH: 0.75 nH lies between, and the tie goes to the smaller
    from railda.synthesis import nearest_spiral
    for names in (("a", "b"), ("b", "a")):
        models = {"a": Model(0.5, 0.0), "b": Model(1.0, 0.0)}
        assert nearest_spiral({name: models[name] for name in names}, inductance) == expected


def test_every_pair_within_the_tolerance_listed():
    # at r = 1 every gate pair finds its own spirals as the drain; with (a, a) the least
    # capacitance and (a, b), (b, a), (b, b) after it. Drain (a, b) also matches gate (b, a),
    # because one section cannot tell the order
    pairs = choose_spirals(50.0, 1.0, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}], every_pair=True)
    assert pairs[0] == (["a", "a"], ["a", "a"])
    assert (["b", "b"], ["b", "b"]) in pairs and (["a", "b"], ["b", "a"]) in pairs
    assert all(sum(LIBRARY[name].inductance_nh for name in gate) == sum(LIBRARY[name].inductance_nh for name in drain)
               for gate, drain in pairs)
    assert len(pairs) == 6


def test_section_over_its_inductance_names_the_coupled_source():
    # 0.6 nH of section allows 240 fF; a coupled source of 60 fF tips 200 fF of parts over,
    # and 30 fF does not
    table = {"a": Model(0.3, 0.0)}
    parts = {"diode_n": 60.0, "diode_p": 60.0, "cell_input": 80.0}
    lay_out_lines(50.0, 0.7, ["a", "a"], ["a", "a"], table, [{**parts, "source_gate": 30.0}],
                  [{"cell_output": 10.0}])
    with pytest.raises(SynthesisError, match=r"gate section 1: 260.0 fF of devices and spirals \(diode_n 60.0, "
                                             r"diode_p 60.0, cell_input 80.0, source_gate 60.0, spiral_oxide 0.0\) "
                                             r"exceed the 240.0 fF"):
        lay_out_lines(50.0, 0.7, ["a", "a"], ["a", "a"], table, [{**parts, "source_gate": 60.0}],
                      [{"cell_output": 10.0}])


# Gate sections below Z0, and the rule that chooses among the lines that hold r

def test_gate_section_below_z0_where_its_devices_exceed_it():
    # (a, a) is 2 nH: 800 fF at 50 ohm, 987.65 fF at 45 ohm. 790 fF of devices and 20 fF of oxide
    # do not fit at 50 ohm, and no other gate finds drain spirals at r = 0.5; down to 45 ohm the
    # section carries its own 810 fF (49.69 ohm) and the drain needs 4 nH and 1620 fF, (b, b)
    with pytest.raises(SynthesisError, match="no drain spirals"):
        choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 790.0}], [{"cell_output": 500.0}])
    chosen = choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 790.0}], [{"cell_output": 500.0}],
                            least_gate_ohm=45.0)
    assert chosen == (["a", "a"], ["b", "b"])
    gate, drain = lay_out_lines(50.0, 0.5, *chosen, LIBRARY, [{"cell_input": 790.0}], [{"cell_output": 500.0}],
                                least_gate_ohm=45.0)
    assert gate[0].padding_ff == 0.0 and gate[0].capacitance_ff == pytest.approx(810.0)
    assert gate[0].impedance_ohm == pytest.approx(49.690, abs=1e-3)
    assert drain[0].capacitance_ff == pytest.approx(1620.0)
    assert drain[0].cutoff_hz / gate[0].cutoff_hz == pytest.approx(0.5)


@pytest.mark.parametrize("devices, fits", [(967.6, True), (967.7, False)])
def test_least_gate_impedance_edges(devices, fits):
    # 45 ohm on 2 nH allows 987.654 fF: 967.6 fF of devices and 20 fF of oxide fit, 967.7 do not
    parts = [{"cell_input": devices}]
    if fits:
        gate, _ = lay_out_lines(50.0, 0.5, ["a", "a"], ["b", "b"], LIBRARY, parts, [{"cell_output": 500.0}],
                                least_gate_ohm=45.0)
        assert gate[0].impedance_ohm >= 45.0
    else:
        with pytest.raises(SynthesisError, match=r"gate section 1: 987.7 fF .* exceed the 987.7 fF that its 2.000 nH "
                                                 r"allows down to 45 ohm"):
            lay_out_lines(50.0, 0.5, ["a", "a"], ["b", "b"], LIBRARY, parts, [{"cell_output": 500.0}],
                          least_gate_ohm=45.0)


@pytest.mark.parametrize("least", [39.99, 50.01, float("nan"), "45", True])
def test_least_gate_impedance_outside_its_range_refused(least):
    with pytest.raises(SynthesisError, match="least gate section impedance must lie from 40 to 50 ohm"):
        choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}], least_gate_ohm=least)


# Two sections of 1, 2 and 3 nH spirals at r = 1, zero oxide: 960 fF of devices in section 1
# and 100 fF in section 2. (b, a, a) holds them at 50 ohm with sections of 2.5 and 1.5 nH, 1600 fF
# in all and a lowest cutoff of 50 / (pi 2.5 nH) = 6.37 GHz. Down to 45 ohm, (a, b, a) also holds
# them, with 2.0 nH carrying its own 960 fF (45.6 ohm, 7.26 GHz) and 2.0 nH at 800 fF (7.96 GHz),
# 1760 fF in all. The least capacitance takes the first, the highest cutoff the second.
TAPER_PARTS = ([{"cell_input": 960.0}, {"cell_input": 100.0}], [{"cell_output": 100.0}] * 2)


@pytest.mark.parametrize("names", [("a", "b", "c"), ("c", "b", "a")])
def test_choice_rules_by_hand_in_either_library_order(names):
    models = {"a": Model(1.0, 0.0), "b": Model(2.0, 0.0), "c": Model(3.0, 0.0)}
    library = {name: models[name] for name in names}
    assert choose_spirals(50.0, 1.0, library, *TAPER_PARTS, least_gate_ohm=45.0) == \
        (["b", "a", "a"], ["b", "a", "a"])
    assert choose_spirals(50.0, 1.0, library, *TAPER_PARTS, least_gate_ohm=45.0, rule="highest_cutoff") == \
        (["a", "b", "a"], ["a", "b", "a"])
    # at 50 ohm (a, b, a) is out, and of the two lines at 6.37 GHz (b, a, a) has the lesser capacitance
    assert choose_spirals(50.0, 1.0, library, *TAPER_PARTS, rule="highest_cutoff") == \
        (["b", "a", "a"], ["b", "a", "a"])


@pytest.mark.parametrize("rule, scale, message", [("nearest", 1.0, "rule must be one of least_capacitance"),
                                                  ("highest_cutoff", 0.7, "cutoff scale below 1 goes with")])
def test_choice_rule_garbled_refused(rule, scale, message):
    with pytest.raises(SynthesisError, match=message):
        choose_spirals(50.0, 0.5, LIBRARY, [{"cell_input": 500.0}], [{"cell_output": 500.0}], rule=rule,
                       cutoff_scale=scale)


@pytest.mark.parametrize("entry, message", [
    ({"rule": "least_capacitance"}, "missing key line_choice.least_gate_share"),
    ({"least_gate_share": 1.0}, "missing key line_choice.rule"),
    ({"rule": "least_capacitance", "least_gate_share": 1.0, "floor": 40}, "unknown key line_choice.floor"),
    ({"rule": "widest", "least_gate_share": 1.0}, "line_choice.rule must be one of least_capacitance, highest_cutoff"),
    ({"rule": "highest_cutoff", "least_gate_share": 0.7999}, "least_gate_share must be a number from 0.8 to 1"),
    ({"rule": "highest_cutoff", "least_gate_share": 1.0001}, "least_gate_share must be a number from 0.8 to 1"),
    ({"rule": "highest_cutoff", "least_gate_share": "0.9"}, "least_gate_share must be a number from 0.8 to 1"),
    ("highest_cutoff", "line_choice must be a mapping"),
])
def test_garbled_line_choice_refused(entry, message):
    from railda.synthesis import read_line_choice

    with pytest.raises(SynthesisError, match=message):
        read_line_choice(entry)


@pytest.mark.parametrize("share", [0.8, 1.0])
def test_line_choice_edges_read_back(share):
    from railda.synthesis import LineChoice, line_choice_record, read_line_choice

    choice = read_line_choice({"rule": "highest_cutoff", "least_gate_share": share})
    assert choice == LineChoice("highest_cutoff", share)
    assert read_line_choice(line_choice_record(choice)) == choice
    assert choice.least_gate_ohm(50.0) == pytest.approx(50.0 * share)
