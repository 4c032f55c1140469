import re
import subprocess

import numpy as np
import pytest
import yaml

from railda import linear, linecheck, ngspice
from railda.design import FREQUENCIES_HZ, read_sized
from railda.spiral import SpiralError, turns_of

from conftest import PLAIN_SIZED, ROOT

SIZED = PLAIN_SIZED


def test_single_lc_section_hand_calculation():
    # T section of 0.5 nH, 400 fF, 0.5 nH at 2 GHz: wLC = 0.063165, so A = D = 0.968418,
    # B / Z0 = j 12.566 * (1 - 0.015791) / 50 = j 0.24736, C Z0 = j 0.25133;
    # S21 = 2 / (1.936835 + j 0.49869) = 0.968413 - j 0.249343
    branch = linear.SpiralBranch(0.5e-9, 0.0, 0.0, 0.0, 0.0, 1.0)
    f = np.array([1e9, 2e9])
    network = linear.line_two_port(f, [branch, branch], [1j * 2 * np.pi * f * 400e-15], 50.0)
    assert network.s[1, 1, 0] == pytest.approx(0.968413 - 0.249343j, abs=2e-6)


def test_ideal_netlist_matches_cascade(built, tmp_path):
    netlist = built["folder"] / "da_ideal.spice"
    run = subprocess.run(["ngspice", "-b", str(netlist)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    spice = linear.read_ngspice_sparameters(tmp_path / "sparameters.dat")
    worst_db, worst_degrees = linear.deviation(spice, built["ideal"])
    assert worst_db < 1e-6 and worst_degrees < 1e-5, (worst_db, worst_degrees)
    assert np.allclose(spice.frequency.f, FREQUENCIES_HZ)


def test_deviation_sees_a_swapped_sign(built):
    flipped = built["ideal"].copy()
    flipped.s[:, 1, 0] *= -1
    assert linear.deviation(flipped, built["ideal"])[1] == pytest.approx(180.0)


def test_garbled_sparameter_file_refused(tmp_path):
    path = tmp_path / "sparameters.dat"
    path.write_text("1e8 0.1 0.0 1e8 -2.0\n")
    with pytest.raises(ngspice.NgspiceError, match="columns"):
        linear.read_ngspice_sparameters(path)


def test_every_gate_section_includes_its_diodes(built):
    for section in built["gate"]:
        parts = section.intrinsic_ff
        assert parts["diode_n"] > 0 and parts["diode_p"] > 0
        assert section.impedance_ohm == pytest.approx(50.0, rel=1e-6)
        without_diodes = section.capacitance_ff - parts["diode_n"] - parts["diode_p"]
        assert np.sqrt(section.inductance_nh * 1e-9 / (without_diodes * 1e-15)) > 51.0


def test_emitted_cutoff_ratio_within_two_percent(built):
    ratios, worst = linecheck.check(built["folder"] / "da_ideal.spice", 0.7)
    assert len(ratios) == 3 and worst <= 0.02


def test_turn_counts_on_half_turn_grid():
    # the names as the sizing wrote them, not the library's spirals
    data = yaml.safe_load(SIZED.read_text())
    names = data["gate_spirals"] + data["drain_spirals"]
    assert len(names) == 8
    for name in names:
        turns = turns_of(name)
        assert 1.0 <= turns <= 3.5 and turns * 2 == round(turns * 2)


@pytest.mark.parametrize("name, turns", [("spiral_t1p0", 1.0), ("spiral_t2p5", 2.5), ("spiral_t3p5", 3.5)])
def test_turns_read_from_names(name, turns):
    assert turns_of(name) == turns


@pytest.mark.parametrize("name", ["spiral_t2p3", "spiral_t2p25", "spiral_t2p05"])
def test_off_grid_name_refused(name):
    with pytest.raises(SpiralError, match="off the half-turn grid"):
        turns_of(name)


@pytest.mark.parametrize("name", ["spiral_t2", "coil_t2p5", "spiral_tp5", 2.5, None])
def test_garbled_spiral_name_refused(name):
    with pytest.raises(SpiralError, match="is not a spiral name"):
        turns_of(name)


def test_decreasing_split_falls_from_section_one():
    data, _ = read_sized(SIZED)
    for kind in ("n", "p"):
        areas = [size["width_um"] * size["length_um"] for size in data["diodes"][kind]]
        assert areas[0] == max(areas)
        assert areas[0] > areas[1] > areas[2]


def test_sized_totals_hold_at_least_corner(built):
    # recomputed from the sized diodes, not read from the record
    data, _ = read_sized(SIZED)
    coefficients = built["facts"]["coefficients"]
    assert len(coefficients) == 7
    for kind in ("n", "p"):
        totals = {corner: sum(table[kind].area * size["width_um"] * size["length_um"]
                              + table[kind].perimeter * 2 * (size["width_um"] + size["length_um"])
                              for size in data["diodes"][kind])
                  for corner, table in coefficients.items()}
        least = min(totals, key=totals.get)
        assert least == "ff_cold"
        assert 303.0 <= totals[least] < 304.0
        assert built["least_diode_capacitance"][kind] == {"capacitance_ff": round(totals[least], 2),
                                                          "corner": "ff_cold"}


def _sized_copy(tmp_path, change):
    data = yaml.safe_load(SIZED.read_text())
    data["specification"] = str(ROOT / "designs" / "da.yaml")
    change(data)
    path = tmp_path / "changed.sized.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_shrunk_section_one_diode_refused_by_the_totals(built):
    from railda.design import DesignError, check_diode_totals
    from railda.specification import read_specification

    data, _ = read_sized(SIZED)
    data["diodes"]["n"][0] = {"width_um": 5.0, "length_um": 13.695}
    specification = read_specification(ROOT / "designs" / "da.yaml")
    with pytest.raises(DesignError, match=r"n diodes: 2\d\d\.\d fF at ff_cold, below the 300 fF total"):
        check_diode_totals(SIZED, specification, data, built["facts"]["coefficients"])


def test_build_refuses_a_shrunk_diode(tmp_path):
    from railda.design import DesignError, build
    path = _sized_copy(tmp_path, lambda data: data["diodes"]["n"][0].__setitem__("width_um", 5.0))
    with pytest.raises(DesignError, match="n diodes: .* fF at ff_cold, below the 300 fF total"):
        build(path, tmp_path / "out")


@pytest.mark.parametrize("change", [
    lambda data: data["least_diode_capacitance"]["p"].__setitem__("capacitance_ff", 310.0),
    lambda data: data["least_diode_capacitance"]["n"].__setitem__("corner", "tt"),
    lambda data: data["least_diode_capacitance"].pop("p"),
])
def test_totals_unlike_the_record_refused(built, change):
    from railda.design import DesignError, check_diode_totals
    from railda.specification import read_specification

    data, _ = read_sized(SIZED)
    change(data)
    specification = read_specification(ROOT / "designs" / "da.yaml")
    with pytest.raises(DesignError, match="least_diode_capacitance of the [np] diodes records"):
        check_diode_totals(SIZED, specification, data, built["facts"]["coefficients"])


def test_cell_input_capacitance_by_second_simulation(built, tmp_path):
    # Drive the gate with the drain loaded by 25 ohm to AC ground and read the input current.
    _, core = read_sized(SIZED)
    corner = ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")[0]
    gate_v = built["facts"]["bias"]["tt"]["vb"]
    deck = "\n".join([
        "cell input capacitance", *ngspice.model_lines(*corner.models),
        f"vg g 0 {gate_v} ac 1", f"vd supply 0 {built['facts']['drain_v']}",
        "lfeed supply d 1", "cload d load 1", "rload load 0 25",
        core.cell.instance("m", "d", "g", "0", "0"),
        ".control", "set num_threads=1", "ac lin 1 1.75e9 1.75e9",
        "let cin = -imag(i(vg))/(2*pi*1.75e9)*1e15", "print cin", ".endc", ".end", ""])
    text = ngspice.run(deck, tmp_path, "cin")
    assert ngspice.values(text, ["cin"])["cin"] == pytest.approx(built["facts"]["cells"][0]["input_ff"], rel=0.01)


def test_linear_model_figures_written(built):
    figures = yaml.safe_load((built["folder"] / "linear_figures.yaml").read_text())
    assert set(figures) >= {"s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db", "gd_spread_ps"}
    assert all(np.isfinite(value) for value in figures.values())


def test_sized_design_missing_key_refused(tmp_path):
    from railda.design import DesignError
    path = tmp_path / "bad.sized.yaml"
    data = yaml.safe_load(SIZED.read_text())
    del data["drain_spirals"]
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(DesignError, match="missing key drain_spirals"):
        read_sized(path)


@pytest.mark.parametrize("key, indent", [("reference_current_ua", ""), ("gate_ohm", "  ")],
                         ids=["top_level", "nested"])
def test_sized_design_key_given_twice_refused(tmp_path, key, indent):
    from railda.design import DesignError
    lines = SIZED.read_text().splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith(f"{indent}{key}:"))
    lines.insert(first + 1, f"{indent}{key}: 1")
    path = tmp_path / "twice.sized.yaml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DesignError, match=rf"key '{key}' is given twice, on lines {first + 1} and {first + 2}"):
        read_sized(path)


def test_lumped_cell_adds_its_source_conductance():
    # at the band centre (1.75 GHz): gm 40 mS, the cell's gds 2 mS and the source's 3 mS give 5 mS
    from railda.design import lumped_cell_values
    frequencies = np.array([1.0e9, 1.75e9, 2.5e9])
    y = np.zeros((3, 2, 2), dtype=complex)
    y[:, 1, 0] = [30e-3, 40e-3, 50e-3]
    y[:, 1, 1] = [1e-3 + 1e-3j, 2e-3 + 2e-3j, 9e-3]
    source_y = np.array([7e-3, 3e-3 + 1e-3j, 7e-3])
    values = lumped_cell_values({"y": y, "input_ff": 110.0, "output_ff": 90.0, "source_y": source_y}, frequencies,
                                1.75e9)
    assert values["transconductance"] == pytest.approx(40e-3)
    assert values["output_conductance"] == pytest.approx(5e-3)
    assert values["input_capacitance"] == pytest.approx(110e-15)
    assert values["output_capacitance"] == pytest.approx(90e-15)


def test_group_delay_hand_calculation():
    # matched T section, L = 1 nH and C = 400 fF on 50 ohm: near DC the phase of S21 is
    # -w (L / Z0 + C Z0) / 2, so the delay is (20 ps + 20 ps) / 2 = 20 ps
    branch = linear.SpiralBranch(0.5e-9, 0.0, 0.0, 0.0, 0.0, 1.0)
    f = np.linspace(0.05e9, 0.15e9, 21)
    network = linear.line_two_port(f, [branch, branch], [1j * 2 * np.pi * f * 400e-15], 50.0)
    delay = np.real(network.s21.group_delay[10, 0, 0])
    assert delay == pytest.approx(20e-12, rel=0.01)


def _network(s21_db):
    import skrf
    f = np.array([0.4e9, 0.5e9, 1.5e9, 3.0e9, 3.1e9])
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.array(s21_db) / 20) * np.exp(-1j * 2 * np.pi * f * 100e-12)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)


