"""The servo's own check: the operating point against a start-up from 0 V, and the sources' share."""

import numpy as np
import pytest

from railda import cli, servocheck
from railda.servocheck import NODES, ServoError, State, bench_state, compare, end_state

from conftest import PLAIN_SIZED, ROOT


def state(offset=0.0, shares=(1.0, 1.0, 1.0)):
    levels = {"drain1_v": 0.60, "drain2_v": 0.60, "drain3_v": 0.60, "mirror_v": 0.12}
    return State({name: value + offset for name, value in levels.items()}, shares)


START = {"drain1_v": 0.60, "drain2_v": 0.60, "drain3_v": 0.60, "mirror_v": 0.12}


@pytest.mark.parametrize("offset, fails", [(0.049, False), (0.051, True), (-0.049, False), (-0.051, True)])
def test_tolerance_edges(offset, fails):
    problems, apart = compare(state(offset), START, complementary=True)
    assert apart == pytest.approx(abs(offset))
    assert bool(problems) == fails


def test_worst_node_named_in_either_order():
    one = State({**START, "drain1_v": 0.70, "drain3_v": 0.66}, (1.0, 1.0, 1.0))
    other = State({**START, "drain1_v": 0.66, "drain3_v": 0.70}, (1.0, 1.0, 1.0))
    assert "drain1_v is 0.700 V" in compare(one, START, True)[0][0]
    assert "drain3_v is 0.700 V" in compare(other, START, True)[0][0]


@pytest.mark.parametrize("shares, message", [
    ((0.49, 1.0, 0.8), "source 1 carries 0.49"), ((1.0, 0.8, 0.49), "source 3 carries 0.49")])
def test_source_under_half_its_cell_flagged_in_the_complementary_cell(shares, message):
    problems, _ = compare(state(shares=shares), START, complementary=True)
    assert problems == [f"{message} of its cell's current, under 0.5"]
    # the plain cell's source carries a share by design, so no share is judged
    assert compare(state(shares=shares), START, complementary=False)[0] == []
    assert compare(state(shares=(0.5, 0.5, 0.5)), START, complementary=True)[0] == []


def tail(values, points=40, spread=0.0):
    time = np.linspace(0, 30e-6, 400)
    nodes = np.tile(np.array(values, dtype=float), (len(time), 1))
    nodes[-points:, 0] += np.linspace(0, spread, points)
    return time, nodes


def test_end_state_is_the_tail_median():
    time, nodes = tail([0.6, 0.6, 0.6, 0.12])
    # a lone last point off by 45 mV, as the kit diodes' internal node gave, is left out
    nodes[-1, 0] += 0.045
    found = end_state("tt", time, nodes)
    assert list(found) == list(NODES)
    assert found["drain1_v"] == pytest.approx(0.6)


def test_start_up_not_settled_refused():
    time, nodes = tail([0.6, 0.6, 0.6, 0.12], points=60, spread=0.01)
    with pytest.raises(ServoError, match="has not settled at 30 us"):
        end_state("tt", time, nodes)


def test_too_few_points_refused():
    with pytest.raises(ServoError, match="too few points"):
        end_state("tt", np.array([0.0, 30e-6]), np.zeros((2, 4)))


