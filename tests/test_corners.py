import numpy as np
import pytest
import skrf

from railda import cli, corners, linear
from railda.corners import ComparisonError, band_deviation
from railda.ngspice import NgspiceError

FREQUENCIES = np.array([0.4e9, 0.5e9, 1.5e9, 3.0e9, 3.1e9])
BAND = [0.5e9, 3.0e9]


def network(s21, s11, frequencies=FREQUENCIES):
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 1, 0] = np.asarray(s21) * np.exp(-1j * 2 * np.pi * frequencies * 100e-12)
    s[:, 0, 0] = s11
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50)


def offset(magnitude, db):
    return magnitude * 10 ** (np.asarray(db, dtype=float) / 20)


# Band deviation

def test_band_deviation_by_hand():
    # in band S21 doubles at 1.5 GHz: 20 log10(2) = 6.0206 dB; S11 quadruples at the 0.5 GHz
    # edge: 20 log10(4) = 12.0412 dB. Out of band both change tenfold, which is left out.
    bench = network([1.0] * 5, [0.1] * 5)
    model = network([10.0, 1.0, 2.0, 1.0, 1.0], [0.1, 0.4, 0.1, 0.1, 1.0])
    model.s[:, 1, 1] = 0.9
    model.s[:, 0, 1] = 0.5
    s21, s11 = band_deviation(model, bench, BAND)
    assert s21 == pytest.approx(6.0206, abs=1e-4)
    assert s11 == pytest.approx(12.0412, abs=1e-4)


