import pytest
import yaml

from railda import cli
from railda.core import ladder_netlist, ladder_sections
from railda.primitives import N_DIODE, P_DIODE
from railda.laddercheck import EQUAL_TOLERANCE, check, read_ladder, check_layout
from railda.linecheck import NetlistError

from conftest import PLAIN_SIZED, ROOT

DECREASING_N = [300, 200, 100]
DECREASING_P = [450, 300, 150]


def ladder(path, n, p, title="esd ladder"):
    ports = " ".join(f"g{index}" for index in range(1, len(n) + 1))
    lines = [title, f".subckt esd_ladder {ports} VDD VSS"]
    for index, (n_area, p_area) in enumerate(zip(n, p), 1):
        lines += [f"xn{index} VSS g{index} {N_DIODE} area={n_area:.12g} perim=40",
                  f"xp{index} g{index} VDD {P_DIODE} area={p_area:.12g} perim=40"]
    path.write_text("\n".join([*lines, ".ends esd_ladder", ""]))
    return path


def edited(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))
    return path


def specification(folder, split):
    data = yaml.safe_load((ROOT / "designs" / "da.yaml").read_text())
    data["esd_split"] = split
    path = folder / f"{split}.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


# Decreasing split

def test_decreasing_areas_read_and_pass(tmp_path):
    path = ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P)
    assert read_ladder(path) == {"n": DECREASING_N, "p": DECREASING_P}
    assert check(path, "decreasing") == {"n": DECREASING_N, "p": DECREASING_P}


@pytest.mark.parametrize("n, p, message", [
    ([3, 3, 1], [3, 3, 1], "the n diodes do not fall from section 1: section 2 has 3 um2 against 3 um2"),
    ([1, 2, 3], [1, 2, 3], "the n diodes do not fall from section 1: section 2"),
    ([3, 2, 1], [1, 2, 3], "the p diodes do not fall from section 1: section 2 has 2 um2 against 1 um2"),
    ([1, 2, 3], [3, 2, 1], "the n diodes do not fall from section 1: section 2 has 2 um2 against 1 um2"),
    ([3, 2, 2], [3, 2, 1], "the n diodes do not fall from section 1: section 3 has 2 um2 against 2 um2"),
    ([3, 2, 1], [3, 2, 2.5], "the p diodes do not fall from section 1: section 3 has 2.5 um2 against 2 um2"),
])
def test_decreasing_split_refuses_a_rise_or_a_tie(tmp_path, n, p, message):
    path = ladder(tmp_path / "a.spice", n, p)
    with pytest.raises(NetlistError, match=message):
        check(path, "decreasing")


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("second, passes", [(199.999, True), (200, False)])
def test_area_just_below_its_neighbour(tmp_path, kind, second, passes):
    areas = {"n": [300, 250, 100], "p": [300, 250, 100]}
    areas[kind] = [200, second, 100]
    path = ladder(tmp_path / "a.spice", areas["n"], areas["p"])
    if passes:
        assert check(path, "decreasing")[kind] == [200, second, 100]
    else:
        with pytest.raises(NetlistError, match=f"the {kind} diodes do not fall from section 1: section 2"):
            check(path, "decreasing")


def test_unknown_split_refused(tmp_path):
    path = ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P)
    with pytest.raises(NetlistError, match="unknown ESD split 'ascending'"):
        check(path, "ascending")


# Equal split

def test_equal_areas_pass_an_equal_split(tmp_path):
    path = ladder(tmp_path / "a.spice", [200, 200, 200], [250, 250, 250])
    assert check(path, "equal") == {"n": [200, 200, 200], "p": [250, 250, 250]}


def test_decreasing_areas_refused_for_an_equal_split(tmp_path):
    path = ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P)
    with pytest.raises(NetlistError, match="the n diodes of an equal split differ: section 2 has 200 um2 "
                                           "against 300 um2 in section 1"):
        check(path, "equal")


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("section", [2, 3])
@pytest.mark.parametrize("relative, passes", [(2e-6, False), (5e-7, True)])
def test_equal_split_tolerance(tmp_path, kind, section, relative, passes):
    assert EQUAL_TOLERANCE == 1e-6
    areas = {"n": [200.0] * 3, "p": [200.0] * 3}
    areas[kind][section - 1] = 200.0 * (1 + relative)
    path = ladder(tmp_path / "a.spice", areas["n"], areas["p"])
    if passes:
        assert check(path, "equal")[kind][section - 1] == pytest.approx(200.0001)
    else:
        with pytest.raises(NetlistError, match=f"the {kind} diodes of an equal split differ: section {section} "
                                               f"has 200 um2 against 200 um2"):
            check(path, "equal")


