import copy
import math
import re

import pytest
import yaml

from railda import ngspice
from railda.core import CORE_KEYS, CoreError, core_record, mim_plates, poly_length, read_core
from railda.kit import KitError, kit_root, read_passive_facts
from railda.primitives import N_FET, P_FET, Transistor

from conftest import PLAIN_SIZED


@pytest.fixture
def data():
    sized = yaml.safe_load(PLAIN_SIZED.read_text())
    return {key: sized[key] for key in CORE_KEYS}


@pytest.fixture(scope="module")
def passive():
    return read_passive_facts()


def changed(data, key, value):
    data = copy.deepcopy(data)
    table, _, name = key.rpartition(".")
    (data[table] if table else data)[name] = value
    return data


def removed(data, key):
    data = copy.deepcopy(data)
    table, _, name = key.rpartition(".")
    del (data[table] if table else data)[name]
    return data


# Reading the core decisions

@pytest.mark.parametrize("key", CORE_KEYS)
def test_missing_key_named(data, key):
    with pytest.raises(CoreError, match=f"missing key {key}$"):
        read_core(removed(data, key))


@pytest.mark.parametrize("key", ["cell.fingers", "cell.length_um", "sources.finger_width_um", "replica.fingers",
                                 "mirror.fingers", "decoupling.vp_pf", "decoupling.vdd_damped_share"])
def test_missing_sub_key_named(data, key):
    with pytest.raises(CoreError, match=f"missing key {key}$"):
        read_core(removed(data, key))


@pytest.mark.parametrize("key", ["cell.width_um", "replica.length_um", "decoupling.vdd_nf"])
def test_unknown_sub_key_named(data, key):
    with pytest.raises(CoreError, match=f"unknown key {key}$"):
        read_core(changed(data, key, 1.0))


@pytest.mark.parametrize("key", ["cell", "decoupling"])
def test_table_that_is_no_mapping_named(data, key):
    with pytest.raises(CoreError, match=f"{key} must be a mapping"):
        read_core(changed(data, key, [1.0]))


@pytest.mark.parametrize("value", ["0.18", None, True, float("nan")])
@pytest.mark.parametrize("key", ["cell.length_um", "sources.finger_width_um", "reference_current_ua",
                                 "decoupling.vb_pf", "decoupling.vdd_damping_ohm"])
def test_garbled_number_named(data, key, value):
    with pytest.raises(CoreError, match=f"{key} must be a number, got"):
        read_core(changed(data, key, value))


@pytest.mark.parametrize("value", ["20", None, True, 1.5])
@pytest.mark.parametrize("key", ["cell.fingers", "replica.fingers", "sources.fingers", "mirror.fingers"])
def test_garbled_finger_count_named(data, key, value):
    with pytest.raises(CoreError, match=f"{key} must be a whole number from 1, got"):
        read_core(changed(data, key, value))


@pytest.mark.parametrize("value", [0, -1])
@pytest.mark.parametrize("key", ["cell.fingers", "replica.fingers", "sources.fingers", "mirror.fingers"])
def test_no_fingers_refused(data, key, value):
    with pytest.raises(CoreError, match=f"{key} must be a whole number from 1, got {value}"):
        read_core(changed(data, key, value))


@pytest.mark.parametrize("value", [0, -0.18])
@pytest.mark.parametrize("key", ["cell.length_um", "cell.finger_width_um", "sources.length_um",
                                 "reference_current_ua", "decoupling.vb_pf", "decoupling.vp_pf",
                                 "decoupling.vdd_pf", "decoupling.vdd_damping_ohm",
                                 "decoupling.vdd_damped_share"])
def test_size_not_positive_refused(data, key, value):
    with pytest.raises(CoreError, match=f"{key} must be positive, got {value}"):
        read_core(changed(data, key, value))


@pytest.mark.parametrize("key, device, least", [
    ("cell.length_um", N_FET, 0.15), ("cell.finger_width_um", N_FET, 0.42),
    ("sources.length_um", P_FET, 0.15), ("sources.finger_width_um", P_FET, 0.42),
])
def test_model_range_edges(data, key, device, least):
    with pytest.raises(CoreError, match=f"{key} = {least - 0.001:g} is below the {least:g} um "
                                        f"that {device} has a model for"):
        read_core(changed(data, key, least - 0.001))
    core = read_core(changed(data, key, least))
    table, name = key.split(".")
    assert getattr({"cell": core.cell, "sources": core.source}[table], name) == least


@pytest.mark.parametrize("key, least", [("cell.length_um", 0.15), ("sources.finger_width_um", 0.42)])
def test_model_range_rounding_allowance(data, key, least):
    # a size 1e-9 um under the model's least is taken as rounding; one 1.1e-9 um under is refused
    read_core(changed(data, key, least - 1e-9))
    with pytest.raises(CoreError, match=f"{key} = .* is below the {least:g} um"):
        read_core(changed(data, key, least - 1.1e-9))


def test_damped_share_lies_below_one(data):
    with pytest.raises(CoreError, match="vdd_damped_share must lie below 1, got 1"):
        read_core(changed(data, "decoupling.vdd_damped_share", 1.0))
    assert read_core(changed(data, "decoupling.vdd_damped_share", 0.999)).vdd_damped_share == 0.999


