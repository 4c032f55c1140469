import re

import pytest
import yaml

from railda import corners, ngspice
from railda.design import read_sized
from railda.spiral import load_library

from conftest import PLAIN_SIZED, ROOT

BENCHES = sorted((ROOT / "benches").glob("*.sp"))
SIZED = PLAIN_SIZED


def test_benches_place_the_bias_cell():
    # no ideal reference current is left in a bench; the stated design value is the sized one
    _, core = read_sized(SIZED)
    assert [bench.stem for bench in BENCHES] == ["bias", "esdcap", "p1db", "sparam", "startup", "supply"]
    for bench in BENCHES:
        text = bench.read_text()
        assert not re.search(r"^i\w* VDD iref ", text, re.MULTILINE), bench.name
        assert re.search(r"^xbias \S+ vb g1 g2 g3 VDD 0 bias$", text, re.MULTILINE), bench.name
        found = re.findall(r"^\.param design_reference = ([0-9.]+)u$", text, re.MULTILINE)
        assert found == ([f"{core.reference_current_ua:g}"] if bench.stem in ("startup", "supply") else []), \
            bench.name


def test_benches_print_the_gate_line_current():
    for bench in BENCHES:
        if bench.stem != "startup":
            assert "print gate_dc_ua" in bench.read_text(), bench.name


def test_benches_begin_with_a_title():
    for bench in BENCHES:
        first = bench.read_text().splitlines()[0]
        assert first and not first.startswith(("*", ".")), bench.name


def test_esdcap_bench_against_the_sizing(built, tmp_path):
    # The bench at tt against the sizing's own coefficients at tt and the sized diodes. At tt the
    # n total lies about 8% above the p total, so 1% tells a swap as well as a factor of 2.
    data, _ = read_sized(SIZED)
    tt = built["facts"]["coefficients"]["tt"]
    expected = {kind: sum(tt[kind].capacitance(size["width_um"], size["length_um"])
                          for size in data["diodes"][kind]) for kind in ("n", "p")}
    assert expected["n"] > 1.05 * expected["p"]
    corner = ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")[0]
    lines = (ROOT / "benches" / "esdcap.sp").read_text().splitlines()
    deck = "\n".join([lines[0], *corners._header(corner, built["folder"]), *lines[1:], ""])
    printed = ngspice.values(ngspice.run(deck, tmp_path, "esdcap"), ["cap_n_ff", "cap_p_ff", "gate_bias_v"])
    assert printed["cap_n_ff"] == pytest.approx(expected["n"], rel=0.01)
    assert printed["cap_p_ff"] == pytest.approx(expected["p"], rel=0.01)


def test_sized_core_key_garbled_refused(tmp_path):
    from railda.design import DesignError
    data = yaml.safe_load(SIZED.read_text())
    data["sources"]["length_um"] = 0.1
    path = tmp_path / "bad.sized.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(DesignError, match="sources.length_um = 0.1 is below the 0.15 um"):
        read_sized(path)


