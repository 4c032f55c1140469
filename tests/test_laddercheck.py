import pytest
import yaml

from railda import cli
from railda.core import N_DIODE, P_DIODE, ladder_netlist
from railda.laddercheck import EQUAL_TOLERANCE, check, read_ladder
from railda.linecheck import NetlistError

from conftest import ROOT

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
    data = yaml.safe_load((ROOT / "designs" / "da.sized.yaml").read_text())
    path = tmp_path / "esd_ladder.spice"
    path.write_text(ladder_netlist(data["diodes"], 3))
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