def test_replica_no_larger_than_the_cell(data):
    with pytest.raises(CoreError, match="replica.fingers = 21 exceeds the cell's 20"):
        read_core(changed(data, "replica.fingers", 21))
    assert read_core(changed(data, "replica.fingers", 20)).replica.fingers == 20


def test_record_reads_back(data):
    core = read_core(data)
    assert read_core(core_record(core)) == core
    assert read_core(yaml.safe_load(yaml.safe_dump(core_record(core)))) == core


# Core figures

def test_default_currents_by_hand(data):
    core = read_core(data)
    assert (core.reference_current_ua, core.cell.fingers, core.replica_fingers,
            core.source.fingers, core.mirror_fingers) == (500, 20, 2, 40, 8)
    # cell: 0.5 mA * 20 / 2 = 5 mA; source: 0.5 mA * 40 / 8 = 2.5 mA; k = 2.5 / 5 = 0.5
    assert core.cell_current_ma == pytest.approx(5.0, rel=1e-12)
    assert core.source_current_ma == pytest.approx(2.5, rel=1e-12)
    assert core.k == pytest.approx(0.5, rel=1e-12)
    assert core.replica.width_um == pytest.approx(20.0) and core.mirror.width_um == pytest.approx(80.0)


def test_transistor_diffusion_by_hand():
    # 20 fingers of 10 um have 21 strips of 10 um x 0.29 um, shared by drain and source:
    # area 21 * 10 * 0.29 / 2 = 30.45 um2; perimeter with the gate edge, as Magic writes it
    # and as permod = 1 reads it, 21 * 2 * (10 + 0.29) / 2 = 216.09 um
    parameters = dict(word.split("=") for word in Transistor(N_FET, 0.18, 10.0, 20).parameters().split())
    assert parameters["w"] == "200" and parameters["l"] == "0.18" and parameters["nf"] == "20"
    assert float(parameters["ad"]) == pytest.approx(30.45, rel=1e-3)
    assert float(parameters["as"]) == float(parameters["ad"])
    assert float(parameters["pd"]) == pytest.approx(216.09, rel=1e-3)
    assert float(parameters["ps"]) == float(parameters["pd"])


# Kit passives

def test_typical_passive_facts(passive):
    assert passive.mim_ff_per_um2 == pytest.approx(2.0)
    assert passive.mim_growth_um == pytest.approx(0.15)
    assert passive.poly_ohm_per_square == pytest.approx(48.2)
    assert passive.poly_narrowing_um == pytest.approx(0.056)


@pytest.mark.parametrize("target_ff, side, count", [
    # one 30 um plate holds 2 * 30.15^2 = 1818.045 fF
    # sqrt(1000 / 2) - 0.15 = 22.2107, so 22.22 on the grid
    (1000.0, 22.22, 1),
    # ceil(40000 / 1818.045) = 23; sqrt(40000 / 23 / 2) - 0.15 = 29.3384
    (40000.0, 29.34, 23),
    (1818.045, 30.0, 1),
    # two plates of sqrt(1818.047 / 2 / 2) - 0.15 = 21.169
    (1818.047, 21.17, 2),
    # the least plate: 2 * 1.15^2 = 2.645 fF
    (2.645, 1.0, 1),
])
def test_mim_plates_by_hand(passive, target_ff, side, count):
    assert mim_plates(target_ff, passive) == (pytest.approx(side, abs=1e-9), count)
    assert passive.mim_ff(side, side) * count >= target_ff * (1 - 1e-9)


def test_mim_plate_side_formula(passive):
    assert math.ceil((math.sqrt(500) - 0.15) / 0.01) * 0.01 == pytest.approx(mim_plates(1000.0, passive)[0])
    assert math.ceil(40000 / 2 / 30.15 ** 2) == mim_plates(40000.0, passive)[1]


@pytest.mark.parametrize("target_ff", [2.59, 1.0])
def test_mim_below_the_least_plate_refused(passive, target_ff):
    # 2.59 fF: sqrt(1.295) - 0.15 = 0.988, 0.99 um on the grid
    with pytest.raises(CoreError, match="below the 1 um least plate"):
        mim_plates(target_ff, passive)


@pytest.mark.parametrize("target", [0.0, -1000.0, float("nan")])
def test_passive_target_not_positive_refused(passive, target):
    with pytest.raises(CoreError, match="capacitor target must be positive"):
        mim_plates(target, passive)
    with pytest.raises(CoreError, match="resistor target must be positive"):
        poly_length(target, 20.0, passive)


def test_poly_length_by_hand(passive):
    # 50 ohm * (20 - 0.056) um / 48.2 ohm/sq = 20.6888 um
    assert poly_length(50.0, 20.0, passive) == pytest.approx(20.69, abs=1e-9)
    # 1000 ohm * (1 - 0.056) / 48.2 = 19.5851 um
    assert poly_length(1000.0, 1.0, passive) == pytest.approx(19.59, abs=1e-9)


