import math
import re
import sys

import numpy as np
import pytest

from railda import corners, ngspice

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import p1db  # noqa: E402
from p1db import BenchError  # noqa: E402

SAMPLE_S = 10e-12
FREQUENCY_HZ = 2e9
SCHEDULE = {"frequency_hz": FREQUENCY_HZ, "low_dbm": -20.0, "first_dbm": -15.0, "step_db": 1.0, "steps": 3.0,
            "step_time_s": 3e-9, "settle_time_s": 1e-9, "lead_time_s": 1e-9}
OPERATING = {"cell1_vdsat_v": 0.15, "cell2_vdsat_v": 0.16, "cell3_vdsat_v": 0.17,
             "cell1_vth_v": 0.55, "cell2_vth_v": 0.56, "cell3_vth_v": 0.57,
             "source1_vdsat_v": 0.14, "source2_vdsat_v": 0.145, "source3_vdsat_v": 0.15, "supply_v": 1.2}
SMALL_SIGNAL_DB = 10.0
GAINS_DB = [10.0, 9.5, 8.5]
SWINGS_V = [0.05, 0.10, 0.15]
GATE_LEVELS_V = (0.70, 0.71, 0.72)
GATE_SWINGS_V = [0.01, 0.12, 0.14]
LOG = "p1db.log"


def sine(amplitude, samples, offset=0.0, third=0.0):
    phase = 2 * np.pi * FREQUENCY_HZ * np.arange(samples) * SAMPLE_S + 0.3
    return offset + amplitude * np.sin(phase) + third * np.sin(3 * phase)