@pytest.mark.parametrize("s21_db, least, ripple", [
    ([0.0, 4.0, 6.0, 5.0, 0.0], 4.0, 2.0),
    ([0.0, 5.0, 6.0, 4.0, 0.0], 4.0, 2.0),
    ([9.0, 6.0, 4.5, 5.0, 9.0], 4.5, 1.5),
])
def test_figures_keep_to_the_band(s21_db, least, ripple):
    figures = linear.figures(_network(s21_db), [0.5e9, 3.0e9])
    assert figures["s21_min_db"] == pytest.approx(least)
    assert figures["s21_ripple_db"] == pytest.approx(ripple)
    assert figures["s11_max_db"] == pytest.approx(-20.0)


def test_figures_from_two_band_points():
    figures = linear.figures(_network([0.0, 4.0, 6.0, 5.0, 0.0]), [0.5e9, 1.5e9])
    assert figures["s21_min_db"] == pytest.approx(4.0)
    assert figures["s21_ripple_db"] == pytest.approx(2.0)


def test_figures_refuse_an_empty_band():
    with pytest.raises(linear.LinearModelError, match="fewer than two"):
        linear.figures(_network([0.0] * 5), [3.2e9, 3.5e9])


@pytest.mark.parametrize("change, message", [
    (lambda data: data["gate_spirals"].pop(), "need 4 gate spirals"),
    (lambda data: data["drain_spirals"].__setitem__(0, "spiral_t9p0"), "spiral_t9p0 is not a library spiral"),
    (lambda data: data["gate_spirals"].__setitem__(1, "spiral_t2p3"), "2.3 turns lie off the half-turn grid"),
    (lambda data: data["diodes"]["p"][1].__setitem__("width_um", -1.0), "positive width_um"),
])
def test_garbled_sized_design_refused_before_simulation(tmp_path, change, message):
    from railda.design import DesignError, build
    path = _sized_copy(tmp_path, change)
    with pytest.raises(DesignError, match=message):
        build(path, tmp_path / "out")


