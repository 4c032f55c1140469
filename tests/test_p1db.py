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
SCHEDULE = {"frequency_hz": FREQUENCY_HZ, "first_dbm": -16.0, "step_db": 1.0, "steps": 3.0,
            "step_time_s": 3e-9, "settle_time_s": 1e-9, "lead_time_s": 1e-9}
OPERATING = {"cell1_vdsat_v": 0.15, "cell2_vdsat_v": 0.16, "cell3_vdsat_v": 0.17,
             "source1_vdsat_v": 0.14, "source2_vdsat_v": 0.145, "source3_vdsat_v": 0.15, "supply_v": 1.2}
GAINS_DB = [10.0, 9.5, 8.5]
SWINGS_V = [0.05, 0.10, 0.15]
LOG = "p1db.log"


def sine(amplitude, samples, offset=0.0, third=0.0):
    phase = 2 * np.pi * FREQUENCY_HZ * np.arange(samples) * SAMPLE_S + 0.3
    return offset + amplitude * np.sin(phase) + third * np.sin(3 * phase)


def peak(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def waves(levels=(0.5, 0.7, 0.8)):
    """Output and drains of a three-step drive; the lead-in and the settling swing three times as far."""
    lead, per_step, settle = (round(SCHEDULE[key] / SAMPLE_S) for key in
                              ("lead_time_s", "step_time_s", "settle_time_s"))
    index = np.arange(lead + 3 * per_step + 1)
    times = index * SAMPLE_S
    phase = 2 * np.pi * FREQUENCY_HZ * times
    step = np.clip((index - lead) // per_step, 0, 2)
    settling = np.where((index < lead) | ((index - lead) % per_step < settle), 3.0, 1.0)

    input_dbm = SCHEDULE["first_dbm"] + step * SCHEDULE["step_db"]
    output = settling * peak(input_dbm + np.array(GAINS_DB)[step]) * np.sin(phase)
    swing = settling * np.array(SWINGS_V)[step]
    drains = [level + swing * np.cos(phase) for level in levels]
    return times, np.column_stack([output, *drains])


def log_text(schedule=SCHEDULE, operating=OPERATING):
    lines = ["Circuit: Distributed amplifier: input 1 dB compression at 2 GHz", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [f"{name} = {value:e}" for name, value in {**schedule, **operating}.items()]
    return "\n".join(lines + [""])


def write_folder(folder):
    times, voltages = waves()
    table = np.column_stack([column for vector in voltages.T for column in (times, vector)])
    np.savetxt(folder / "p1db.dat", table, fmt="% .8e")
    (folder / LOG).write_text(log_text())


def row(input_dbm, gain_db, cell=0.3, source=0.2, drain=0.9):
    return {"input_dbm": input_dbm, "gain_db": gain_db, "cell_headroom_v": cell,
            "source_headroom_v": source, "drain_max_v": drain}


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
    rows = [row(-16, 10.0), row(-15, 9.6), row(-14, 9.0), row(-13, 8.2)]
    figures = p1db.compression(rows)
    assert figures["in_p1db_dbm"] == pytest.approx(-14.0, abs=1e-9)
    assert figures["small_signal_gain_db"] == 10.0


def test_gain_falling_less_than_1_db_refused():
    with pytest.raises(BenchError, match="never falls 1 dB"):
        p1db.compression([row(-16, 10.0), row(-15, 9.5), row(-14, 9.01)])


def test_gain_falling_just_over_1_db_interpolated():
    # target 9 dB; between 9.5 dB at -15 dBm and 8.99 dB at -14 dBm the share is
    # 0.5 / 0.51 = 0.980392, so P1dB = -15 + 0.980392 = -14.019608 dBm
    rows = [row(-16, 10.0, 0.40, 0.25, 0.85), row(-15, 9.5, 0.30, 0.20, 0.90), row(-14, 8.99, 0.20, 0.10, 0.95)]
    figures = p1db.compression(rows)
    assert figures["in_p1db_dbm"] == pytest.approx(-14.019608, abs=1e-6)

    # headroom at P1dB between the two steps: 0.30 - 0.980392 * 0.10 = 0.201961
    assert 0.20 < figures["cell_headroom_v"] < 0.30
    assert figures["cell_headroom_v"] == pytest.approx(0.201961, abs=1e-6)
    assert 0.10 < figures["source_headroom_v"] < 0.20
    assert 0.90 < figures["drain_max_v"] < 0.95


def test_gain_that_rises_first_judged_against_the_lowest_drive():
    # against 10 dB the target is 9 dB, half way from 9.2 dB at -14 dBm to 8.8 dB at -13 dBm;
    # against the 10.5 dB peak it would be -14.23 dBm
    rows = [row(-16, 10.0), row(-15, 10.5), row(-14, 9.2), row(-13, 8.8)]
    figures = p1db.compression(rows)
    assert figures["small_signal_gain_db"] == 10.0
    assert figures["in_p1db_dbm"] == pytest.approx(-13.5, abs=1e-9)


# Steps of the drive

@pytest.mark.parametrize("levels, cell, source", [
    # cell 1 lowest: 0.5 - 0.15 - swing; source 3 lowest: 1.2 - 0.8 - 0.15 - swing
    ((0.5, 0.7, 0.8), [0.30, 0.25, 0.20], [0.20, 0.15, 0.10]),
    # cell 3 lowest: 0.5 - 0.17 - swing; source 1 lowest: 1.2 - 0.8 - 0.14 - swing
    ((0.8, 0.7, 0.5), [0.28, 0.23, 0.18], [0.21, 0.16, 0.11]),
], ids=["cell1_lowest", "cell3_lowest"])
def test_steps_by_hand(levels, cell, source):
    rows = p1db.steps(*waves(levels), SCHEDULE, OPERATING)
    assert [step["input_dbm"] for step in rows] == [-16.0, -15.0, -14.0]
    assert [step["gain_db"] for step in rows] == pytest.approx(GAINS_DB, abs=1e-6)
    assert [step["cell_headroom_v"] for step in rows] == pytest.approx(cell, abs=1e-9)
    assert [step["source_headroom_v"] for step in rows] == pytest.approx(source, abs=1e-9)
    assert [step["drain_max_v"] for step in rows] == pytest.approx([0.85, 0.90, 0.95], abs=1e-9)


@pytest.mark.parametrize("count, expected", [(2.0, 2), (3.0, 3)])
def test_sweep_of_two_steps_or_more_read(count, expected):
    rows = p1db.steps(*waves(), {**SCHEDULE, "steps": count}, OPERATING)
    assert [step["gain_db"] for step in rows] == pytest.approx(GAINS_DB[:expected], abs=1e-6)


@pytest.mark.parametrize("count", [1.0, 0.0, 1.9999])
def test_sweep_of_fewer_than_two_steps_refused(count):
    with pytest.raises(BenchError, match="at least two whole steps"):
        p1db.steps(*waves(), {**SCHEDULE, "steps": count}, OPERATING)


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
    pytest.param(replace_log("steps = 3.000000e+00", "steps = 2.500000e+00"), "at least two whole steps",
                 id="step_count_not_whole"),
    pytest.param(truncate_samples(800), "the samples end at step 3 of 3", id="samples_end_early"),
    pytest.param(edit_sample(lambda words: [*words[:3], "volts", *words[4:]]), r"p1db\.dat:250: not a row of numbers",
                 id="word_in_samples"),
    pytest.param(edit_sample(lambda words: words[:-1]), r"p1db\.dat:250: 7 columns, expected 8",
                 id="column_missing"),
    pytest.param(shift_times((0, 2, 4, 6), 3e-12), "not on a uniform grid", id="grid_not_uniform"),
    pytest.param(shift_times((2,), 3e-12), "not on one time grid", id="vectors_on_two_grids"),
]


def figures_of(folder):
    text = (folder / LOG).read_text()
    schedule = p1db.read_printed(text, p1db.SCHEDULE)
    operating = p1db.read_printed(text, p1db.OPERATING)
    times, voltages = p1db.read_samples(folder / "p1db.dat")
    return p1db.compression(p1db.steps(times, voltages, schedule, operating))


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
    # target 9 dB, half way from 9.5 dB at -15 dBm to 8.5 dB at -14 dBm; headroom and drain
    # half way between steps 2 and 3
    write_folder(tmp_path)
    assert p1db.main([str(tmp_path), "--log", LOG]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in output.out.splitlines())
    assert list(printed) == ["in_p1db_dbm", "small_signal_gain_db", "cell_headroom_v",
                             "source_headroom_v", "drain_max_v"]
    expected = [-14.5, 10.0, 0.225, 0.125, 0.925]
    assert [float(value) for value in printed.values()] == pytest.approx(expected, abs=1e-5)


# Against the sparam bench

def test_small_signal_gain_against_the_sparam_bench(built, tmp_path):
    # At -16 dBm the gain is far from compression, so it is |S21| at 2 GHz from the sparam bench.
    corner = next(corner for corner in ngspice.read_corners(ROOT / "signoff" / "da.limits.toml")
                  if corner.name == "tt")
    printed = {}
    for name in ("sparam", "p1db"):
        lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
        deck = "\n".join([lines[0], *corners._header(corner, built["folder"]), *lines[1:], ""])
        if name == "p1db":
            # the lowest drives only: three steps after the 10 ns lead-in
            assert "steps = 22" in deck and "tran 10p 164n 0 10p" in deck
            deck = deck.replace("steps = 22", "steps = 3").replace("tran 10p 164n 0 10p", "tran 10p 31n 0 10p")
        printed[name] = ngspice.run(deck, tmp_path / name, name)
    s21 = ngspice.values(printed["sparam"], ["s21_2g_db"])["s21_2g_db"]

    schedule = p1db.read_printed(printed["p1db"], p1db.SCHEDULE)
    operating = p1db.read_printed(printed["p1db"], p1db.OPERATING)
    rows = p1db.steps(*p1db.read_samples(tmp_path / "p1db" / "p1db.dat"), schedule, operating)
    assert len(rows) == 3
    assert rows[0]["gain_db"] == pytest.approx(s21, abs=0.2)