def peak(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def waves(levels=(0.5, 0.7, 0.8), gate_levels=GATE_LEVELS_V):
    """Output, drains and gates of a three-step drive; the lead-in and the settling swing three times as far.

    Gate k swings by GATE_SWINGS_V of the step times (1, 0.9, 0.8) for gates 1 to 3.
    """
    lead, per_step, settle = (round(SCHEDULE[key] / SAMPLE_S) for key in
                              ("lead_time_s", "step_time_s", "settle_time_s"))
    index = np.arange(lead + 3 * per_step + 1)
    times = index * SAMPLE_S
    phase = 2 * np.pi * FREQUENCY_HZ * times
    step = np.clip((index - lead) // per_step, 0, 2)
    settling = np.where((index < lead) | ((index - lead) % per_step < settle), 3.0, 1.0)

    input_dbm = np.where(step == 0, SCHEDULE["low_dbm"], SCHEDULE["first_dbm"] + (step - 1) * SCHEDULE["step_db"])
    output = settling * peak(input_dbm + np.array(GAINS_DB)[step]) * np.sin(phase)
    swing = settling * np.array(SWINGS_V)[step]
    drains = [level + swing * np.cos(phase) for level in levels]
    gate_swing = settling * np.array(GATE_SWINGS_V)[step]
    gates = [level - share * gate_swing * np.cos(phase) for level, share in zip(gate_levels, (1.0, 0.9, 0.8))]
    return times, np.column_stack([output, *drains, *gates])


def log_text(schedule=SCHEDULE, operating=OPERATING, small_signal_db=SMALL_SIGNAL_DB):
    lines = ["Circuit: Distributed amplifier: input 1 dB compression at 2 GHz", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [f"{name} = {value:e}" for name, value in
              {**schedule, **operating, "small_signal_gain_db": small_signal_db}.items()]
    return "\n".join(lines + [""])


def write_folder(folder):
    times, voltages = waves()
    table = np.column_stack([column for vector in voltages.T for column in (times, vector)])
    np.savetxt(folder / "p1db.dat", table, fmt="% .8e")
    (folder / LOG).write_text(log_text())


def row(input_dbm, gain_db, cell=0.3, source=0.2, drain=0.9, gate=0.1):
    return {"input_dbm": input_dbm, "gain_db": gain_db, "cell_headroom_v": cell,
            "source_headroom_v": source, "gate_headroom_v": gate, "drain_max_v": drain,
            "gate1_swing_v": 0.1, "gate2_swing_v": 0.09, "gate3_swing_v": 0.08}


# Power at the fundamental

def test_power_of_a_half_volt_sine():
    # 0.5^2 / (2 * 50) = 2.5 mW, 10 log10(2.5) = 3.9794 dBm
    amplitude = p1db.fundamental(sine(0.5, 250), SAMPLE_S, FREQUENCY_HZ)
    assert p1db.power_dbm(amplitude) == pytest.approx(3.979400087, abs=1e-6)


@pytest.mark.parametrize("amplitude", [0.02, 0.5, 1.3])
def test_power_of_a_sine_with_offset_and_harmonic(amplitude):
    expected = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    for wave in (sine(amplitude, 250), sine(amplitude, 250, offset=0.6, third=0.4 * amplitude)):
        assert p1db.power_dbm(p1db.fundamental(wave, SAMPLE_S, FREQUENCY_HZ)) == pytest.approx(expected, abs=1e-6)


def test_window_of_part_periods_refused():
    with pytest.raises(BenchError, match="no whole number of periods"):
        p1db.fundamental(sine(0.5, 275), SAMPLE_S, FREQUENCY_HZ)


# Compression point

def test_gain_falling_exactly_1_db_at_a_step():
    rows = [row(-20, 10.0), row(-16, 9.9), row(-15, 9.6), row(-14, 9.0), row(-13, 8.2)]
    figures = p1db.compression(rows, 10.0, tolerance=0.1)
    assert figures["in_p1db_dbm"] == pytest.approx(-14.0, abs=1e-9)
    assert figures["small_signal_gain_db"] == 10.0 and figures["low_step_gain_db"] == 10.0


def test_gain_falling_less_than_1_db_refused():
    with pytest.raises(BenchError, match="never falls 1 dB"):
        p1db.compression([row(-20, 10.0), row(-16, 9.8), row(-15, 9.5), row(-14, 9.01)], 10.0, tolerance=0.1)


def test_gain_falling_just_over_1_db_interpolated():
    # target 9 dB; between 9.5 dB at -15 dBm and 8.99 dB at -14 dBm the share is
    # 0.5 / 0.51 = 0.980392, so P1dB = -15 + 0.980392 = -14.019608 dBm
    rows = [row(-20, 10.0), row(-16, 10.0, 0.40, 0.25, 0.85, 0.12), row(-15, 9.5, 0.30, 0.20, 0.90, 0.08),
            row(-14, 8.99, 0.20, 0.10, 0.95, 0.02)]
    figures = p1db.compression(rows, 10.0, tolerance=0.1)
    assert figures["in_p1db_dbm"] == pytest.approx(-14.019608, abs=1e-6)

    # headroom at P1dB between the two steps: 0.30 - 0.980392 * 0.10 = 0.201961
    assert 0.20 < figures["cell_headroom_v"] < 0.30
    assert figures["cell_headroom_v"] == pytest.approx(0.201961, abs=1e-6)
    assert 0.10 < figures["source_headroom_v"] < 0.20
    # gate side: 0.08 - 0.980392 * 0.06 = 0.021176
    assert figures["gate_headroom_v"] == pytest.approx(0.021176, abs=1e-6)
    assert 0.90 < figures["drain_max_v"] < 0.95


def test_gain_that_rises_first_judged_against_the_small_signal_gain():
    # against 10 dB the target is 9 dB, half way from 9.2 dB at -14 dBm to 8.8 dB at -13 dBm;
    # against the 10.5 dB peak it would be -14.23 dBm
    rows = [row(-20, 10.0), row(-15, 10.5), row(-14, 9.2), row(-13, 8.8)]
    figures = p1db.compression(rows, 10.0, tolerance=0.1)
    assert figures["in_p1db_dbm"] == pytest.approx(-13.5, abs=1e-9)


def test_reference_is_the_small_signal_gain_not_the_low_step():
    # the low step lies 0.05 dB under the ac gain, inside the tolerance; the target stays 9 dB
    rows = [row(-20, 9.95), row(-15, 9.5), row(-14, 8.5)]
    figures = p1db.compression(rows, 10.0, tolerance=0.1)
    assert figures["in_p1db_dbm"] == pytest.approx(-14.5, abs=1e-9)
    assert figures["low_step_gain_db"] == 9.95


@pytest.mark.parametrize("offset", [0.099, -0.099])
def test_low_step_inside_the_tolerance_accepted(offset):
    rows = [row(-20, 10.0 + offset), row(-15, 9.5), row(-14, 8.5)]
    assert p1db.compression(rows, 10.0, tolerance=0.1)["in_p1db_dbm"] == pytest.approx(-14.5, abs=1e-9)


@pytest.mark.parametrize("offset", [0.101, -0.101])
def test_low_step_just_past_the_tolerance_refused(offset):
    rows = [row(-20, 10.0 + offset), row(-15, 9.5), row(-14, 8.5)]
    with pytest.raises(BenchError, match="from the small-signal gain of 10.000 dB, outside 0.1 dB"):
        p1db.compression(rows, 10.0, tolerance=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_bench_tolerance_edges(sign):
    tolerance = p1db.LOW_STEP_TOLERANCE_DB
    assert tolerance == 0.15
    inside = [row(-20, 10.0 + sign * (tolerance - 0.001)), row(-15, 9.5), row(-14, 8.5)]
    assert p1db.compression(inside, 10.0)["in_p1db_dbm"] == pytest.approx(-14.5, abs=1e-9)
    outside = [row(-20, 10.0 + sign * (tolerance + 0.001)), row(-15, 9.5), row(-14, 8.5)]
    with pytest.raises(BenchError, match="outside 0.15 dB"):
        p1db.compression(outside, 10.0)


def test_sweep_that_starts_compressed_refused():
    with pytest.raises(BenchError, match="sweep's first level .-15 dBm. is already 1.10 dB below"):
        p1db.compression([row(-20, 10.0), row(-15, 8.9), row(-14, 8.5)], 10.0, tolerance=0.1)


# Steps of the drive

@pytest.mark.parametrize("levels, gate_levels, cell, source, gate", [
    # cell 1 lowest: 0.5 - 0.15 - swing; source 3 lowest: 1.2 - 0.8 - 0.15 - swing;
    # gate 1 lowest: 0.70 - 0.55 - swing
    ((0.5, 0.7, 0.8), (0.70, 0.71, 0.72), [0.30, 0.25, 0.20], [0.20, 0.15, 0.10], [0.14, 0.03, 0.01]),
    # cell 3 lowest: 0.5 - 0.17 - swing; source 1 lowest: 1.2 - 0.8 - 0.14 - swing;
    # gate 3 lowest: 0.70 - 0.57 - 0.8 swing
    ((0.8, 0.7, 0.5), (0.72, 0.71, 0.70), [0.28, 0.23, 0.18], [0.21, 0.16, 0.11], [0.122, 0.034, 0.018]),
], ids=["first_lowest", "third_lowest"])
def test_steps_by_hand(levels, gate_levels, cell, source, gate):
    rows = p1db.steps(*waves(levels, gate_levels), SCHEDULE, OPERATING)
    assert [step["input_dbm"] for step in rows] == [-20.0, -15.0, -14.0]
    assert [step["gain_db"] for step in rows] == pytest.approx(GAINS_DB, abs=1e-6)
    assert [step["cell_headroom_v"] for step in rows] == pytest.approx(cell, abs=1e-9)
    assert [step["source_headroom_v"] for step in rows] == pytest.approx(source, abs=1e-9)
    assert [step["gate_headroom_v"] for step in rows] == pytest.approx(gate, abs=1e-9)
    assert [step["drain_max_v"] for step in rows] == pytest.approx([0.85, 0.90, 0.95], abs=1e-9)
    for index, share in ((1, 1.0), (2, 0.9), (3, 0.8)):
        assert [step[f"gate{index}_swing_v"] for step in rows] == pytest.approx(
            [share * swing for swing in GATE_SWINGS_V], abs=1e-9)


def test_four_steps_read():
    # a fourth step at -13 dBm, its samples a copy of the third's
    times, voltages = waves()
    per_step = round(SCHEDULE["step_time_s"] / SAMPLE_S)
    times = np.r_[times, times[-1] + SAMPLE_S * np.arange(1, per_step + 1)]
    voltages = np.vstack([voltages, voltages[-per_step:]])
    rows = p1db.steps(times, voltages, {**SCHEDULE, "steps": 4.0}, OPERATING)
    assert [step["input_dbm"] for step in rows] == [-20.0, -15.0, -14.0, -13.0]


@pytest.mark.parametrize("count", [2.0, 0.0, 2.9999])
def test_sweep_of_fewer_than_three_steps_refused(count):
    with pytest.raises(BenchError, match="the low step and at least two more"):
        p1db.steps(*waves(), {**SCHEDULE, "steps": count}, OPERATING)


@pytest.mark.parametrize("low", [-15.0, -10.0])
def test_low_step_at_or_above_the_sweep_refused(low):
    with pytest.raises(BenchError, match="must lie below the sweep's first level"):
        p1db.steps(*waves(), {**SCHEDULE, "low_dbm": low}, OPERATING)


# Garbled or missing input

def drop_line(name, start):
    path_of = {"log": LOG, "samples": "p1db.dat"}

    def change(folder):
        path = folder / path_of[name]
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line for line in lines if not line.startswith(start)) + "\n")
    return change


def replace_log(old, new):
    def change(folder):
        path = folder / LOG
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return change


def edit_sample(change_words, number=250):
    def change(folder):
        path = folder / "p1db.dat"
        lines = path.read_text().splitlines()
        lines[number - 1] = " ".join(change_words(lines[number - 1].split()))
        path.write_text("\n".join(lines) + "\n")
    return change


def shift_times(columns, seconds):
    return edit_sample(lambda words: [f"{float(word) + seconds:.8e}" if column in columns else word
                                      for column, word in enumerate(words)])


def truncate_samples(count):
    def change(folder):
        path = folder / "p1db.dat"
        path.write_text("\n".join(path.read_text().splitlines()[:count]) + "\n")
    return change


GARBLED = [
    pytest.param(lambda folder: (folder / LOG).unlink(), "no deck output", id="missing_log"),
    pytest.param(lambda folder: (folder / "p1db.dat").unlink(), "wrote no data file", id="missing_samples"),
    pytest.param(drop_line("log", "steps ="), "printed no steps", id="schedule_value_missing"),
    pytest.param(drop_line("log", "supply_v ="), "printed no supply_v", id="operating_value_missing"),
    pytest.param(replace_log("steps = 3.000000e+00", "steps = many"), "unparsed value of steps",
                 id="schedule_line_unparsed"),
    pytest.param(replace_log("steps = 3.000000e+00", "steps = 2.500000e+00"), "the low step and at least two more",
                 id="step_count_not_whole"),
    pytest.param(drop_line("log", "small_signal_gain_db ="), "printed no small_signal_gain_db",
                 id="small_signal_gain_missing"),
    pytest.param(drop_line("log", "cell2_vth_v ="), "printed no cell2_vth_v", id="threshold_missing"),
    pytest.param(replace_log("small_signal_gain_db = 1.000000e+01", "small_signal_gain_db = 1.020000e+01"),
                 "outside", id="low_step_off_the_ac_gain"),
    pytest.param(truncate_samples(800), "the samples end at step 3 of 3", id="samples_end_early"),
    pytest.param(edit_sample(lambda words: [*words[:3], "volts", *words[4:]]), r"p1db\.dat:250: not a row of numbers",
                 id="word_in_samples"),
    pytest.param(edit_sample(lambda words: words[:-1]), r"p1db\.dat:250: 13 columns, expected 14",
                 id="column_missing"),
    pytest.param(shift_times(range(0, 14, 2), 3e-12), "not on a uniform grid", id="grid_not_uniform"),
    pytest.param(shift_times((2,), 3e-12), "not on one time grid", id="vectors_on_two_grids"),
]


def figures_of(folder):
    text = (folder / LOG).read_text()
    schedule = p1db.read_printed(text, p1db.SCHEDULE)
    operating = p1db.read_printed(text, p1db.OPERATING)
    small_signal = p1db.read_printed(text, p1db.SMALL_SIGNAL)["small_signal_gain_db"]
    times, voltages = p1db.read_samples(folder / "p1db.dat")
    return p1db.compression(p1db.steps(times, voltages, schedule, operating), small_signal)


@pytest.mark.parametrize("change, message", GARBLED)
def test_garbled_folder_fails(tmp_path, capsys, change, message):
    write_folder(tmp_path)
    change(tmp_path)
    assert p1db.main([str(tmp_path), "--log", LOG]) == 1
    output = capsys.readouterr()
    assert re.search(message, output.err) and output.err.startswith("p1db.py: ")
    assert output.out == ""


@pytest.mark.parametrize("change, message", GARBLED[1:])
def test_garbled_folder_refused_by_the_functions(tmp_path, change, message):
    write_folder(tmp_path)
    change(tmp_path)
    with pytest.raises(BenchError, match=message):
        figures_of(tmp_path)


def test_samples_not_a_number_refused(tmp_path, capsys):
    # wrdata writes nan for a run that diverged; at step 2 it would come out as a headroom of nan
    write_folder(tmp_path)
    edit_sample(lambda words: [*words[:3], "nan", *words[4:]], number=1 + 100 + 300 + 150)(tmp_path)
    with pytest.raises(BenchError):
        p1db.read_samples(tmp_path / "p1db.dat")
    assert p1db.main([str(tmp_path), "--log", LOG]) == 1
    assert capsys.readouterr().err.startswith("p1db.py: ")


# Good folder

def test_good_folder_prints_the_figures(tmp_path, capsys):
    # target 9 dB, half way from 9.5 dB at -15 dBm to 8.5 dB at -14 dBm; headroom, drain and
    # gate swings half way between steps 2 and 3
    write_folder(tmp_path)
    assert p1db.main([str(tmp_path), "--log", LOG]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in output.out.splitlines())
    assert list(printed) == ["in_p1db_dbm", "small_signal_gain_db", "low_step_gain_db", "cell_headroom_v",
                             "source_headroom_v", "gate_headroom_v", "drain_max_v", "gate1_swing_v",
                             "gate2_swing_v", "gate3_swing_v"]
    expected = [-14.5, 10.0, 10.0, 0.225, 0.125, 0.02, 0.925, 0.13, 0.117, 0.104]
    assert [float(value) for value in printed.values()] == pytest.approx(expected, abs=1e-5)


# Against the sparam bench

def test_small_signal_gain_against_the_sparam_bench(built, tmp_path):
    # The p1db deck's ac gain is |S21| at 2 GHz of the sparam bench but for the output block,
    # 20 pF (3.98 ohm at 2 GHz) where the sparam bench has 1 uF; at tt the two differ by 0.04 dB.
    # The low step, at -20 dBm, lies within the post script's tolerance of that gain.
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == "tt")
    printed = {}
    for name in ("sparam", "p1db"):
        lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
        deck = "\n".join([lines[0], *corners._header(corner, built["folder"]), *lines[1:], ""])
        if name == "p1db":
            # the low step and two more
            assert "steps = 15" in deck and "tran 10p 77n 0 10p" in deck
            deck = deck.replace("steps = 15", "steps = 3").replace("tran 10p 77n 0 10p", "tran 10p 17n 0 10p")
        printed[name] = ngspice.run(deck, tmp_path / name, name)
    s21 = ngspice.values(printed["sparam"], ["s21_2g_db"])["s21_2g_db"]
    small_signal = p1db.read_printed(printed["p1db"], p1db.SMALL_SIGNAL)["small_signal_gain_db"]
    assert small_signal == pytest.approx(s21, abs=0.1)

    schedule = p1db.read_printed(printed["p1db"], p1db.SCHEDULE)
    operating = p1db.read_printed(printed["p1db"], p1db.OPERATING)
    rows = p1db.steps(*p1db.read_samples(tmp_path / "p1db" / "p1db.dat"), schedule, operating)
    assert [step["input_dbm"] for step in rows] == [-20.0, -14.0, -13.0]
    assert abs(rows[0]["gain_db"] - small_signal) <= p1db.LOW_STEP_TOLERANCE_DB

    # g1 carries the incident wave, 63.1 mV at -14 dBm, times |1 + S11|, and |S11| is at most
    # the sparam bench's highest over the band
    incident = math.sqrt(2 * 50 * 1e-3 * 10 ** (-14 / 10))
    reflection = 10 ** (ngspice.values(printed["sparam"], ["s11_max_db"])["s11_max_db"] / 20)
    assert incident * (1 - reflection) < rows[1]["gate1_swing_v"] < incident * (1 + reflection)
