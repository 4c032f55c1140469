import copy
import math
import re

import pytest
import yaml

from railda import corners, ngspice
from railda.bias import BiasError, bias_netlist, bias_record, read_bias, replica_mirror_fingers
from railda.design import HAND_BIAS, PLAIN_CORE
from railda.kit import read_passive_facts
from railda.primitives import HIGH_PO_WIDTHS_UM

from conftest import PLAIN_SIZED, ROOT, expect_figure, miss_mark

SIZED = PLAIN_SIZED


@pytest.fixture
def data():
    return {"bias": yaml.safe_load(SIZED.read_text())["bias"]}


def changed(data, key, value):
    data = copy.deepcopy(data)
    *tables, name = key.split(".")
    table = data
    for part in tables:
        table = table[part]
    table[name] = value
    return data


def removed(data, key):
    data = copy.deepcopy(data)
    *tables, name = key.split(".")
    table = data
    for part in tables:
        table = table[part]
    del table[name]
    return data


# Reading the decisions

def test_record_reads_back(data):
    assert bias_record(read_bias(data)) == data["bias"]
    assert read_bias(data) == HAND_BIAS


@pytest.mark.parametrize("key", ["bias", "bias.reference", "bias.resistor", "bias.mirror", "bias.startup",
                                 "bias.buffer", "bias.buffer.pass", "bias.buffer.pass.fingers",
                                 "bias.startup.pull_up_ohm", "bias.reference.pair_ratio"])
def test_missing_key_named(data, key):
    with pytest.raises(BiasError, match=f"missing key {re.escape(key)}$"):
        read_bias(removed(data, key))


@pytest.mark.parametrize("key, value, message", [
    ("bias.resistor.length_um", "long", "bias.resistor.length_um must be a number"),
    ("bias.resistor.length_um", -2.4, "bias.resistor.length_um must be positive"),
    ("bias.reference.pair_ratio", 4.5, "bias.reference.pair_ratio must be a whole number"),
    ("bias.buffer.sink_fingers", 0, "bias.buffer.sink_fingers must be a whole number"),
    ("bias.buffer.compensation_pf", None, "bias.buffer.compensation_pf must be a number"),
    ("bias.mirror.length_um", 0.34, "bias.mirror.length_um = 0.34 is below the 0.35 um"),
    ("bias.buffer.pass", [1, 2], "bias.buffer.pass must be a mapping"),
    ("bias.resistor.width_um", 5.74, "5.74 is not one of the widths"),
    ("bias.resistor.width_um", 5.72, "5.72 is not one of the widths"),
    ("bias.startup.width_um", 2.0, "is not a size that sky130_fd_pr__nfet_03v3_nvt has a model for"),
])
def test_garbled_key_named(data, key, value, message):
    with pytest.raises(BiasError, match=re.escape(message)):
        read_bias(changed(data, key, value))


def test_unknown_key_named(data):
    with pytest.raises(BiasError, match="unknown key bias.buffer.cascode"):
        read_bias(changed(data, "bias.buffer.cascode", True))
    with pytest.raises(BiasError, match="unknown key bias.clamp"):
        read_bias(changed(data, "bias.clamp", {}))


def test_kit_widths_of_the_resistor_accepted(data):
    for width in HIGH_PO_WIDTHS_UM:
        assert read_bias(changed(data, "bias.resistor.width_um", width)).resistor_width_um == width


# The netlist

def test_replica_branch_runs_at_the_reference_density():
    # 4 mirror fingers feed 1 reference finger, so the 2-finger replica takes 8
    assert replica_mirror_fingers(HAND_BIAS, PLAIN_CORE) == 8
    three = HAND_BIAS.__class__(**{**HAND_BIAS.__dict__, "reference_fingers": 3})
    with pytest.raises(BiasError, match="no whole number of mirror fingers"):
        replica_mirror_fingers(three, PLAIN_CORE)