def test_passive_facts_against_ngspice(passive, tmp_path):
    # the capacitor's current at 1 MHz and the resistor's at 1 V DC
    deck = "\n".join([
        "passive facts", *ngspice.model_lines("tt"),
        "vcap c 0 dc 0 ac 1", "xcap c 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=10",
        "vres r 0 1", "xres r 0 sky130_fd_pr__res_generic_po w=2 l=10",
        ".control", "op", "let poly_ohm = -1 / i(vres)", "print poly_ohm",
        "ac lin 1 1e6 1e6", "let mim_ff = mag(i(vcap)) / (2 * pi * 1e6) * 1e15", "print mim_ff",
        ".endc", ".end", ""])
    figures = ngspice.values(ngspice.run(deck, tmp_path), ["poly_ohm", "mim_ff"])
    assert figures["mim_ff"] == pytest.approx(passive.mim_ff(20, 10), rel=0.005)
    assert figures["poly_ohm"] == pytest.approx(passive.poly_ohm(2, 10), rel=0.005)
    # 2 * 20.15 * 10.15 = 409.045 fF; 48.2 * 10 / 1.944 = 247.94 ohm
    assert passive.mim_ff(20, 10) == pytest.approx(409.045, rel=1e-9)
    assert passive.poly_ohm(2, 10) == pytest.approx(247.942, rel=1e-5)


PASSIVE_FILES = ("parameters_cap_nom.spice", "parameters_res_nom.spice", "models_resistors.spice")


def passive_copy(folder):
    source = kit_root() / "libs.tech" / "combined" / "continuous"
    for name in PASSIVE_FILES:
        (folder / name).write_text((source / name).read_text())
    return folder


def test_passive_copy_reads_as_the_kit(passive, tmp_path):
    assert read_passive_facts(passive_copy(tmp_path)) == passive


def test_missing_passive_folder_refused(tmp_path):
    with pytest.raises(KitError, match="kit model file not found"):
        read_passive_facts(tmp_path / "absent")


@pytest.mark.parametrize("name", PASSIVE_FILES)
def test_missing_passive_file_refused(tmp_path, name):
    (passive_copy(tmp_path) / name).unlink()
    with pytest.raises(KitError, match=f"kit model file not found: .*{name}"):
        read_passive_facts(tmp_path)


@pytest.mark.parametrize("name, old, new, message", [
    ("parameters_cap_nom.spice", "sw_cap_mim_ca = {2e-15", "sw_cap_mim_ca = {two", "could not read sw_cap_mim_ca"),
    ("parameters_cap_nom.spice", "sw_cap_mim_dw = {1.5e-07", "sw_cap_mim_dw = {1..5e-07",
     "could not read sw_cap_mim_dw"),
    ("parameters_res_nom.spice", ".param sw_rp1 = {48.2+corner_factor*0.0}", "", "could not read sw_rp1"),
    ("models_resistors.spice", "+ poly_dw = -0.056u", "+ poly_dw = -0.056", "could not read poly_dw"),
    ("parameters_res_nom.spice", "sw_rp1 = {48.2", "sw_rp1 = {4.82", "out of range"),
    ("parameters_cap_nom.spice", "sw_cap_mim_ca = {2e-15", "sw_cap_mim_ca = {2e-12", "out of range"),
])
def test_garbled_passive_file_refused(tmp_path, name, old, new, message):
    path = passive_copy(tmp_path) / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))
    with pytest.raises(KitError, match=message):
        read_passive_facts(tmp_path)


# Kit settings for ngspice

def test_kit_settings_carry_ngbehavior():
    assert any(line.startswith("set ngbehavior=") for line in ngspice.kit_settings())


def fake_kit(root, spinit):
    folder = root / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    if spinit is not None:
        (folder / "spinit").write_text(spinit)
    return root


@pytest.mark.parametrize("spinit, message", [
    (None, "the kit's ngspice settings are missing"),
    ("set ng_nomodcheck\n", "no ngbehavior setting"),
    ("* set ngbehavior=hsa\nset ng_nomodcheck\n", "no ngbehavior setting"),
    ("", "no ngbehavior setting"),
])
def test_kit_without_settings_refused(tmp_path, monkeypatch, spinit, message):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, spinit)))
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.kit_settings()


def test_fake_kit_settings_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "* settings\nset ngbehavior=hsa\n\nset ng_nomodcheck\n")))
    assert ngspice.kit_settings() == ["set ngbehavior=hsa", "set ng_nomodcheck"]


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="kit 'nokit' is not installed"):
        kit_root("nokit")


# drain feed and terminations

@pytest.mark.parametrize("feed", [{"kind": "fixed"}, {"kind": "servo", "target_v": 0.75},
                                  {"kind": "tracking", "target_v": 0.8}])
def test_feed_read_back(data, feed):
    from railda.core import core_record
    core = read_core({**data, "feed": feed})
    assert core.feed == feed["kind"]
    assert core_record(core)["feed"] == feed


@pytest.mark.parametrize("feed, message", [
    ({"kind": "servo"}, "missing key feed.target_v"),
    ({"kind": "fixed", "target_v": 0.7}, "unknown key feed.target_v"),
    ({"kind": "loop", "target_v": 0.7}, "feed.kind must be one of fixed, tracking, servo"),
    ({"kind": "servo", "target_v": "high"}, "feed.target_v must be a number"),
    ({"kind": "tracking", "target_v": 0.0}, "feed.target_v must be positive"),
    ("servo", "feed must be a mapping"),
])
def test_garbled_feed_refused(data, feed, message):
    with pytest.raises(CoreError, match=message):
        read_core({**data, "feed": feed})