def test_r_inverted_patch_does_what_its_comment_says(built, tmp_path):
    import importlib.util
    import shutil

    from railda import design
    from railda.specification import read_specification

    shutil.copytree(ROOT / "railda", tmp_path / "railda")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / "r_inverted_ratio.patch")],
                   cwd=tmp_path, check=True)
    loader = importlib.util.spec_from_file_location("patched_synthesis", tmp_path / "railda" / "synthesis.py")
    patched = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(patched)

    data, _ = read_sized(SIZED)
    specification = read_specification(ROOT / "designs" / "da.yaml")
    gate_parts, drain_parts = design.section_parts(specification, data["diodes"], built["facts"])
    gate, drain = patched.lay_out_lines(50.0, 0.7, data["gate_spirals"], data["drain_spirals"],
                                        built["table"], gate_parts, drain_parts)
    assert patched.cutoff_ratios(gate, drain) == pytest.approx([1.0] * 3, rel=0.02)
    assert [section.impedance_ohm for section in drain] == pytest.approx([50.0 / 0.7] * 3, rel=0.02)

    # the linear-model figures of doc/line_synthesis.rst, and the patch's, which raise the ripple
    assert built["figures"]["s21_ripple_db"] == pytest.approx(0.43, abs=0.005)
    assert built["figures"]["s21_min_db"] == pytest.approx(8.37, abs=0.005)
    network = design.linear_model(specification, data, built["table"], gate, drain, built["facts"]["cells"])
    figures = linear.figures(network, [0.5e9, 3e9], 4e9)
    assert figures["s21_ripple_db"] == pytest.approx(1.23, abs=0.005)
    assert figures["s21_min_db"] == pytest.approx(8.66, abs=0.005)