def test_netlist_of_the_hand_bias():
    text = bias_netlist(HAND_BIAS, PLAIN_CORE, read_passive_facts())
    assert re.search(r"^\.subckt bias iref vb g1 g2 g3 VDD VSS$", text, re.M)
    # 250 uA: 500 uA into the 2-finger replica, over 2 fingers to 1
    assert "carries 250 uA at tt by design" in text
    assert re.search(r"^xreference ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0\.18 nf=1 ", text, re.M)
    assert re.search(r"^xpair pa ng rs VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0\.18 nf=4 ", text, re.M)
    assert re.search(r"^xresistor rs VSS VSS sky130_fd_pr__res_high_po w=5\.73 l=2\.4$", text, re.M)
    assert re.search(r"^xmirror_replica iref pa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0\.5 nf=8 ", text, re.M)
    assert re.search(r"^xstartup VDD su ng VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0\.5$", text, re.M)
    for index in (1, 2, 3):
        assert re.search(rf"^xsense{index} g{index} sensed VSS sky130_fd_pr__res_xhigh_po ", text, re.M)
    # every device is a kit device
    for line in text.splitlines():
        if line and line[0] not in "*.":
            assert line.startswith("x") and "sky130_fd_pr__" in line, line


def test_buffer_senses_vb_under_division():
    # divided gates sit at vb, so the buffer holds vb itself rather than the gate nodes' average
    import dataclasses

    core = dataclasses.replace(PLAIN_CORE, division_pf=1.2, division_bias_ohm=200e3)
    text = bias_netlist(HAND_BIAS, core, read_passive_facts())
    assert re.search(r"^\.subckt bias iref vb g1 g2 g3 VDD VSS$", text, re.M)
    for index in (1, 2, 3):
        assert re.search(rf"^xsense{index} vb sensed VSS sky130_fd_pr__res_xhigh_po ", text, re.M)
    assert not re.search(r"^x\S+ .*\bg[123]\b", text, re.M)


# Against hand calculations at tt

def _tt():
    return next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml") if corner.name == "tt")


def _reference_at_tt(tmp_path):
    facts = read_passive_facts()
    text = bias_netlist(HAND_BIAS, PLAIN_CORE, facts)
    lines = ["beta multiplier", *ngspice.model_lines("tt"), *text.splitlines(), "vdd VDD 0 1.2",
             "xbias iref vb vb vb vb VDD 0 bias", PLAIN_CORE.replica.instance("replica", "iref", "iref", "0", "0"),
             "vohm ohm 0 0.1", "xohm ohm 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.4",
             ".control", "set num_threads=1", "op",
             "let gm_ms = @m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3",
             "let id_ua = @m.xbias.xreference.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6",
             "let pair_ua = @m.xbias.xpair.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6",
             "let vgs_reference = v(xbias.ng)",
             "let vgs_pair = v(xbias.ng) - v(xbias.rs)",
             "let ohm = -0.1 / i(vohm)", "print gm_ms id_ua pair_ua vgs_reference vgs_pair ohm",
             ".endc", ".end", ""]
    names = ["gm_ms", "id_ua", "pair_ua", "vgs_reference", "vgs_pair", "ohm"]
    return ngspice.values(ngspice.run("\n".join(lines), tmp_path, "beta"), names)


def test_reference_current_against_its_loop(tmp_path):
    # The resistor carries the pair's current and drops the difference of the two gate-source
    # voltages: I = (Vgs1 - Vgs2) / R. A resistor read at twice its value misses by far more
    # than 5%. The PMOS mirror feeds the pair's branch some 16% more than the reference's,
    # because its diode sits at a higher source-drain voltage (doc/bias.rst).
    printed = _reference_at_tt(tmp_path)
    assert 1.05 < printed["pair_ua"] / printed["id_ua"] < 1.25
    hand_ua = (printed["vgs_reference"] - printed["vgs_pair"]) / printed["ohm"] * 1e6
    assert printed["pair_ua"] == pytest.approx(hand_ua, rel=0.05)
    assert printed["id_ua"] == pytest.approx(250, rel=0.1)