def stepped(step_v, points=40):
    # half the tail's points raised by step_v, so the 5th to 95th percentile spread is step_v
    time, nodes = tail([0.6, 0.6, 0.6, 0.12])
    nodes[-points // 2:, 2] += step_v
    return time, nodes


@pytest.mark.parametrize("step_v, settled", [(0.0019, True), (0.0021, False)])
def test_settling_limit_edges(step_v, settled):
    time, nodes = stepped(step_v)
    assert (time >= time[-1] - 3e-6).sum() == 40
    if settled:
        assert end_state("tt", time, nodes)["drain3_v"] == pytest.approx(0.6 + step_v / 2)
    else:
        with pytest.raises(ServoError, match="spreads 2.1 mV"):
            end_state("tt", time, nodes)


def tail_of(points):
    # the run to 26 us, then `points` points from 27.5 us to its end at 30 us
    time = np.r_[np.linspace(0, 26e-6, 100), np.linspace(27.5e-6, 30e-6, points)]
    return time, np.tile([0.6, 0.6, 0.6, 0.12], (len(time), 1))


@pytest.mark.parametrize("points, enough", [(9, False), (10, True)])
def test_tail_point_floor_edges(points, enough):
    time, nodes = tail_of(points)
    if enough:
        assert end_state("tt", time, nodes)["mirror_v"] == pytest.approx(0.12)
    else:
        with pytest.raises(ServoError, match="too few points"):
            end_state("tt", time, nodes)


def test_tail_is_measured_from_the_last_point():
    # the last step is 1 us long; three points 50 mV off between 26 and 27 us lie outside the
    # tail, though within 3 us of the point before the last
    time = np.r_[np.linspace(0, 25e-6, 100), 26.2e-6, 26.5e-6, 26.8e-6, np.linspace(27.2e-6, 29e-6, 30), 30e-6]
    nodes = np.tile([0.6, 0.6, 0.6, 0.12], (len(time), 1))
    nodes[100:103, 1] += 0.05
    assert end_state("tt", time, nodes)["drain2_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("column, label", [(2, "drain3_v"), (0, "drain1_v")])
def test_start_up_with_a_value_not_a_number_refused(column, label):
    # a drain at nan over the last 60 of 400 points
    time, nodes = tail([0.6, 0.6, 0.6, 0.12])
    nodes[-60:, column] = np.nan
    with pytest.raises(ServoError, match=f"not finite numbers in {label}$"):
        end_state("tt", time, nodes)


def test_start_up_with_an_infinite_time_refused():
    time, nodes = tail([0.6, 0.6, 0.6, 0.12])
    time[-1] = np.inf
    with pytest.raises(ServoError, match="not finite numbers in time$"):
        end_state("tt", time, nodes)


@pytest.mark.parametrize("end_s", [5e-6, 29.9e-6])
def test_start_up_that_stopped_early_refused(end_s):
    time = np.linspace(0, end_s, 400)
    nodes = np.tile([0.6, 0.6, 0.6, 0.12], (len(time), 1))
    with pytest.raises(ServoError, match="short of the run's 30 us"):
        end_state("tt", time, nodes)


@pytest.mark.parametrize("time, nodes", [(np.zeros(0), np.zeros((0, 4))), (np.linspace(0, 30e-6, 40), np.zeros((40, 3))),
                                         (np.linspace(0, 30e-6, 40), np.zeros(40))],
                         ids=["empty", "three_nodes", "one_column"])
def test_garbled_start_up_table_refused(time, nodes):
    with pytest.raises(ServoError, match="not a time column and 4 node columns"):
        end_state("tt", time, nodes)


def test_bench_log_missing_or_short_refused(tmp_path):
    with pytest.raises(ServoError, match="sparam log not found"):
        bench_state(tmp_path / "absent.log")
    log = tmp_path / "run.log"
    log.write_text("drain1_v = 0.6\ndrain2_v = 0.6\n")
    with pytest.raises(ServoError, match="no value for drain3_v"):
        bench_state(log)


def test_bench_log_read(tmp_path):
    log = tmp_path / "run.log"
    lines = [f"{name} = 0.6" for name in NODES] + [f"cell{index}_ma = 4.0" for index in (1, 2, 3)]
    lines += [f"source{index}_ma = {value}" for index, value in zip((1, 2, 3), (4.0, 2.0, 1.0))]
    log.write_text("\n".join(lines) + "\n")
    assert bench_state(log).shares == pytest.approx((1.0, 0.5, 0.25))


def test_design_without_a_servo_judges_nothing(capsys):
    assert cli.main(["check-servo", "--sized", str(PLAIN_SIZED)]) == 0
    assert "places no servo" in capsys.readouterr().out


def test_servo_operating_point_against_its_start_up(tmp_path):
    # The default design with its sources' gate on the servo at 0.85 V: the sparam bench's
    # operating point and our start-up from 0 V at tt.
    import yaml

    from railda import corners, design, ngspice

    data = yaml.safe_load(PLAIN_SIZED.read_text())
    data["feed"] = {"kind": "servo", "target_v": 0.85}
    sized = tmp_path / "servo.sized.yaml"
    sized.write_text(yaml.safe_dump(data))
    build = tmp_path / "build"
    design.build(sized, build)
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == "tt")
    corners.run_bench(corner, build, tmp_path / "sparam")
    bench = bench_state(tmp_path / "sparam" / "sparam.out")
    start = servocheck.startup_state(corner, build, servocheck.line_ohms(data, corner), tmp_path / "startup")
    problems, apart = compare(bench, start, complementary=False)
    # both carry the pi-models' resistance at DC: 1.0 mV apart in studies/servo_lines.py
    assert problems == [] and apart < 0.005
    # a deliberate 60 mV off the start-up's drain is caught
    moved = dict(start, drain2_v=start["drain2_v"] + 0.06 + apart)
    assert compare(bench, moved, complementary=False)[0]


def test_start_up_lines_are_the_pi_models_at_dc(tmp_path):
    # each spiral's resistor in the deck against ngspice's DC resistance of its pi-model at ss
    # and 125 C, where the kit's high metal corner and temperature terms apply
    import yaml

    from railda import ngspice
    from railda.kit import read_capacitance_facts, read_metal_facts
    from railda.pimodel import write_pi_library
    from railda.spiral import load_library

    data = yaml.safe_load(PLAIN_SIZED.read_text())
    data["specification"] = str(ROOT / "designs" / "da.yaml")
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == "ss_hot")
    deck = servocheck.startup_deck(corner, tmp_path, *servocheck.line_ohms(data, corner))
    drawn = {words[0]: float(words[3]) for words in (line.split() for line in deck.splitlines())
             if words and words[0].startswith(("rgate", "rdrain"))}
    assert sorted(drawn) == sorted([f"rgate{index}" for index in range(4)] + [f"rdrain{index}" for index in range(4)])

    pi = tmp_path / "pi.spice"
    write_pi_library(load_library(ROOT / "designs" / "spirals.yaml"), pi, read_metal_facts(),
                     read_capacitance_facts(), 1.75e9)
    names = [("gate", index, name) for index, name in enumerate(data["gate_spirals"])]
    names += [("drain", index, name) for index, name in enumerate(data["drain_spirals"])]
    lines = ["spirals at DC", *ngspice.model_lines(*corner.models), f".include {pi}"]
    for line, index, name in names:
        lines += [f"v{line}{index} a{line}{index} 0 0.01", f"x{line}{index} a{line}{index} 0 0 {name}_pi"]
    lines += [".control", f"option temp={corner.temp:g}", "op",
              *(f"let ohm_{line}{index} = -0.01 / i(v{line}{index})" for line, index, _ in names),
              "print " + " ".join(f"ohm_{line}{index}" for line, index, _ in names), ".endc", ".end", ""]
    measured = ngspice.values(ngspice.run("\n".join(lines), tmp_path, "spirals"),
                              [f"ohm_{line}{index}" for line, index, _ in names])
    for line, index, _ in names:
        assert drawn[f"r{line}{index}"] == pytest.approx(measured[f"ohm_{line}{index}"], rel=1e-4)