@pytest.mark.parametrize("in_band_db", [
    [0.1, 0.25, -0.05], [0.25, 0.1, -0.05], [-0.05, 0.1, -0.25], [0.1, -0.05, 0.25],
])
@pytest.mark.parametrize("part", ["s21", "s11"])
def test_band_deviation_picks_the_largest(part, in_band_db):
    steps = [3.0, *in_band_db, -3.0]
    bench = network([2.0] * 5, [0.2] * 5)
    model = network(offset(2.0, steps) if part == "s21" else [2.0] * 5,
                    offset(0.2, steps) if part == "s11" else [0.2] * 5)
    deviations = dict(zip(["s21", "s11"], band_deviation(model, bench, BAND)))
    assert deviations[part] == pytest.approx(0.25, abs=1e-9)
    assert deviations["s11" if part == "s21" else "s21"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("frequencies", [
    np.array([0.4e9, 0.5e9, 1.501e9, 3.0e9, 3.1e9]),
    np.array([0.4e9, 0.5e9, 1.5e9, 3.0e9]),
])
def test_band_deviation_refuses_another_grid(frequencies):
    count = len(frequencies)
    with pytest.raises(ComparisonError, match="differ in frequency"):
        band_deviation(network([1.0] * count, [0.1] * count, frequencies), network([1.0] * 5, [0.1] * 5), BAND)


@pytest.mark.parametrize("band", [[1.0e9, 2.0e9], [0.45e9, 0.55e9], [3.2e9, 4.0e9]])
def test_band_deviation_refuses_a_band_of_one_point(band):
    with pytest.raises(ComparisonError, match="fewer than two frequencies inside the band"):
        band_deviation(network([1.0] * 5, [0.1] * 5), network([1.0] * 5, [0.1] * 5), band)


# Terminations

def coupled_z(count=4):
    # input 0 coupled to the gate end 2, output 3 to the drain start 1
    z = np.zeros((count, 4, 4), dtype=complex)
    z[:, 0, 0], z[:, 0, 2], z[:, 2, 0], z[:, 2, 2] = 10, 4, 4, 6
    z[:, 3, 3], z[:, 3, 1], z[:, 1, 3], z[:, 1, 1] = 20, 8, 8, 2
    return z


def test_terminate_by_hand():
    # input 10 - 4 * 4 / (6 + 50) = 9.714286; output 20 - 8 * 8 / (2 + 100) = 19.372549
    z = linear.terminate(coupled_z(), 50.0, 100.0)
    assert z[:, 0, 0] == pytest.approx(np.full(4, 10 - 16 / 56), rel=1e-12)
    assert z[:, 1, 1] == pytest.approx(np.full(4, 20 - 64 / 102), rel=1e-12)
    assert np.all(z[:, 0, 1] == 0) and np.all(z[:, 1, 0] == 0)

    z = linear.terminate(coupled_z(), np.full(4, 25 + 25j), 100.0)
    assert z[:, 0, 0] == pytest.approx(np.full(4, 10 - 16 / (31 + 25j)), rel=1e-12)


def test_complex_termination_equal_to_a_scalar():
    generator = np.random.default_rng(7)
    z = generator.normal(size=(6, 4, 4)) + 1j * generator.normal(size=(6, 4, 4)) + 60 * np.eye(4)
    scalar = linear.terminate(z, 50.0, 75.0)
    assert np.allclose(linear.terminate(z, np.full(6, 50 + 0j), np.full(6, 75 + 0j)), scalar, rtol=1e-12, atol=0)
    assert np.allclose(linear.terminate(z, np.full(6, 50.0), 75 + 0j), scalar, rtol=1e-12, atol=0)


@pytest.mark.parametrize("value", [
    0.0, -50.0, float("nan"), float("inf"), 50j, -1 + 50j,
    np.array([50, 50, np.nan, 50], dtype=complex), np.array([50, 0 + 5j, 50, 50]),
], ids=["zero", "negative", "nan", "inf", "reactance", "negative-real", "nan-in-array", "zero-real-in-array"])
@pytest.mark.parametrize("end", ["gate", "drain"])
def test_termination_without_positive_real_part_refused(end, value):
    ends = {"gate": 50.0, "drain": 50.0, end: value}
    with pytest.raises(linear.LinearModelError, match="positive real part"):
        linear.terminate(coupled_z(), ends["gate"], ends["drain"])


# Decision of compare-linear

def compare_linear(monkeypatch, tmp_path, deviations, pending="miss:linear_ff_hot  waits for the cold bench\n"):
    monkeypatch.setattr(corners, "compare", lambda *arguments, **options: dict(deviations))
    path = tmp_path / "pending"
    if pending is not None:
        path.write_text("# key  reason\n" + pending)
    return cli.main(["compare-linear", "--sized", str(tmp_path / "sized.yaml"), "--build", str(tmp_path / "build"),
                     "--work", str(tmp_path / "work"), "--pending", str(path)])


@pytest.mark.parametrize("s21, s11, code", [
    (0.3001, 0.1, 2), (0.2999, 0.1, 0), (0.3, 0.1, 0),
    (0.1, 1.0001, 2), (0.1, 0.9999, 0), (0.1, 1.0, 0),
    (0.3001, 1.0001, 2),
])
def test_limits_of_the_comparison(monkeypatch, tmp_path, capsys, s21, s11, code):
    assert compare_linear(monkeypatch, tmp_path, {"tt": (s21, s11)}) == code
    output = capsys.readouterr()
    state = "within" if code == 0 else "outside"
    assert f"tt: S21 {s21:.3f} dB, S11 {s11:.3f} dB from the sparam bench, {state}" in output.out
    if code:
        assert "linear model outside 0.3 dB on S21 or 1.0 dB on S11 at tt" in output.err


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_any_corner_outside_fails(monkeypatch, tmp_path, capsys, order):
    figures = {"tt": (0.1, 0.2), "ss_hot": (0.1, 1.2)}
    assert compare_linear(monkeypatch, tmp_path, {corner: figures[corner] for corner in order}) == 2
    error = capsys.readouterr().err
    assert error.strip().endswith("at ss_hot")


def test_listed_corner_passes(monkeypatch, tmp_path, capsys):
    deviations = {"tt": (0.1, 0.2), "ff_hot": (0.45, 0.2)}
    assert compare_linear(monkeypatch, tmp_path, deviations) == 0
    assert "ff_hot: S21 0.450 dB, S11 0.200 dB from the sparam bench, outside, listed as miss:linear_ff_hot" \
        in capsys.readouterr().out


def test_listing_of_another_corner_does_not_cover(monkeypatch, tmp_path, capsys):
    deviations = {"ff_hot": (0.1, 0.2), "ss_cold": (0.45, 0.2)}
    assert compare_linear(monkeypatch, tmp_path, deviations) == 2
    assert capsys.readouterr().err.strip().endswith("at ss_cold")


def test_missing_pending_list_fails(monkeypatch, tmp_path, capsys):
    assert compare_linear(monkeypatch, tmp_path, {"tt": (0.1, 0.2)}, pending=None) == 2
    assert "pending list not found" in capsys.readouterr().err


@pytest.mark.parametrize("error", [NgspiceError("ngspice is not on PATH"),
                                   ComparisonError("fewer than two frequencies inside the band")])
def test_comparison_that_cannot_run_fails(monkeypatch, tmp_path, capsys, error):
    def failing(*arguments, **options):
        raise error

    monkeypatch.setattr(corners, "compare", failing)
    (tmp_path / "pending").write_text("")
    assert cli.main(["compare-linear", "--pending", str(tmp_path / "pending"), "--work", str(tmp_path)]) == 2
    assert str(error) in capsys.readouterr().err


# Assembly of the measured parts

def _spiral(inductance_nh):
    from types import SimpleNamespace
    return SimpleNamespace(inductance_nh=inductance_nh, feedthrough_ff=10.0, oxide_ff=20.0,
                           substrate_ff=30.0, substrate_ohm=400.0)


def _assembled(monkeypatch, count=26, sources=True):
    """Parts numbered 1, 2, 3, ... in the deck's order, and the arguments the cascade receives."""
    frequencies = FREQUENCIES
    measured = [np.full(len(frequencies), number + 1.0, dtype=complex) for number in range(count)]
    data = {"gate_spirals": ["a", "b", "b", "a"], "drain_spirals": ["c", "c", "c", "c"]}
    table = {"a": _spiral(1.0), "b": _spiral(2.0), "c": _spiral(3.0)}
    resistance = {"a": 0.5, "b": 0.7, "c": 0.9}
    parts = {"padding": [{"name": name} for name in ("g1", "g2", "g3", "d1", "d2", "d3")]}
    captured = {}
    monkeypatch.setattr(corners.linear, "amplifier",
                        lambda *arguments: captured.setdefault("arguments", arguments))
    specification = type("Specification", (), {"z0_ohm": 50.0})()
    corners.cascade(measured, resistance, parts, data, table, specification, frequencies, sources=sources)
    return captured["arguments"]


def test_parts_reach_their_places_in_the_cascade(monkeypatch):
    # cells take parts 1 to 15 (y11, y21, y12, y22, source), the ladder 16 to 18, padding 19 to 24
    # (gate line first), the terminations 25 and 26
    _, z0, gate, drain, gate_shunt, drain_shunt, cells, gate_end, drain_start = _assembled(monkeypatch)
    assert z0 == 50.0
    assert [branch.inductance for branch in gate] == pytest.approx([1e-9, 2e-9, 2e-9, 1e-9])
    assert [branch.resistance for branch in gate] == [0.5, 0.7, 0.7, 0.5]
    assert [branch.resistance for branch in drain] == [0.9] * 4
    assert [shunt[0].real for shunt in gate_shunt] == [16 + 19, 17 + 20, 18 + 21]
    assert [shunt[0].real for shunt in drain_shunt] == [22, 23, 24]
    for index, cell in enumerate(cells):
        first = 5 * index
        assert cell[0].real.tolist() == [[first + 1, first + 3], [first + 2, first + 4 + first + 5]]
    assert gate_end[0] == pytest.approx(1 / 25) and drain_start[0] == pytest.approx(1 / 26)


def test_complementary_cells_take_no_source_part(monkeypatch):
    # the source is in each cell's y22: cells take parts 1 to 12, the ladder 13 to 15
    _, _, _, _, gate_shunt, _, cells, _, drain_start = _assembled(monkeypatch, 23, sources=False)
    for index, cell in enumerate(cells):
        first = 4 * index
        assert cell[0].real.tolist() == [[first + 1, first + 3], [first + 2, first + 4]]
    assert [shunt[0].real for shunt in gate_shunt] == [13 + 16, 14 + 17, 15 + 18]
    assert drain_start[0] == pytest.approx(1 / 23)
    with pytest.raises(ComparisonError, match="26 measured parts, expected 23"):
        _assembled(monkeypatch, 26, sources=False)


@pytest.mark.parametrize("count", [25, 27])
def test_parts_of_another_count_refused(monkeypatch, count):
    with pytest.raises(ComparisonError, match=f"{count} measured parts, expected 26"):
        _assembled(monkeypatch, count)


def test_design_with_half_sections_refused(tmp_path):
    # the parts deck measures no half section, so the comparison must not pretend to cover one
    import yaml

    from conftest import PLAIN_SIZED, ROOT
    data = yaml.safe_load(PLAIN_SIZED.read_text())
    data["specification"] = str(ROOT / "designs" / "da.yaml")
    data["line_ends"]["drain_port"] = {"kind": "m_derived", "m": 0.6}
    sized = tmp_path / "half.sized.yaml"
    sized.write_text(yaml.safe_dump(data))
    with pytest.raises(ComparisonError, match="no m-derived half sections, which drain_port carry"):
        corners.compare(sized, tmp_path / "build", tmp_path / "work")


def test_parts_deck_sweeps_the_model_s_grid(tmp_path):
    # every part is measured over the linear model's own grid, first to last frequency
    from railda.design import PLAIN_CORE
    from railda.ngspice import Corner

    bias = {**{f"gate{index}_v": 0.6 for index in (1, 2, 3)}, **{f"drain{index}_v": 0.7 for index in (1, 2, 3)},
            "mirror_v": 0.5}
    parts = {"padding": [{"count": 1, "side": 10.0}, {"count": 0, "side": 0.0}]}
    data = {"gate_spirals": ["spiral_t2p0"] * 4, "drain_spirals": ["spiral_t2p5"] * 4}
    corner = Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
    frequencies = np.linspace(0.2e9, 5e9, 25)
    deck, _ = corners.parts_deck(corner, tmp_path, PLAIN_CORE, parts, data, bias, frequencies)
    sweeps = [line.split() for line in deck.splitlines() if line.startswith("ac ")]
    assert len(sweeps) == 1 and sweeps[0][:3] == ["ac", "lin", "25"]
    assert [float(word) for word in sweeps[0][3:]] == [0.2e9, 5e9]


def test_parts_deck_holds_divided_gates_at_vb(tmp_path):
    # the divided cells' gates take the bench's vb through their resistors; without it the deck is refused
    import dataclasses

    from railda.design import PLAIN_CORE
    from railda.ngspice import Corner

    core = dataclasses.replace(PLAIN_CORE, division_pf=1.2, division_bias_ohm=200e3)
    bias = {**{f"gate{index}_v": 0.6 for index in (1, 2, 3)}, **{f"drain{index}_v": 0.7 for index in (1, 2, 3)},
            "mirror_v": 0.5}
    parts = {"padding": []}
    data = {"gate_spirals": ["spiral_t2p0"] * 4, "drain_spirals": ["spiral_t2p5"] * 4}
    corner = Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
    with pytest.raises(ComparisonError, match="printed no vb_v"):
        corners.parts_deck(corner, tmp_path, core, parts, data, bias)
    deck, _ = corners.parts_deck(corner, tmp_path, core, parts, data, {**bias, "vb_v": 0.59})
    for index in (1, 2, 3):
        for side in "ab":
            assert f"\nvb{side}{index} b{side}{index} 0 0.59\n" in deck
            assert f"\nxdivision_bias{side}{index} b{side}{index} cg{side}{index} 0 " in deck
            assert f"\nxdivision{side}{index} cg{side}{index} g{side}{index} sky130_fd_pr__cap_mim_m3_1 " in deck