@pytest.mark.parametrize("key, value, message", [
    ("terminations.gate_ohm", 0.0, "terminations.gate_ohm must be positive"),
    ("terminations.drain_ohm", "44", "terminations.drain_ohm must be a number"),
])
def test_garbled_termination_refused(data, key, value, message):
    with pytest.raises(CoreError, match=message):
        read_core(changed(data, key, value))


def test_high_poly_length_hand_calculation(passive):
    from railda.core import high_poly_length
    # heads 2 x 188.2 / (0.944 + 1.41) = 159.90 ohm; (50000 - 159.90) x 0.944 / 2000 + 0.0592 = 23.584 um
    assert high_poly_length(50e3, passive) == pytest.approx(23.58, abs=0.01)
    assert passive.high_poly_ohm(1.0, 23.58) == pytest.approx(50e3, rel=5e-4)
    with pytest.raises(CoreError, match="heads"):
        high_poly_length(150.0, passive)


def test_feed_resistor_length_against_ngspice(tmp_path, passive):
    # 60 kohm of res_high_po 0.35 um wide, the servo's sense resistor. The model narrows a strip
    # under 0.69 um to 0.35 - 0.001 - 0.0672 x 0.34 = 0.3262 um: head 345.8 / 0.4820 = 717.5 ohm,
    # body 325.0 ohm/sq over (l + 0.247) / 0.3262, so l = 59.25 um; against the kit's model at tt
    from railda.core import high_po_length

    length = high_po_length(60e3, passive)
    assert length == pytest.approx(59.25, abs=0.005)
    assert passive.high_po_ohm(0.35, length) == pytest.approx(60e3, rel=1e-4)
    deck = "\n".join(["high_po strip", *ngspice.model_lines("tt"), "v1 a 0 1",
                      f"x1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l={length:g}", ".control", "op",
                      "let ohm = -1/i(v1)", "print ohm", ".endc", ".end", ""])
    ohm = ngspice.values(ngspice.run(deck, tmp_path, "strip"), ["ohm"])["ohm"]
    assert ohm == pytest.approx(60e3, rel=0.01)
    with pytest.raises(CoreError, match="head and its effective length"):
        high_po_length(300.0, passive)


def test_high_poly_against_ngspice(tmp_path, passive):
    deck = "\n".join(["xhigh_po strip", *ngspice.model_lines("tt"), "v1 a 0 1",
                      "x1 a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=23.58", ".control", "op",
                      "let ohm = -1/i(v1)", "print ohm", ".endc", ".end", ""])
    ohm = ngspice.values(ngspice.run(deck, tmp_path, "strip"), ["ohm"])["ohm"]
    assert ohm == pytest.approx(passive.high_poly_ohm(1.0, 23.58), rel=0.01)


def _netlist(data, feed, passive):
    from railda.core import core_netlist
    return core_netlist(read_core({**data, "feed": feed}), [50.0, 40.0, 400.0], [800.0, 600.0, 990.0],
                        passive)[0]


def test_servo_feed_senses_every_drain(data, passive):
    text = _netlist(data, {"kind": "servo", "target_v": 0.75}, passive)
    for index in (1, 2, 3):
        assert re.search(rf"^xsense{index} d{index} sense VSS sky130_fd_pr__res_high_po w=0.35 ", text, re.M)
    assert "xmirror" not in text and "xsink" not in text
    assert re.search(r"^xfeed_target vp target ", text, re.M)


def test_tracking_feed_replicates_a_section(data, passive):
    text = _netlist(data, {"kind": "tracking", "target_v": 0.8}, passive)
    core = read_core(data)
    assert re.search(r"^xsource_replica replica_d vp VDD VDD sky130_fd_pr__pfet_01v8 w=10 ", text, re.M)
    # 3 sections x 40 source fingers x 44 ohm = 5280 ohm of generic poly, 1 um wide
    length = float(re.search(r"^xtermination_replica VDD replica_d \S+ w=1 l=(\S+)", text, re.M).group(1))
    assert passive.poly_ohm(1.0, length) == pytest.approx(3 * core.source.fingers * core.drain_termination_ohm,
                                                          rel=1e-3)