def test_runs_carry_the_kit_settings(tmp_path):
    ngspice.run("settings\nv1 a 0 1\nr1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "settings")
    written = (tmp_path / ".spiceinit").read_text().splitlines()
    assert any(line.startswith("set ngbehavior=") for line in written)
    assert "set num_threads=1" in written


def test_garbled_values_table_refused(tmp_path):
    from railda.report import ReportError, read_values
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21_min,tt,seven,dB,schematic\n")
    with pytest.raises(ReportError, match="not a number"):
        read_values(path)
    path.write_text("name,value\ns21_min,7\n")
    with pytest.raises(ReportError, match="not a signoff values table"):
        read_values(path)
    with pytest.raises(ReportError, match="not found"):
        read_values(tmp_path / "absent.csv")


def test_drain_levels_hand_calculation():
    from railda.design import drain_levels
    # 3 x (5 - 1) mA = 12 mA through 44 ohm: 0.528 V; then 12 mA x 3 ohm, 8 mA x 4 ohm, 4 mA x 5 ohm
    levels = drain_levels(1.2, 44.0, [3.0, 4.0, 5.0, 6.0], [5.0] * 3, [1.0] * 3)
    assert levels == pytest.approx([1.2 - 0.528 - 0.036, 1.2 - 0.528 - 0.036 - 0.032,
                                    1.2 - 0.528 - 0.036 - 0.032 - 0.020])


def test_drain_levels_against_the_bench(built, tmp_path):
    # the bench's own currents through the kit's termination and the spirals at tt
    from railda.design import drain_levels
    from railda.kit import read_metal_resistors, read_passive_facts

    corner = ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")[0]
    printed, _ = corners.run_bench(corner, built["folder"], tmp_path, bench=ROOT / "benches" / "sparam.sp")
    data, _ = read_sized(SIZED)
    cards = read_metal_resistors("typ")
    spirals = [built["table"][name].series_ohm(cards, 27.0) for name in data["drain_spirals"]]
    resistor = next(part for part in built["parts"]["resistors"] if part["name"] == "drain_termination")
    termination = read_passive_facts().poly_ohm(resistor["width"], resistor["length"])
    levels = drain_levels(1.2, termination, spirals, [printed[f"cell{index}_ma"] for index in (1, 2, 3)],
                          [printed[f"source{index}_ma"] for index in (1, 2, 3)])
    assert levels == pytest.approx([printed[f"drain{index}_v"] for index in (1, 2, 3)], abs=2e-3)


def test_series_resistance_at_temperature_against_ngspice(tmp_path):
    from railda.design import spiral_table
    from railda.kit import read_metal_resistors

    table = spiral_table(load_library(ROOT / "designs" / "spirals.yaml"), 1.75e9)
    model = table["spiral_t3p5"]
    pi = tmp_path / "pi.spice"
    from railda.kit import read_capacitance_facts, read_metal_facts
    from railda.pimodel import write_pi_library
    write_pi_library(load_library(ROOT / "designs" / "spirals.yaml"), pi, read_metal_facts(),
                     read_capacitance_facts(), 1.75e9)
    corner = ngspice.Corner("ss_hot", "ss", 1.2, 125.0, "high", "high")
    deck = "\n".join(["spiral at 125 C", *ngspice.model_lines(*corner.models), f".include {pi}",
                      "vdrive a 0 0.01", "xcoil a 0 0 spiral_t3p5_pi", ".control", "option temp=125", "op",
                      "let ohm = -0.01 / i(vdrive)", "print ohm", ".endc", ".end", ""])
    ohm = ngspice.values(ngspice.run(deck, tmp_path, "coil"), ["ohm"])["ohm"]
    assert model.series_ohm(read_metal_resistors("high"), 125.0) == pytest.approx(ohm, rel=2e-3)


def _subcircuit_nodes(netlist, name):
    """Every node of the subcircuit's devices and ports, by name."""
    text = netlist.read_text()
    body = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.MULTILINE | re.DOTALL).group(1)
    nodes = set()
    for line in body.splitlines():
        words = line.split()
        if words and not line.startswith("*"):
            nodes.update(word for word in words if "=" not in word)
    return nodes


def test_startup_bench_holds_nodes_that_exist(built):
    # the held run starts these nodes at VDD; a renamed node would leave the reference unheld
    text = (ROOT / "benches" / "startup.sp").read_text()
    held = re.findall(r"v\(([\w.]+)\)=\{hold \* vdd\}", re.search(r"^\.ic (.*)$", text, re.MULTILINE).group(1))
    assert len(held) >= 6
    folder = built["folder"]
    cells = {"xbias": _subcircuit_nodes(folder / "bias.spice", "bias"),
             "xcore": _subcircuit_nodes(folder / "da_core.spice", "da_core")}
    for node in held:
        if "." in node:
            instance, inner = node.split(".")
            assert inner in cells[instance], node
        else:
            assert re.search(rf"^xcore .*\b{node}\b", text, re.MULTILINE), node


def test_startup_bench_reads_no_startup_device():
    # the share is read at ng from the reference and its mirror, so a netlist without the
    # start-up device still prints every figure
    text = (ROOT / "benches" / "startup.sp").read_text()
    control = text.split(".control", 1)[1]
    assert "xstartup" not in control
    assert control.count("tran ") == 4
    assert "alterparam hold = 1" in control