# Garbled netlists

def test_missing_netlist_refused(tmp_path):
    with pytest.raises(NetlistError, match="netlist not found"):
        check(tmp_path / "absent.spice", "decreasing")


@pytest.mark.parametrize("old, new, message", [
    (f"xp2 g2 VDD {P_DIODE} area=300 ", f"xp2 g2 VDD {P_DIODE} ", "diode xp2 has no area"),
    ("area=200", "area=big", "'big' is not a SPICE number"),
    ("area=200", "area=", "parameter without a value: area="),
    (f"xn2 VSS g2 {N_DIODE}", "xn2 VSS g2 sky130_fd_pr__diode_pw2nd_11v0",
     "xn2 is no n diode from VSS or p diode to VDD"),
    (f"xn2 VSS g2 {N_DIODE}", f"xn2 VDD g2 {N_DIODE}", "xn2 is no n diode from VSS or p diode to VDD"),
    (f"xn2 VSS g2 {N_DIODE}", f"xn2 g2 VSS {N_DIODE}", "xn2 is no n diode from VSS or p diode to VDD"),
    (f"xp3 g3 VDD {P_DIODE}", f"xp3 VDD g3 {P_DIODE}", "xp3 is no n diode from VSS or p diode to VDD"),
    (f"xp2 g2 VDD {P_DIODE} area=300 perim=40\n", "", "no p diode at g2"),
    (f"xn1 VSS g1 {N_DIODE} area=300 perim=40\n",
     f"xn1 VSS g1 {N_DIODE} area=300 perim=40\nxn4 VSS g1 {N_DIODE} area=300 perim=40\n",
     "a second n diode at g1"),
    (".ends esd_ladder\n", "", "esd_ladder is not closed by .ends"),
    (".subckt", f"xn0 VSS g1 {N_DIODE} area=300 perim=40\n.subckt", "element outside the esd_ladder subcircuit"),
    (".subckt esd_ladder", ".subckt esd_pairs", "expected the esd_ladder subcircuit"),
    ("xp1 g1 VDD", "r1 g1 VDD 1k\nxp1 g1 VDD", "not a diode instance: r1 g1 VDD 1k"),
    ("g1 g2 g3 VDD VSS", "g1 g3 g2 VDD VSS", "ports g1 g3 g2 VDD VSS are not g1, g2"),
    ("g1 g2 g3 VDD VSS", "g0 g1 g2 g3 VDD VSS", "are not g1, g2, ... VDD VSS"),
    ("g1 g2 g3 VDD VSS", "g1 g2 g3 VSS VDD", "are not g1, g2, ... VDD VSS"),
    ("g1 g2 g3 VDD VSS", "g1 g2 g3", "are not g1, g2, ... VDD VSS"),
    (".ends", f"xn4 VSS g4 {N_DIODE} area=50 perim=40\n.ends", "g4"),
], ids=["no-area", "area-big", "area-empty", "unknown-model", "n-from-VDD", "n-reversed", "p-reversed",
        "no-p-at-g2", "two-n-at-g1", "no-ends", "element-before-subckt", "other-subckt", "resistor",
        "ports-out-of-order", "port-g0", "supplies-swapped", "no-supplies",
        "diode-off-the-ports"])
def test_garbled_ladder_refused(tmp_path, old, new, message):
    path = edited(ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P), old, new)
    with pytest.raises(NetlistError, match=message):
        check(path, "decreasing")


def test_deck_without_subcircuit_refused(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text("esd ladder\n* no cells\n")
    with pytest.raises(NetlistError, match="no esd_ladder subcircuit"):
        check(path, "decreasing")


def test_title_line_is_no_element(tmp_path):
    # a title that reads as a second n diode at g1 with a larger area
    title = f"xn9 VSS g1 {N_DIODE} area=900 perim=40"
    path = ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P, title=title)
    assert check(path, "decreasing")["n"] == DECREASING_N

    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(NetlistError, match="a.spice:2: element outside the esd_ladder subcircuit"):
        check(path, "decreasing")