def test_start_up_deck_refuses_another_line(tmp_path):
    from railda.ngspice import Corner

    corner = Corner("tt", "tt", 1.2, 27.0, "typ", "typ")
    with pytest.raises(ServoError, match="3 gate and 4 drain spirals"):
        servocheck.startup_deck(corner, tmp_path, [1.0] * 3, [1.0] * 4)


def test_start_up_refuses_half_sections():
    import yaml

    data = yaml.safe_load(PLAIN_SIZED.read_text())
    data["line_ends"]["gate_port"] = {"kind": "m_derived", "m": 0.6}
    with pytest.raises(ServoError, match="no m-derived half sections, which gate_port carry"):
        servocheck.line_ohms(data, None)


def test_sources_off_with_vp_at_vdd_flagged():
    # a study copy of the complementary cell once settled with vp at VDD and its sources off until
    # a nodeset moved it: held against a start-up that reached the intended state, both the
    # node and the share fail; where the start-up lands there too, the share alone still fails
    false_state = State({**START, "mirror_v": 1.2}, (0.0, 0.0, 0.0))
    problems, apart = compare(false_state, START, complementary=True)
    assert apart == pytest.approx(1.08)
    assert problems[0].startswith("mirror_v is 1.200 V at the operating point")
    assert problems[1] == "source 1 carries 0.00 of its cell's current, under 0.5"
    problems, apart = compare(false_state, {**START, "mirror_v": 1.2}, complementary=True)
    assert apart == 0.0 and problems == ["source 1 carries 0.00 of its cell's current, under 0.5"]
