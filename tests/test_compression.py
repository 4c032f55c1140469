import math

import numpy as np
import pytest

from railda import compression, ngspice
from railda.compression import CompressionError

FREQUENCY_HZ = 2e9
STEP_S = 10e-12


def wave(amplitude, periods=40, offset=0.0, third=0.0, phase=0.4):
    times = np.arange(round(periods / FREQUENCY_HZ / STEP_S) + 1) * STEP_S
    angle = 2 * np.pi * FREQUENCY_HZ * times + phase
    return times, offset + amplitude * np.sin(angle) + third * np.sin(3 * angle)


# Fundamental and gain

@pytest.mark.parametrize("amplitude, offset, third", [(0.3, 0.0, 0.0), (0.05, 0.6, 0.02), (1.1, -0.2, 0.3)])
def test_fitted_amplitude_of_a_sine_with_offset_and_harmonic(amplitude, offset, third):
    assert compression.fitted_amplitude(*wave(amplitude, offset=offset, third=third)) == pytest.approx(amplitude,
                                                                                                       abs=1e-9)


def test_fit_reads_the_last_periods_only():
    # a start-up of twice the amplitude in the first 10 periods lies outside the last 30
    times, values = wave(0.2)
    values[times < 10 / FREQUENCY_HZ] *= 2
    assert compression.fitted_amplitude(times, values) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("times, values, message", [
    (*wave(0.2, periods=29), "shorter than 30 periods"),
    (np.arange(61) * 0.25e-9, np.zeros(61), "at least four samples a period"),
    (np.arange(6000) * 11e-12, np.zeros(6000), "no whole number"),
    (np.cumsum(np.r_[0.0, np.full(3999, 10e-12)]) + np.r_[np.zeros(2000), np.full(2000, 3e-12)], np.zeros(4000),
     "not on a uniform grid"),
    (wave(0.2)[0], np.where(np.arange(len(wave(0.2)[0])) == 1500, np.nan, wave(0.2)[1]), "no finite waveform"),
    (wave(0.2)[0], wave(0.2)[1][:-1], "no finite waveform"),
], ids=["short", "sparse", "part_periods", "grid_not_uniform", "not_a_number", "lengths_differ"])
def test_garbled_waveform_refused(times, values, message):
    with pytest.raises(CompressionError, match=message):
        compression.fitted_amplitude(times, values)


def test_gain_hand_calculation():
    # 0.5 V peak into 50 ohm is 2.5 mW, 3.979 dBm; from -10 dBm available that is 13.979 dB
    assert compression.gain_db(0.5, -10.0) == pytest.approx(13.979400087, abs=1e-9)
    with pytest.raises(CompressionError, match="no output"):
        compression.gain_db(0.0, -10.0)


def test_emf_for_an_available_power():
    # -6 dBm available from 50 ohm is 0.158 V peak on a matched load, twice that as EMF
    assert compression.emf_amplitude(-6.0) == pytest.approx(2 * math.sqrt(2 * 50 * 10 ** -0.6 * 1e-3), rel=1e-12)
    assert compression.emf_amplitude(-6.0) / 2 == pytest.approx(0.1584, abs=1e-4)


# Compression point

def test_point_between_the_straddling_levels():
    # target 7 dB, half way from 7.2 dB at -8 dBm to 6.8 dB at -7.5 dBm
    gains = {-8.5: 7.6, -8.0: 7.2, -7.5: 6.8, -7.0: 6.1}
    assert compression.compression_point(gains, 8.0) == pytest.approx(-7.75, abs=1e-9)


def test_point_does_not_depend_on_the_order_given():
    ordered = {-9.0: 7.9, -8.0: 7.3, -7.0: 6.5}
    reversed_order = dict(reversed(list(ordered.items())))
    assert list(reversed_order) == [-7.0, -8.0, -9.0]
    # between -8 and -7 dBm: 0.3 / 0.8 of the way
    assert compression.compression_point(reversed_order, 8.0) == pytest.approx(-7.625, abs=1e-9)
    assert compression.compression_point(ordered, 8.0) == pytest.approx(-7.625, abs=1e-9)


def test_point_exactly_at_a_level():
    assert compression.compression_point({-8.0: 7.5, -7.0: 7.0, -6.0: 6.2}, 8.0) == pytest.approx(-7.0, abs=1e-12)


@pytest.mark.parametrize("gains, message", [
    ({-8.0: 7.0, -7.0: 6.5}, "already 1.000 dB below"),
    ({-8.0: 7.8, -7.0: 7.01}, "stays within 1 dB"),
    ({-8.0: 7.8}, "fewer than two"),
])
def test_point_outside_the_levels_refused(gains, message):
    with pytest.raises(CompressionError, match=message):
        compression.compression_point(gains, 8.0)


# Against the bench