@miss_mark("miss:beta_multiplier_law")
def test_reference_current_against_the_beta_multiplier_law(tmp_path):
    # In strong inversion the pair of ratio K holds gm R = 2 (1 - 1/sqrt K) = 1 at K = 4.
    printed = _reference_at_tt(tmp_path)
    law = 2 * (1 - 1 / math.sqrt(HAND_BIAS.pair_ratio))
    product = printed["gm_ms"] * 1e-3 * printed["ohm"]
    expect_figure(abs(product / law - 1) <= 0.3, f"gm R = {product:.3f} against {law:.3f} of the square law")


def test_load_shift_against_gm_and_the_gate_levels(built, tmp_path):
    # The bias bench at tt, loaded at g1 and at g3 in turn, both signs. Each cell's current
    # changes by its gm times the change of its own gate node's level; the bench's figure is
    # the largest change of any one cell in any case, which a sum of the cells would hide.
    corner = _tt()
    bench = (ROOT / "benches" / "bias.sp").read_text().splitlines()
    probe = ["print v(g1) v(g2) v(g3)"] + [
        f"print @m.xcore.xcell{index}.msky130_fd_pr__nfet_01v8_lvt[{part}]" for index in (1, 2, 3) for part in ("id", "gm")]
    body = []
    for line in bench[1:]:
        body.append(line)
        if line.strip() == "op":
            body += probe
    deck = "\n".join([bench[0], *corners._header(corner, built["folder"]), *body, ""])
    text = ngspice.run(deck, tmp_path, "bias")

    def series(name):
        return [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)]

    levels = [series(f"v(g{index})") for index in (1, 2, 3)]
    currents = [series(f"@m.xcore.xcell{index}.msky130_fd_pr__nfet_01v8_lvt[id]") for index in (1, 2, 3)]
    gms = [series(f"@m.xcore.xcell{index}.msky130_fd_pr__nfet_01v8_lvt[gm]") for index in (1, 2, 3)]
    assert all(len(values) == 5 for values in levels + currents + gms)

    measured = [[abs(currents[cell][case] / currents[cell][0] - 1) * 100 for cell in range(3)]
                for case in range(1, 5)]
    hand = [[gms[cell][0] * abs(levels[cell][case] - levels[cell][0]) / currents[cell][0] * 100
             for cell in range(3)] for case in range(1, 5)]
    figure = ngspice.values(text, ["load_shift_pct"])["load_shift_pct"]
    # the unloaded currents pass through the deck as six-digit variables
    assert figure == pytest.approx(max(map(max, measured)), rel=1e-4)
    assert figure == pytest.approx(max(map(max, hand)), rel=0.25)

    # the load at g1 moves cell 1 most
    assert measured[0][0] > measured[0][1] > measured[0][2]
    # the worst case is not the last one, so the running maximum is exercised
    assert max(measured[3]) < figure


def _bias_deck(corner_name, built, keep_shunt):
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == corner_name)
    bench = (ROOT / "benches" / "bias.sp").read_text().splitlines()
    body = [line for line in bench[1:] if keep_shunt or not line.startswith(".option rshunt")]
    assert keep_shunt or len(body) == len(bench) - 2, "the bench has no rshunt line to leave out"
    return "\n".join([bench[0], *corners._header(corner, built["folder"]), *body, ""])


def test_bias_bench_solves_ss_cold_with_its_shunts(built, tmp_path):
    # 1 Tohm from each node is 1.2 pA at 1.2 V; the row's worst corner must solve with it
    text = ngspice.run(_bias_deck("ss_cold", built, keep_shunt=True), tmp_path, "bias")
    assert "change by 100 100 100" not in text
    figure = ngspice.values(text, ["load_shift_pct"])["load_shift_pct"]
    assert 2.0 < figure < 5.0


@miss_mark("miss:bias_load_shift_solve")
def test_bias_bench_solves_ss_cold_without_a_convergence_aid(built, tmp_path):
    # the bench's figure should not hang on the shunts: a study copy with rs_int = 0 on the six
    # diodes gives 3.48 % here without them
    text = ngspice.run(_bias_deck("ss_cold", built, keep_shunt=False), tmp_path, "bias")
    figure = ngspice.values(text, ["load_shift_pct"])["load_shift_pct"]
    expect_figure(figure < 5.0 and "change by 100 100 100" not in text,
                  f"load_shift_pct {figure} at ss_cold without the shunts")