# The band of gate bias that the diodes were sized for

def _band_case(recorded_vb, measured_vb):
    from railda.design import check_bias_band

    data = {"bias_v": {"tt": {"vb": recorded_vb, "vp": 0.25}, "ff_cold": {"vb": 0.73, "vp": 0.2}}}
    check_bias_band("sized.yaml", data, {"tt": {"vb": measured_vb}, "ff_cold": {"vb": 0.73}})


@pytest.mark.parametrize("measured", [0.7201, 0.7799, 0.75])
def test_vb_inside_its_band_accepted(measured):
    _band_case(0.75, measured)


@pytest.mark.parametrize("measured", [0.7199, 0.7801])
def test_build_refuses_vb_outside_its_band(measured):
    from railda.design import DesignError

    with pytest.raises(DesignError, match=r"vb at tt is 0\.7\d+ V .* outside the band of 30 mV .* recorded 0\.7500 V"):
        _band_case(0.75, measured)


@pytest.mark.parametrize("recorded, message", [(None, "no recorded vb at tt"), ("0.75", "no recorded vb at tt"),
                                               (True, "no recorded vb at tt")])
def test_garbled_recorded_vb_refused(recorded, message):
    from railda.design import DesignError

    with pytest.raises(DesignError, match=message):
        _band_case(recorded, 0.75)


def test_band_judged_at_every_corner():
    from railda.design import DesignError, check_bias_band

    data = {"bias_v": {"tt": {"vb": 0.75}, "ff_cold": {"vb": 0.73}}}
    for measured in ({"tt": {"vb": 0.75}, "ff_cold": {"vb": 0.77}}, {"tt": {"vb": 0.71}, "ff_cold": {"vb": 0.73}}):
        with pytest.raises(DesignError, match="outside the band"):
            check_bias_band("sized.yaml", data, measured)


# Line ends

def _halves(built, m=0.6, names=None):
    from railda import design, synthesis
    from railda.kit import read_passive_facts
    ends = {name: synthesis.LineEnd("m_derived", m) if names is None or name in names else synthesis.LineEnd()
            for name in synthesis.ENDS}
    halves = synthesis.half_sections(ends, built["gate"], built["drain"], built["table"])
    return ends, design.half_section_parts(halves, read_passive_facts())


def _ideal_with_halves(built, tmp_path, halves):
    from railda import design
    from railda.specification import read_specification
    data = yaml.safe_load(SIZED.read_text())
    specification = read_specification(ROOT / data["specification"])
    netlist = tmp_path / "da_ideal.spice"
    design.write_ideal_netlist(netlist, specification, data, built["table"], built["gate"], built["drain"],
                               built["lumped"], halves)
    network = design.ideal_model(specification, data, built["table"], built["gate"], built["drain"],
                                 built["lumped"], halves)
    return netlist, network