# Generated ladder

def test_generated_ladder_passes_the_default_split(tmp_path):
    # the text that railda build writes as esd_ladder.spice, areas to six digits
    data = yaml.safe_load(PLAIN_SIZED.read_text())
    path = tmp_path / "esd_ladder.spice"
    path.write_text(ladder_netlist(ladder_sections(data["diodes"], 3)))
    areas = check(path, "decreasing")
    for kind in ("n", "p"):
        expected = [size["width_um"] * size["length_um"] for size in data["diodes"][kind]]
        assert areas[kind] == pytest.approx(expected, rel=5e-6)
    with pytest.raises(NetlistError, match="of an equal split differ"):
        check(path, "equal")


# Command line

def test_command_passes_a_good_ladder(tmp_path, capsys):
    path = ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P)
    assert cli.main(["check-ladder", str(path), "--specification", str(specification(tmp_path, "decreasing"))]) == 0
    out = capsys.readouterr().out
    assert "section 1: n diode 300 um2, p diode 450 um2" in out
    assert "diode areas fall from section 1" in out


def test_command_passes_an_equal_ladder(tmp_path, capsys):
    path = ladder(tmp_path / "a.spice", [200] * 3, [250] * 3)
    assert cli.main(["check-ladder", str(path), "--specification", str(specification(tmp_path, "equal"))]) == 0
    assert "diode areas equal in every section" in capsys.readouterr().out


@pytest.mark.parametrize("split, n, message", [
    ("decreasing", [200, 300, 100], "the n diodes do not fall from section 1"),
    ("equal", [300, 200, 100], "the n diodes of an equal split differ"),
])
def test_command_fails_a_bad_ladder(tmp_path, capsys, split, n, message):
    path = ladder(tmp_path / "a.spice", n, [300, 300, 300] if split == "equal" else DECREASING_P)
    assert cli.main(["check-ladder", str(path), "--specification", str(specification(tmp_path, split))]) == 2
    assert message in capsys.readouterr().err


def test_command_fails_a_missing_netlist(tmp_path, capsys):
    arguments = ["check-ladder", str(tmp_path / "absent.spice"),
                 "--specification", str(specification(tmp_path, "decreasing"))]
    assert cli.main(arguments) == 2
    assert "netlist not found" in capsys.readouterr().err


# The ladder's Magic Tcl

def tcl(path, n_sides, p_sides, extra=""):
    lines = ["source /somewhere/esd_ladder.tcl"]
    for index, (n, p) in enumerate(zip(n_sides, p_sides), 1):
        lines.append(f"ladder::place {N_DIODE} xn{index} {n} 10 {index * 20}")
        lines.append(f"ladder::place {P_DIODE} xp{index} {p} 10 {index * 20 + 10}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


DECREASING_N_SIDES = [value ** 0.5 for value in DECREASING_N]
DECREASING_P_SIDES = [value ** 0.5 for value in DECREASING_P]


def test_layout_with_the_netlist_areas_passes(tmp_path):
    netlist = check(ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P), "decreasing")
    path = tcl(tmp_path / "a.tcl", DECREASING_N_SIDES, DECREASING_P_SIDES)
    areas = check_layout(path, "decreasing", netlist)
    assert areas["n"] == pytest.approx(DECREASING_N)
    assert areas["p"] == pytest.approx(DECREASING_P)


def test_layout_in_ascending_order_refused(tmp_path):
    # the netlist is kept in order, so only the layout's own order can fail here
    netlist = {"n": DECREASING_N[::-1], "p": DECREASING_P[::-1]}
    path = tcl(tmp_path / "a.tcl", DECREASING_N_SIDES[::-1], DECREASING_P_SIDES[::-1])
    with pytest.raises(NetlistError, match="the n diodes do not fall from section 1: section 2"):
        check_layout(path, "decreasing", netlist)


@pytest.mark.parametrize("factor, fails", [(1 + 4e-6, False), (1 + 2e-5, True), (1 - 2e-5, True)])
def test_layout_area_against_the_netlist(tmp_path, factor, fails):
    # the netlist prints six digits, so 1e-5 of an area is the tolerance
    netlist = {"n": DECREASING_N, "p": DECREASING_P}
    sides = [DECREASING_P_SIDES[0] * factor ** 0.5] + DECREASING_P_SIDES[1:]
    path = tcl(tmp_path / "a.tcl", DECREASING_N_SIDES, sides)
    if fails:
        with pytest.raises(NetlistError, match="the p diode of section 1 is drawn with"):
            check_layout(path, "decreasing", netlist)
    else:
        check_layout(path, "decreasing", netlist)