@pytest.mark.parametrize("feed", [{"kind": "servo", "target_v": 0.75}, {"kind": "tracking", "target_v": 0.6}])
def test_feed_target_divider_gives_half_the_target(data, passive, feed):
    # the pair sits at half the held level: 0.375 V and 0.3 V out of 1.2 V
    text = _netlist(data, feed, passive)
    ohm = {}
    for name in ("target_top", "target_bottom"):
        match = re.search(rf"^x{name} \S+ \S+ VSS sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text, re.M)
        assert match, f"no {name} in the netlist"
        ohm[name] = passive.high_po_ohm(float(match.group(1)), float(match.group(2)))
    assert re.search(r"^xtarget_top VDD target ", text, re.M) and re.search(r"^xtarget_bottom target VSS ", text, re.M)
    level = 1.2 * ohm["target_bottom"] / (ohm["target_top"] + ohm["target_bottom"])
    assert level == pytest.approx(feed["target_v"] / 2, abs=1e-3)


@pytest.mark.parametrize("feed", [{"kind": "fixed"}, {"kind": "servo", "target_v": 0.75}])
def test_cells_and_sources_numbered_from_one(data, passive, feed):
    # the benches probe xcell1 to xcell3 and xsource1 to xsource3 on the nodes of their own section
    text = _netlist(data, feed, passive)
    cells = re.findall(r"^xcell(\d+) d(\d+) g(\d+) VSS VSS ", text, re.M)
    sources = re.findall(r"^xsource(\d+) d(\d+) vp VDD VDD ", text, re.M)
    assert cells == [(str(index),) * 3 for index in (1, 2, 3)]
    assert sources == [(str(index),) * 2 for index in (1, 2, 3)]


def test_feed_target_above_supply_refused(data, passive):
    with pytest.raises(CoreError, match="must lie between 0 and the 1.2 V supply"):
        _netlist(data, {"kind": "servo", "target_v": 1.3}, passive)


def _termination_width(text):
    match = re.search(r"^xdrain_termination VDD dt sky130_fd_pr__res_generic_po w=(\S+) l=(\S+)$", text, re.M)
    assert match, "no drain termination in the netlist"
    return float(match.group(1)), float(match.group(2))


def test_drain_termination_drawn_for_the_cells_current(data, passive):
    # 3 cells x 500 uA x 20 / 2 fingers = 15 mA at 0.5 mA per um: 30 um of generic poly
    generic = changed(data, "terminations.kind", "generic")
    width, length = _termination_width(_netlist(generic, data["feed"], passive))
    assert width == 30.0
    assert passive.poly_ohm(width, length) == pytest.approx(read_core(data).drain_termination_ohm, rel=1e-3)


@pytest.mark.parametrize("reference_ua, width", [(10.0, 2.0), (33.3, 2.0), (33.4, 3.0), (60.0, 4.0)])
def test_drain_termination_width_edges(data, passive, reference_ua, width):
    # 3 cells x 10 x reference: 0.3 mA takes the 2 um floor, 0.999 mA needs 2 um, 1.002 mA 3 um, 1.8 mA 4 um
    generic = changed(changed(data, "terminations.kind", "generic"), "reference_current_ua", reference_ua)
    text = _netlist(generic, data["feed"], passive)
    assert _termination_width(text)[0] == width


@pytest.mark.parametrize("reference_ua, strips", [(477.0, 5), (478.0, 6)])
def test_drain_termination_strip_edges(data, passive, reference_ua, strips):
    # 5 strips of 5.73 um carry 14.325 mA at 0.5 mA per um: 14.31 mA fits, 14.34 mA needs a sixth
    high = changed(changed(data, "terminations.kind", "high"), "reference_current_ua", reference_ua)
    text = _netlist(high, data["feed"], passive)
    count = re.search(r"^xdrain_termination VDD dt VSS sky130_fd_pr__res_high_po w=5.73 l=\S+(?: m=(\d+))?$", text, re.M)
    assert count and int(count.group(1) or 1) == strips


# Termination types

@pytest.mark.parametrize("kind", ["high", "xhigh"])
def test_termination_strips_by_hand(passive, kind):
    from railda.core import LEAST_STRIP_UM, termination_strips
    for target, least in ((34.0, 1), (44.0, 6)):
        width, length, count = termination_strips(kind, target, least, passive)
        assert width == 5.73 and count >= least and length >= LEAST_STRIP_UM
        strip = passive.high_po_ohm(width, length) if kind == "high" else passive.high_poly_ohm(width, length)
        # the 0.01 um grid is 3.5 ohm of a 5.73 um extra-high strip
        assert strip / count == pytest.approx(target, rel=5e-3)


def test_high_poly_strip_hand_calculation(passive):
    # 34 ohm in res_high_po 5.73 um wide: head 345.83 / 5.8848 = 58.77 ohm, body 325 / 5.729 =
    # 56.73 ohm per um on l + 0.247; three strips of 102 ohm are 0.516 um long, below 1 um, so
    # four of 136 ohm, (136 - 58.77) / 56.73 - 0.247 = 1.114 um
    from railda.core import termination_strips
    assert termination_strips("high", 34.0, 1, passive) == (5.73, 1.11, 4)


@pytest.mark.parametrize("kind", ["generic", "high", "xhigh"])
def test_terminations_against_ngspice(data, passive, tmp_path, kind):
    # the emitted termination lines, each alone at tt, give their ohms within 1%
    text = _netlist({**data, "terminations": {**data["terminations"], "kind": kind}}, data["feed"], passive)
    core = read_core(data)
    for name, ohm in (("xgate_termination", core.gate_termination_ohm), ("xdrain_termination", core.drain_termination_ohm)):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        words = line.split()
        words[1:3] = ["a", "0"]
        if kind != "generic":
            assert words[3] == "VSS"
            words[3] = "0"
        deck = "\n".join([f"{kind} termination", *ngspice.model_lines("tt"), "vsense a 0 0.1", " ".join(words),
                          ".control", "op", "let ohm = -0.1 / i(vsense)", "print ohm", ".endc", ".end", ""])
        measured = ngspice.values(ngspice.run(deck, tmp_path / name, "resistor"), ["ohm"])["ohm"]
        assert measured == pytest.approx(ohm, rel=0.01), (name, line)


def test_drain_termination_strips_carry_the_current(data, passive):
    # 15 mA at 0.5 mA per um of width: 6 strips of 5.73 um
    text = _netlist({**data, "terminations": {**data["terminations"], "kind": "high"}}, data["feed"], passive)
    assert re.search(r"^xdrain_termination VDD dt VSS sky130_fd_pr__res_high_po w=5.73 l=\S+ m=6$", text, re.M)


@pytest.mark.parametrize("kind", ["diffusion", None, 1])
def test_unknown_termination_kind_refused(data, kind):
    with pytest.raises(CoreError, match="terminations.kind must be one of generic, high, xhigh"):
        read_core(changed(data, "terminations.kind", kind))


# The complementary cell and the drain termination's return

COMPLEMENTARY = {"kind": "complementary", "coupling_pf": 1.1, "bias_ohm": 200e3}
SERVO = {"kind": "servo", "target_v": 0.6}


def complementary(data, **changes):
    data = copy.deepcopy(data)
    data["cell_form"] = {**COMPLEMENTARY, **changes}
    data["feed"] = dict(SERVO)
    data["terminations"] = {**data["terminations"], "drain_return": "coupled", "drain_return_pf": 80.0}
    return data


def test_complementary_cell_read_back(data):
    core = read_core(complementary(data))
    assert (core.cell_form, core.coupling_pf, core.source_bias_ohm) == ("complementary", 1.1, 200e3)
    assert (core.drain_return, core.drain_return_pf) == ("coupled", 80.0)
    assert read_core(core_record(core)) == core
    assert read_core(yaml.safe_load(yaml.safe_dump(core_record(core)))) == core


@pytest.mark.parametrize("key, value, fails", [
    ("coupling_pf", 0.199, True), ("coupling_pf", 0.2, False), ("coupling_pf", 2.0, False),
    ("coupling_pf", 2.001, True), ("bias_ohm", 99999.0, True), ("bias_ohm", 100e3, False),
    ("bias_ohm", 2e6, False), ("bias_ohm", 2.001e6, True),
])
def test_complementary_limits(data, key, value, fails):
    case = complementary(data, **{key: value})
    if fails:
        with pytest.raises(CoreError, match=re.escape(f"cell_form.{key} = {value:g} lies outside")):
            read_core(case)
    else:
        assert read_core(case).cell_form == "complementary"


@pytest.mark.parametrize("form, message", [
    ({"kind": "folded"}, "cell_form.kind must be one of plain, complementary, got 'folded'"),
    ({"kind": "complementary", "bias_ohm": 200e3}, "missing key cell_form.coupling_pf"),
    ({"kind": "complementary", "coupling_pf": 1.1}, "missing key cell_form.bias_ohm"),
    ({"kind": "complementary", "coupling_pf": "1.1", "bias_ohm": 200e3}, "cell_form.coupling_pf must be a number"),
    ({"kind": "plain", "coupling_pf": 1.1}, "unknown key cell_form.coupling_pf"),
    ("plain", "cell_form must be a mapping"),
])
def test_garbled_cell_form_refused(data, form, message):
    case = complementary(data)
    case["cell_form"] = form
    with pytest.raises(CoreError, match=message):
        read_core(case)


def test_complementary_cell_needs_the_servo_and_a_coupled_return(data):
    case = complementary(data)
    case["feed"] = {"kind": "fixed"}
    with pytest.raises(CoreError, match="complementary cell needs feed.kind servo"):
        read_core(case)
    case = complementary(data)
    case["terminations"] = {key: value for key, value in case["terminations"].items() if key != "drain_return_pf"}
    case["terminations"]["drain_return"] = "vdd"
    with pytest.raises(CoreError, match="complementary cell needs terminations.drain_return coupled"):
        read_core(case)


@pytest.mark.parametrize("value, fails", [(72.3, True), (72.4, False), (200.0, False), (200.1, True)])
def test_drain_return_limits(data, value, fails):
    # a tenth of 44 ohm at 0.5 GHz is 72.34 pF
    case = changed(data, "terminations.drain_return", "coupled")
    case = changed(case, "terminations.drain_return_pf", value)
    if fails:
        with pytest.raises(CoreError, match=f"terminations.drain_return_pf = {value:g} lies outside 72.3 to 200 pF"):
            read_core(case)
    else:
        assert read_core(case).drain_return_pf == value


@pytest.mark.parametrize("changes, message", [
    ({"drain_return": "ground"}, "terminations.drain_return must be one of vdd, coupled, got 'ground'"),
    ({"drain_return": "coupled"}, "missing key terminations.drain_return_pf"),
    ({"drain_return": "coupled", "drain_return_pf": "lots"}, "terminations.drain_return_pf must be a number"),
    ({"drain_return_pf": 80.0}, "unknown key terminations.drain_return_pf"),
])
def test_garbled_drain_return_refused(data, changes, message):
    case = copy.deepcopy(data)
    case["terminations"].update(changes)
    with pytest.raises(CoreError, match=message):
        read_core(case)


def test_missing_drain_return_named(data):
    with pytest.raises(CoreError, match="missing key terminations.drain_return$"):
        read_core(removed(data, "terminations.drain_return"))


def test_complementary_netlist(data, passive):
    from railda.core import core_netlist, high_po_length

    text = core_netlist(read_core(complementary(data)), [50.0, 40.0, 400.0], [800.0, 600.0, 990.0], passive)[0]
    length = high_po_length(200e3, passive)
    for index in (1, 2, 3):
        assert re.search(rf"^xsource{index} d{index} pg{index} VDD VDD sky130_fd_pr__pfet_01v8 ", text, re.M)
        assert re.search(rf"^xcoupling{index} pg{index} g{index} sky130_fd_pr__cap_mim_m3_1 ", text, re.M)
        assert re.search(rf"^xsource_bias{index} vp pg{index} VSS sky130_fd_pr__res_high_po w=0.35 l={length:g}$",
                         text, re.M)
    # the termination returns through the MIM, so it is drawn for no DC current
    assert re.search(r"^xdrain_termination dt_return dt sky130_fd_pr__res_generic_po w=2 ", text, re.M)
    assert re.search(r"^xdrain_return dt_return VDD sky130_fd_pr__cap_mim_m3_1 ", text, re.M)
    # 80 pF of return MIM, within a plate of the target
    plates = re.search(r"^xdrain_return .* w=(\S+) l=(\S+) m=(\d+)$", text, re.M)
    side, count = float(plates.group(1)), int(plates.group(3))
    assert passive.mim_ff(side, side) * count == pytest.approx(80e3, rel=0.02)


def test_plain_netlist_keeps_the_sources_on_vp(data, passive):
    text = _netlist(data, data["feed"], passive)
    assert re.search(r"^xsource1 d1 vp VDD VDD ", text, re.M)
    assert "xcoupling" not in text and "xsource_bias" not in text and "dt_return" not in text


# Capacitive division

DIVISION = {"series_pf": 1.2, "bias_ohm": 200e3}


def divided(data, form=None, **changes):
    data = copy.deepcopy(data)
    data["cell_form"] = {**(form or data["cell_form"]), "division": {**DIVISION, **changes}}
    return data


@pytest.mark.parametrize("form", ["plain", "complementary"])
def test_divided_cell_read_back(data, form):
    case = divided(complementary(data), COMPLEMENTARY) if form == "complementary" else divided(data)
    core = read_core(case)
    assert core.divided and (core.division_pf, core.division_bias_ohm) == (1.2, 200e3)
    assert core.cell_form == form
    assert read_core(yaml.safe_load(yaml.safe_dump(core_record(core)))) == core
    assert not read_core(data).divided and "division" not in core_record(read_core(data))["cell_form"]


@pytest.mark.parametrize("key, value, fails", [
    ("series_pf", 0.0999, True), ("series_pf", 0.1, False), ("series_pf", 5.0, False), ("series_pf", 5.001, True),
    ("bias_ohm", 99999.0, True), ("bias_ohm", 100e3, False), ("bias_ohm", 2e6, False), ("bias_ohm", 2.001e6, True),
])
def test_division_limits(data, key, value, fails):
    case = divided(data, **{key: value})
    if fails:
        with pytest.raises(CoreError, match=re.escape(f"cell_form.division.{key} = {value:g} lies outside")):
            read_core(case)
    else:
        assert getattr(read_core(case), {"series_pf": "division_pf", "bias_ohm": "division_bias_ohm"}[key]) == value


@pytest.mark.parametrize("division, message", [
    ({"bias_ohm": 200e3}, "missing key cell_form.division.series_pf"),
    ({"series_pf": 1.2}, "missing key cell_form.division.bias_ohm"),
    ({**DIVISION, "k": 0.7}, "unknown key cell_form.division.k"),
    ({**DIVISION, "series_pf": "1.2"}, "cell_form.division.series_pf must be a number"),
    ({**DIVISION, "bias_ohm": -200e3}, "cell_form.division.bias_ohm must be positive"),
    ("1.2 pF", "cell_form.division must be a mapping"),
    (None, "missing key cell_form.division"),
])
def test_garbled_division_refused(data, division, message):
    case = copy.deepcopy(data)
    case["cell_form"] = {"kind": "plain", "division": division}
    with pytest.raises(CoreError, match=message):
        read_core(case)


def test_divided_netlist(data, passive):
    from railda.core import core_netlist, high_po_length

    core = read_core(divided(data))
    text = core_netlist(core, [50.0, 40.0, 400.0], [800.0, 600.0, 990.0], passive)[0]
    length = high_po_length(200e3, passive)
    for index in (1, 2, 3):
        # the cell's gate behind the series MIM, held at vb; the gate-line node keeps its padding and diodes
        assert re.search(rf"^xcell{index} d{index} cg{index} VSS VSS sky130_fd_pr__nfet_01v8_lvt ", text, re.M)
        plates = re.search(rf"^xdivision{index} cg{index} g{index} sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$",
                           text, re.M)
        assert passive.mim_ff(float(plates.group(1)), float(plates.group(2))) == pytest.approx(1200.0, rel=0.01)
        assert re.search(rf"^xdivision_bias{index} vb cg{index} VSS sky130_fd_pr__res_high_po w=0.35 l={length:g}$",
                         text, re.M)
        assert re.search(rf"^xsource{index} d{index} vp VDD VDD ", text, re.M)
    assert not re.search(r"^xcell\d \S+ g\d ", text, re.M)


def test_divided_complementary_netlist_couples_its_sources_from_the_line(data, passive):
    from railda.core import core_netlist

    text = core_netlist(read_core(divided(complementary(data), COMPLEMENTARY)), [50.0, 40.0, 400.0],
                        [800.0, 600.0, 990.0], passive)[0]
    for index in (1, 2, 3):
        assert re.search(rf"^xcell{index} d{index} cg{index} ", text, re.M)
        assert re.search(rf"^xcoupling{index} pg{index} g{index} ", text, re.M)
        assert re.search(rf"^xdivision{index} cg{index} g{index} ", text, re.M)


# Taper

def test_taper_read_back_and_per_stage_cores(data):
    case = copy.deepcopy(data)
    case["taper"] = [16, 14, 18]
    core = read_core(case)
    assert core.taper == (16, 14, 18)
    assert read_core(yaml.safe_load(yaml.safe_dump(core_record(core)))) == core
    # sources scale with their cells from the recorded 20 + 40
    assert [stage.cell.fingers for stage in core.stages_of(3)] == [16, 14, 18]
    assert [stage.source.fingers for stage in core.stages_of(3)] == [32, 28, 36]
    assert [stage.cell_current_ma for stage in core.stages_of(3)] == pytest.approx([4.0, 3.5, 4.5])
    assert "taper" not in core_record(read_core(data))
    with pytest.raises(CoreError, match="a taper of 3 cells for 4 stages"):
        core.stages_of(4)


def test_taper_scales_the_coupling_and_the_division(data):
    case = divided(complementary(data), COMPLEMENTARY)
    case["taper"] = [10, 20, 15]
    stages = read_core(case).stages_of(3)
    assert [stage.coupling_pf for stage in stages] == pytest.approx([0.55, 1.1, 0.825])
    assert [stage.division_pf for stage in stages] == pytest.approx([0.6, 1.2, 0.9])


@pytest.mark.parametrize("taper, message", [
    ([16, 14], None), (20, "taper must list each stage's cell fingers"), ([16], "taper must list each stage"),
    ([16, 0, 18], r"taper\[1\] must be a whole number from 1"), ([16, 14.5, 18], r"taper\[1\] must be a whole"),
    ([16, 1, 18], r"replica.fingers = 2 exceeds taper\[1\]"),
])
def test_garbled_taper_refused(data, taper, message):
    case = copy.deepcopy(data)
    case["taper"] = taper
    if message is None:
        assert read_core(case).taper == (16, 14)
        return
    with pytest.raises(CoreError, match=message):
        read_core(case)


def test_taper_with_an_odd_source_refused(data):
    # 30 source fingers for 20 cell fingers: a 15-finger cell would need 22.5
    case = changed(data, "sources.fingers", 30)
    case["taper"] = [16, 15, 18]
    with pytest.raises(CoreError, match=r"taper\[1\] = 15 fingers gives 22.5 source fingers"):
        read_core(case)
    case["taper"] = [14, 14, 14]
    read_core(case)


def test_taper_refused_with_the_tracking_feed(data):
    case = copy.deepcopy(data)
    case["feed"] = {"kind": "tracking", "target_v": 0.6}
    case["taper"] = [16, 14, 18]
    with pytest.raises(CoreError, match="tracking feed's replica stands for equal sections"):
        read_core(case)


def test_tapered_netlist_and_a_taper_of_equal_cells(data, passive):
    from railda.core import core_netlist

    padding = ([50.0, 40.0, 400.0], [800.0, 600.0, 990.0])
    plain = core_netlist(read_core(data), *padding, passive)[0]
    case = copy.deepcopy(data)
    case["taper"] = [20, 20, 20]
    assert core_netlist(read_core(case), *padding, passive)[0] == plain
    case["taper"] = [16, 14, 18]
    text, parts = core_netlist(read_core(case), *padding, passive)
    for index, fingers in enumerate((16, 14, 18), 1):
        assert re.search(rf"^xcell{index} d{index} g{index} VSS VSS sky130_fd_pr__nfet_01v8_lvt w={fingers * 10} "
                         rf"l=0.18 nf={fingers} ", text, re.M)
        assert re.search(rf"^xsource{index} d{index} vp VDD VDD sky130_fd_pr__pfet_01v8 w={fingers * 20} l=0.18 "
                         rf"nf={2 * fingers} ", text, re.M)
    # the drain termination is drawn for the three cells' 4 + 3.5 + 4.5 mA
    assert parts["termination_current_ma"] == pytest.approx(12.0)
    assert "* Cells at 4, 3.5, 4.5 mA" in text