@pytest.mark.parametrize("names", [None, ("gate_port", "drain_termination"), ("gate_termination", "drain_port")],
                         ids=["all_four", "line_starts", "line_ends"])
def test_ideal_netlist_with_half_sections_matches_cascade(built, tmp_path, names):
    _, halves = _halves(built, names=names)
    assert len(halves) == (4 if names is None else 2)
    netlist, network = _ideal_with_halves(built, tmp_path, halves)
    run = subprocess.run(["ngspice", "-b", str(netlist)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    spice = linear.read_ngspice_sparameters(tmp_path / "sparameters.dat")
    worst_db, worst_degrees = linear.deviation(spice, network)
    assert worst_db < 1e-6 and worst_degrees < 1e-5, (worst_db, worst_degrees)
    # the half sections move the response, so the comparison is not of the plain line
    assert linear.deviation(network, built["ideal"])[0] > 0.1


def test_half_section_values_by_hand(built):
    # gate section 1: m L / 2 and (1 - m^2) / (2 m) L to the nearest library spiral, m C / 2 as a MIM
    ends, halves = _halves(built, m=0.6, names=("gate_port",))
    (part,) = halves
    section = built["gate"][0]
    table = built["table"]
    series = min(table, key=lambda name: abs(table[name].inductance_nh - 0.3 * section.inductance_nh))
    arm = min(table, key=lambda name: abs(table[name].inductance_nh - 0.64 / 1.2 * section.inductance_nh))
    assert (part["half"].series, part["half"].arm) == (series, arm)
    assert part["half"].arm_ff == pytest.approx(0.3 * section.capacitance_ff)
    assert part["capacitance_ff"] == pytest.approx(0.3 * section.capacitance_ff, rel=0.01)


def test_check_lines_reads_the_half_sections(built, tmp_path):
    _, halves = _halves(built)
    netlist, _ = _ideal_with_halves(built, tmp_path, halves)
    plain = linecheck.cutoff_ratios(built["folder"] / "da_ideal.spice")
    assert linecheck.cutoff_ratios(netlist) == pytest.approx(plain, rel=1e-9)
    found = linecheck.half_sections(netlist)
    assert set(found) == {"in", "gt", "dt", "out"}
    table = built["table"]
    for part in halves:
        node = {"gate_port": "in", "gate_termination": "gt", "drain_termination": "dt", "drain_port": "out"}[
            part["half"].end]
        series, arm, capacitance = found[node]
        assert series == pytest.approx(table[part["half"].series].inductance_nh * 1e-9, rel=1e-6)
        assert arm == pytest.approx(table[part["half"].arm].inductance_nh * 1e-9, rel=1e-6)
        # the MIM and the arm spiral's own oxide half at that node
        oxide = table[part["half"].arm].oxide_ff / 2
        assert capacitance == pytest.approx((part["capacitance_ff"] + oxide) * 1e-15, rel=1e-6)


def test_check_lines_refuses_a_half_section_without_its_arm(built, tmp_path):
    _, halves = _halves(built, names=("gate_port",))
    netlist, _ = _ideal_with_halves(built, tmp_path, halves)
    text = netlist.read_text().replace("in_arm", "in_loose")
    netlist.write_text(text)
    with pytest.raises(linecheck.NetlistError, match="half section at in has no arm"):
        linecheck.cutoff_ratios(netlist)


def test_lines_netlist_places_the_half_sections(built, tmp_path):
    from railda import design
    from railda.specification import read_specification
    _, halves = _halves(built, names=("gate_port", "drain_port"))
    data = yaml.safe_load(SIZED.read_text())
    path = tmp_path / "da_lines.spice"
    design.write_lines_netlist(path, read_specification(ROOT / data["specification"]), data, halves)
    text = path.read_text()
    assert f"xgate0 in_half g1 sub {data['gate_spirals'][0]}_pi" in text
    assert f"xdrain3 d3 out_half sub {data['drain_spirals'][3]}_pi" in text
    assert re.search(r"^xgate_port_series in in_half sub spiral_t\dp\d_pi$", text, re.M)
    assert re.search(r"^xdrain_port_series out_half out sub spiral_t\dp\d_pi$", text, re.M)
    assert re.search(r"^xgate_port_mim in_arm sub sky130_fd_pr__cap_mim_m3_1 w=\S+ l=\S+", text, re.M)
    assert "dt_half" not in text and "gt_arm" not in text


@pytest.mark.parametrize("entry, message", [
    ({"kind": "tapered"}, "line_ends.gate_port.kind must be one of whole, symmetric, m_derived"),
    ({"kind": "m_derived"}, "line_ends.gate_port.m must be a number from 0.3 to 0.9"),
    ({"kind": "m_derived", "m": 0.29}, "m must be a number from 0.3 to 0.9, got 0.29"),
    ({"kind": "m_derived", "m": 0.91}, "m must be a number from 0.3 to 0.9, got 0.91"),
    ({"kind": "whole", "m": 0.6}, "unknown key line_ends.gate_port.m"),
    ("whole", "line_ends.gate_port.kind must be one of"),
])
def test_garbled_line_end_refused(tmp_path, entry, message):
    from railda.design import DesignError
    path = _sized_copy(tmp_path, lambda data: data["line_ends"].__setitem__("gate_port", entry))
    with pytest.raises(DesignError, match=message):
        read_sized(path)


@pytest.mark.parametrize("m", [0.3, 0.9])
def test_line_end_m_at_its_edges_read(tmp_path, m):
    from railda import synthesis
    path = _sized_copy(tmp_path, lambda data: data["line_ends"].__setitem__("drain_port", {"kind": "m_derived", "m": m}))
    data, _ = read_sized(path)
    assert synthesis.read_line_ends(data["line_ends"])["drain_port"] == synthesis.LineEnd("m_derived", m)


def test_missing_line_end_named(tmp_path):
    from railda.design import DesignError
    path = _sized_copy(tmp_path, lambda data: data["line_ends"].pop("drain_termination"))
    with pytest.raises(DesignError, match="missing key line_ends.drain_termination"):
        read_sized(path)


def test_symmetric_end_off_its_partner_refused(tmp_path):
    # the gate's first spiral is spiral_t1p5 beside spiral_t3p5, whose half lies nearest spiral_t2p5
    from railda.design import DesignError, build
    path = _sized_copy(tmp_path, lambda data: data["line_ends"].__setitem__("gate_port", {"kind": "symmetric"}))
    with pytest.raises(DesignError, match="gate_port is symmetric, but its end spiral spiral_t1p5 is not spiral_t2p5"):
        build(path, tmp_path / "out")


def test_complementary_cell_transconductance_by_hand(tmp_path):
    # The measured two-port's y21 at 0.2 GHz against gm_n + a gm_p by hand, a = Cc / (Cc + Cgg_p),
    # from each device's own operating point; a source whose gm were taken with the wrong sign
    # would give gm_n - a gm_p, and a missing coupling gm_n alone.
    import dataclasses

    from railda import devices
    from railda.core import mim_plates
    from railda.design import PLAIN_CORE
    from railda.kit import read_passive_facts

    core = dataclasses.replace(PLAIN_CORE, cell=PLAIN_CORE.cell.with_fingers(12),
                               source=PLAIN_CORE.source.with_fingers(24), feed="servo", feed_target_v=0.6,
                               cell_form="complementary", coupling_pf=1.1, source_bias_ohm=200e3,
                               drain_return="coupled", drain_return_pf=80.0)
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == "tt")
    gate_v, drain_v = 0.748, 0.6
    source_gate = devices.balancing_source_gate(core, corner, tmp_path, gate_v, drain_v)
    frequencies = np.linspace(0.2e9, 0.4e9, 3)
    y, source_y = devices.device_admittances(core, corner, frequencies, tmp_path, gate_v, source_gate, drain_v)
    assert np.all(np.abs(source_y) < 1e-9)

    deck = "\n".join([
        "each device at its operating point", *ngspice.model_lines(*corner.models),
        f"vsupply supply 0 {corner.vdd}", f"vg g 0 {gate_v}", f"vd d 0 {drain_v}",
        f"vgp gp 0 {source_gate} ac 1", f"vdp dp 0 {drain_v}",
        core.cell.instance("n", "d", "g", "0", "0"), core.source.instance("p", "dp", "gp", "supply", "supply"),
        ".control", "set num_threads=1", "op",
        "let gm_n = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]", "let gm_p = @m.xp.msky130_fd_pr__pfet_01v8[gm]",
        "let id_n = @m.xn.msky130_fd_pr__nfet_01v8_lvt[id]", "let id_p = @m.xp.msky130_fd_pr__pfet_01v8[id]",
        "print gm_n gm_p id_n id_p", "ac lin 1 0.2e9 0.2e9",
        "let cgg_p = -imag(i(vgp)) / (2 * pi * 0.2e9)", "print cgg_p", ".endc", ".end", ""])
    values = ngspice.values(ngspice.run(deck, tmp_path, "hand"), ["gm_n", "gm_p", "id_n", "id_p", "cgg_p"])
    # the servo's level makes the source carry the cell's current
    assert abs(values["id_p"]) == pytest.approx(values["id_n"], rel=0.01)
    facts = read_passive_facts()
    side, count = mim_plates(core.coupling_pf * 1e3, facts)
    coupling = facts.mim_ff(side, side) * count * 1e-15
    division = coupling / (coupling + values["cgg_p"])
    hand = values["gm_n"] + division * abs(values["gm_p"])
    assert 0.55 < division < 0.85
    assert abs(y[0, 1, 0]) == pytest.approx(hand, rel=0.05)


# Capacitive division

def test_division_against_the_series_capacitance_by_hand(tmp_path):
    # At 2 GHz, tt: k = y21 of the divided cell over y21 of the plain cell against
    # Cs / (Cs + Cin), Cin from the plain cell's y11 with its drain held, and the divided input
    # against Cs Cin / (Cs + Cin). The divided gate's resistor adds a few fF of its own to Cin.
    import dataclasses

    from railda import devices
    from railda.core import division_ff
    from railda.design import PLAIN_CORE
    from railda.kit import read_passive_facts

    core = dataclasses.replace(PLAIN_CORE, division_pf=1.2, division_bias_ohm=200e3)
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == "tt")
    frequencies = np.linspace(1.8e9, 2.0e9, 3)
    divided, _ = devices.device_admittances(core, corner, frequencies, tmp_path / "divided", 0.748, 0.5, 0.7)
    plain, _ = devices.device_admittances(PLAIN_CORE, corner, frequencies, tmp_path / "plain", 0.748, 0.5, 0.7)
    omega = 2 * np.pi * frequencies[-1]
    series = division_ff(core, read_passive_facts()) * 1e-15
    gate = np.imag(plain[-1, 0, 0]) / omega
    assert series == pytest.approx(1.2e-12, rel=0.01) and 200e-15 < gate < 400e-15
    k = abs(divided[-1, 1, 0] / plain[-1, 1, 0])
    assert k == pytest.approx(series / (series + gate), rel=0.005)
    assert np.imag(divided[-1, 0, 0]) / omega == pytest.approx(series * gate / (series + gate), rel=0.02)