def _compare(tmp_path, monkeypatch, bench_dbm, steady_dbm, listed=()):
    post = tmp_path / "post.log"
    post.write_text(f"in_p1db_dbm = {bench_dbm}\nsmall_signal_gain_db = 8.2\n")
    monkeypatch.setattr(compression, "steady_state",
                        lambda corner, build, bench, work, options, workers: (steady_dbm, 8.2, {bench: 7.2}))
    return compression.compare(post, "tt", "build/da", tmp_path / "work", listed)


@pytest.mark.parametrize("bench, steady", [(-7.60, -7.451), (-7.451, -7.60), (-7.0, -7.0)])
def test_difference_inside_the_limit_passes(tmp_path, monkeypatch, bench, steady):
    assert "within 0.15 dB" in _compare(tmp_path, monkeypatch, bench, steady)


@pytest.mark.parametrize("bench, steady", [(-7.60, -7.449), (-7.449, -7.60)])
def test_difference_just_past_the_limit_fails_unless_listed(tmp_path, monkeypatch, bench, steady):
    with pytest.raises(CompressionError, match="outside 0.15 dB"):
        _compare(tmp_path, monkeypatch, bench, steady)
    assert "listed as miss:p1db_steady_tt" in _compare(tmp_path, monkeypatch, bench, steady,
                                                       listed={"miss:p1db_steady_tt"})


def test_missing_or_garbled_bench_output_fails(tmp_path, monkeypatch):
    from railda.report import ReportError
    with pytest.raises(ReportError, match="post script output not found"):
        compression.compare(tmp_path / "absent.log", "tt", "build/da", tmp_path / "work")
    post = tmp_path / "post.log"
    post.write_text("p1db.py: the deck printed no supply_v\n")
    with pytest.raises(ReportError, match="not a figure"):
        compression.compare(post, "tt", "build/da", tmp_path / "work")


def _levels(monkeypatch, tmp_path, small_signal_db):
    """steady_state over five levels whose decks give these ac gains, each level 1 dB under it."""
    gains = iter(small_signal_db)

    def run_level(corner, build, level_dbm, folder, options=""):
        small = next(gains)
        return small, small - 1.0 + (-7.0 - level_dbm) * 0.1

    monkeypatch.setattr(compression, "run_level", run_level)
    return compression.steady_state("tt", "build/da", -7.0, tmp_path, workers=1)


@pytest.mark.parametrize("apart", [0.0, 0.9e-6, -0.9e-6])
def test_levels_ac_gains_just_inside_agreement(monkeypatch, tmp_path, apart):
    point, small, gains = _levels(monkeypatch, tmp_path, [8.2, 8.2, 8.2 + apart, 8.2, 8.2])
    assert small == 8.2 and len(gains) == 5
    # gains fall 0.1 dB a dB of drive and pass 1 dB under the first level's ac gain at -7 dBm
    assert point == pytest.approx(-7.0, abs=1e-4)


@pytest.mark.parametrize("apart", [1.1e-6, -1.1e-6])
def test_levels_ac_gains_just_outside_agreement_refused(monkeypatch, tmp_path, apart):
    with pytest.raises(CompressionError, match="the ac gain differs between the levels' decks"):
        _levels(monkeypatch, tmp_path, [8.2, 8.2, 8.2, 8.2, 8.2 + apart])


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(CompressionError, match="no corner nocorner"):
        compression.steady_state("nocorner", "build/da", -7.6, tmp_path)


def test_options_read_from_the_bench(tmp_path):
    assert compression.bench_options() == "vntol=1e-4"
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n* .option in a comment\n.options reltol=1e-4\n.OPTION method=gear\nr1 a 0 1\n")
    assert compression.bench_options(deck) == "reltol=1e-4 method=gear"
    with pytest.raises(CompressionError, match="not found"):
        compression.bench_options(tmp_path / "absent.sp")


# One level on the simulator

def test_level_deck_drives_the_stated_power(built, tmp_path):
    # the deck's own output at a level far below compression: its gain is the ac gain within
    # the 0.15 dB of the comparison, and the source's EMF is the one asked for
    corner = next(corner for corner in ngspice.read_corners(compression.LIMITS) if corner.name == "tt")
    deck = compression.level_deck(corner, built["folder"], -20.0)
    assert f"sin(0 {compression.emf_amplitude(-20.0):.9g} 2e+09)" in deck
    deck = deck.replace("tran 1e-11 4e-08 0 1e-11", "tran 1e-11 1.6e-08 0 1e-11")
    text = ngspice.run(deck, tmp_path, "level")
    small_signal = ngspice.values(text, ["small_signal_gain_db"])["small_signal_gain_db"]
    rows = np.array(ngspice.read_table(tmp_path / "level.dat", 2))
    gain = compression.gain_db(compression.fitted_amplitude(rows[:, 0], rows[:, 1], periods=20), -20.0)
    assert 6 < small_signal < 11
    assert gain == pytest.approx(small_signal, abs=0.15)