def test_layout_missing_a_diode_refused(tmp_path):
    path = tcl(tmp_path / "a.tcl", DECREASING_N_SIDES, DECREASING_P_SIDES)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if " xn1 " not in line) + "\n")
    with pytest.raises(NetlistError, match="places no xn1"):
        check_layout(path, "decreasing", {"n": DECREASING_N, "p": DECREASING_P})


@pytest.mark.parametrize("line, message", [
    (f"ladder::place {N_DIODE} xn9 wide 1 2", "diode side 'wide' is no number"),
    (f"ladder::place {N_DIODE} xn1 12 1", "unreadable diode line"),
    (f"ladder::place {P_DIODE} xn4 12 1 2", "xn4 is drawn by"),
    (f"ladder::place {N_DIODE} xq4 12 1 2", "is not named xnK or xpK"),
    (f"ladder::place {N_DIODE} xn1 12 1 2", "xn1 is placed twice"),
])
def test_garbled_layout_refused(tmp_path, line, message):
    path = tcl(tmp_path / "a.tcl", DECREASING_N_SIDES, DECREASING_P_SIDES, extra=line + "\n")
    with pytest.raises(ValueError, match=message):
        check_layout(path, "decreasing", {"n": DECREASING_N, "p": DECREASING_P})


@pytest.mark.parametrize("side, message", [("nan", "diode side 'nan' is no number"),
                                           ("inf", "diode side 'inf' is no number"),
                                           ("0", "diode side '0' is not positive")])
def test_layout_side_not_a_positive_number_refused_in_an_equal_split(tmp_path, side, message):
    # an equal split compares each area with section 1's by a difference, which nan would pass
    sides = [3.0, side, 3.0]
    path = tcl(tmp_path / "a.tcl", sides, [4.0] * 3)
    with pytest.raises(ValueError, match=message):
        check_layout(path, "equal", {"n": [9.0] * 3, "p": [16.0] * 3})


def test_missing_or_empty_layout_refused(tmp_path):
    with pytest.raises(ValueError, match="ladder Tcl not found"):
        check_layout(tmp_path / "absent.tcl", "decreasing", {"n": DECREASING_N, "p": DECREASING_P})
    empty = tmp_path / "empty.tcl"
    empty.write_text("source x.tcl\n")
    with pytest.raises(ValueError, match="places no diode"):
        check_layout(empty, "decreasing", {"n": DECREASING_N, "p": DECREASING_P})


def test_command_checks_the_layout(tmp_path, capsys):
    netlist = ladder(tmp_path / "a.spice", DECREASING_N, DECREASING_P)
    spec = str(specification(tmp_path, "decreasing"))
    good = tcl(tmp_path / "good.tcl", DECREASING_N_SIDES, DECREASING_P_SIDES)
    assert cli.main(["check-ladder", str(netlist), "--specification", spec, "--layout", str(good)]) == 0
    assert "follow the split with the netlist's areas" in capsys.readouterr().out
    bad = tcl(tmp_path / "bad.tcl", DECREASING_N_SIDES[::-1], DECREASING_P_SIDES)
    assert cli.main(["check-ladder", str(netlist), "--specification", spec, "--layout", str(bad)]) == 2
    assert "do not fall from section 1" in capsys.readouterr().err


def test_command_names_a_fault_in_both_netlist_and_layout(tmp_path, capsys):
    netlist = ladder(tmp_path / "a.spice", DECREASING_N[::-1], DECREASING_P[::-1])
    spec = str(specification(tmp_path, "decreasing"))
    layout = tcl(tmp_path / "a.tcl", DECREASING_N_SIDES[::-1], DECREASING_P_SIDES[::-1])
    assert cli.main(["check-ladder", str(netlist), "--specification", spec, "--layout", str(layout)]) == 2
    error = capsys.readouterr().err
    assert "a.spice: the n diodes do not fall from section 1" in error
    assert "a.tcl: the n diodes do not fall from section 1" in error