def sized_and_built(folder, core):
    """A core sized by railda size's own function and built, its folder in the result."""
    from railda import design

    design.size(ROOT / "designs" / "da.yaml", folder / "da.sized.yaml", work=folder / "size", core=core)
    data = yaml.safe_load((folder / "da.sized.yaml").read_text())
    data["specification"] = str(ROOT / "designs" / "da.yaml")
    (folder / "da.sized.yaml").write_text(yaml.safe_dump(data))
    result = design.build(folder / "da.sized.yaml", folder / "build")
    result["folder"] = folder / "build"
    return result


@pytest.fixture(scope="module")
def divided_build(tmp_path_factory):
    """The plain core with 27-finger cells behind 1.2 pF, sized and built."""
    import dataclasses

    from railda.design import PLAIN_CORE

    core = dataclasses.replace(PLAIN_CORE, cell=PLAIN_CORE.cell.with_fingers(27), division_pf=1.2,
                               division_bias_ohm=200e3)
    return sized_and_built(tmp_path_factory.mktemp("divided"), core)


def test_divided_ideal_netlist_matches_cascade_and_counts_the_division_in_series(divided_build, tmp_path):
    folder = divided_build["folder"]
    text = (folder / "da_ideal.spice").read_text()
    mim = divided_build["facts"]["cells"][0]["division_ff"] * 1e-15
    for node in ("g1", "g2", "g3"):
        assert re.search(rf"^Ccell_input_{node}_coupling {node} cell_input_{node}_inner {mim:.15g}$", text, re.M)
        assert f"Ccell_input_{node} {node} 0" not in text
    run = subprocess.run(["ngspice", "-b", str(folder / "da_ideal.spice")], cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    worst_db, worst_degrees = linear.deviation(linear.read_ngspice_sparameters(tmp_path / "sparameters.dat"),
                                               divided_build["ideal"])
    assert worst_db < 1e-6 and worst_degrees < 1e-5, (worst_db, worst_degrees)
    # check-lines reads each gate section's capacitance with the MIM in series with the gate behind it
    gate = linecheck.sections(folder / "da_ideal.spice", "gate")
    for (_, capacitance), section in zip(gate, divided_build["gate"]):
        assert capacitance * 1e15 == pytest.approx(section.capacitance_ff, rel=1e-6)
    linecheck.check(folder / "da_ideal.spice", 0.7)


def test_divided_build_senses_vb_and_draws_the_division(divided_build):
    folder = divided_build["folder"]
    assert re.search(r"^xsense1 vb sensed ", (folder / "bias.spice").read_text(), re.M)
    core = (folder / "da_core.spice").read_text()
    assert re.search(r"^xcell1 d1 cg1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=270 ", core, re.M)
    assert re.search(r"^xdivision_bias1 vb cg1 VSS ", core, re.M)


# Taper

@pytest.fixture(scope="module")
def tapered_build(tmp_path_factory):
    """The plain core with cells of 16, 14 and 18 fingers, sized and built."""
    import dataclasses

    from railda.design import PLAIN_CORE

    return sized_and_built(tmp_path_factory.mktemp("tapered"), dataclasses.replace(PLAIN_CORE, taper=(16, 14, 18)))


def test_tapered_build_measures_each_stage(tapered_build, tmp_path):
    cells = tapered_build["facts"]["cells"]
    inputs = [cell["input_ff"] for cell in cells]
    # the cell's input grows with its fingers, about 2 fF a um with the Miller share
    assert inputs[1] < inputs[0] < inputs[2]
    assert inputs[2] / inputs[1] == pytest.approx(18 / 14, rel=0.05)
    assert [section.intrinsic_ff["cell_input"] for section in tapered_build["gate"]] == pytest.approx(inputs)
    gm = [values["transconductance"] for values in tapered_build["lumped"]]
    assert gm[1] < gm[0] < gm[2]
    text = (tapered_build["folder"] / "da_ideal.spice").read_text()
    for index, values in enumerate(tapered_build["lumped"], 1):
        assert f"Gcell{index} d{index} 0 g{index} 0 {values['transconductance']:.15g}\n" in text
    run = subprocess.run(["ngspice", "-b", str(tapered_build["folder"] / "da_ideal.spice")], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    worst_db, worst_degrees = linear.deviation(linear.read_ngspice_sparameters(tmp_path / "sparameters.dat"),
                                               tapered_build["ideal"])
    assert worst_db < 1e-6 and worst_degrees < 1e-5, (worst_db, worst_degrees)
    linecheck.check(tapered_build["folder"] / "da_ideal.spice", 0.7)
    core = (tapered_build["folder"] / "da_core.spice").read_text()
    for index, fingers in enumerate((16, 14, 18), 1):
        assert re.search(rf"^xcell{index} d{index} g{index} VSS VSS \S+ w={10 * fingers} l=0.18 nf={fingers} ", core,
                         re.M)


def test_divided_two_port_from_the_undivided_one(tmp_path):
    # The series MIM (and the 200 kohm to vb) before the gate reduce the plain cell's two-port:
    # y22' = y22 - y21 y12 / (y11 + Ys) and y21' = y21 Ys / (y11 + Ys), Ys = jw Cs + 1 / R. On an
    # 18-finger cell at tt the drain's swing reaches the divided gate through Cgd (about 45 fF),
    # which lifts the output conductance from 1.9 to 4.7 mS at 2 GHz.
    import dataclasses

    from railda import devices
    from railda.core import division_ff
    from railda.design import PLAIN_CORE
    from railda.kit import read_passive_facts

    plain = dataclasses.replace(PLAIN_CORE, cell=PLAIN_CORE.cell.with_fingers(18))
    core = dataclasses.replace(plain, division_pf=0.5, division_bias_ohm=200e3)
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == "tt")
    frequencies = np.linspace(1.8e9, 2.0e9, 3)
    undivided, _ = devices.device_admittances(plain, corner, frequencies, tmp_path / "plain", 0.748, 0.5, 0.6)
    divided, _ = devices.device_admittances(core, corner, frequencies, tmp_path / "divided", 0.748, 0.5, 0.6)
    series = 1j * 2 * np.pi * frequencies[-1] * division_ff(core, read_passive_facts()) * 1e-15 + 1 / 200e3
    y = undivided[-1]
    assert divided[-1, 1, 1] == pytest.approx(y[1, 1] - y[1, 0] * y[0, 1] / (y[0, 0] + series), rel=0.01)
    assert divided[-1, 1, 0] == pytest.approx(y[1, 0] * series / (y[0, 0] + series), rel=0.01)
    assert 1.5e-3 < y[1, 1].real < 2.5e-3 and 4.0e-3 < divided[-1, 1, 1].real < 5.5e-3
