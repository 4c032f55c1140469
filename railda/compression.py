"""Steady-state P1dB at one corner, one transient a drive level, held to the P1dB bench.

Each level runs from the operating point for 40 ns at a fixed drive, and the output's
fundamental is fitted by least squares over the last 30 periods. The gain of each level is
read against the small-signal gain of an ac analysis of the same deck, and P1dB is
interpolated between the two levels whose gains straddle it.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from railda import corners, ngspice
from railda.design import LIMITS
from railda.report import read_post_log

LIMIT_DB = 0.15
FREQUENCY_HZ = 2e9
SOURCE_OHM = 50.0
STOP_S = 40e-9
STEP_S = 10e-12
PERIODS = 30
OFFSETS_DB = (-1.0, -0.5, 0.0, 0.5, 1.0)


class CompressionError(ValueError):
    pass


def emf_amplitude(level_dbm, ohm=SOURCE_OHM):
    """Peak EMF of a source of `ohm` whose available power is `level_dbm`: sqrt(8 R P)."""
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (level_dbm / 10))


def level_deck(corner, build, level_dbm, options=""):
    """The amplifier driven at one level from its operating point, with an ac analysis of the same source."""
    lines = [f"Distributed amplifier at {level_dbm:.3f} dBm, steady state", *corners._header(corner, build)]
    if options:
        lines.append(f".option {options}")
    lines += [
        f"vdd VDD 0 {corner.vdd:g}",
        "xbias iref vb g1 g2 g3 VDD 0 bias",
        "xcore g1 g2 g3 gt d1 d2 d3 dt iref vb VDD 0 da_core",
        "xlines in g1 g2 g3 gt dt d1 d2 d3 out 0 da_lines",
        f"vdrive emf 0 dc 0 sin(0 {emf_amplitude(level_dbm):.9g} {FREQUENCY_HZ:g})",
        "vsmall emf source dc 0 ac 1",
        f"rsource source port1 {SOURCE_OHM:g}",
        "cblock1 port1 in 1u",
        "cblock2 out port2 20p",
        f"rload port2 0 {SOURCE_OHM:g}",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        "let small_signal_gain_db = db(2 * v(port2))",
        "print small_signal_gain_db",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        "linearize v(port2)",
        "wrdata level.dat v(port2)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def fitted_amplitude(times, values, frequency=FREQUENCY_HZ, periods=PERIODS):
    """Peak amplitude at `frequency` over the last `periods`, by a least-squares fit of offset, cosine and sine.

    The samples lie on a uniform grid with a whole number of them a period, so that the
    harmonics are orthogonal to the fit.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) < 2 or len(times) != len(values) or not np.all(np.isfinite(values)):
        raise CompressionError("the output is no finite waveform")
    step = np.diff(times)
    if np.any(step <= 0) or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise CompressionError("the samples are not on a uniform grid")
    count = periods / (frequency * step[0])
    if abs(count - round(count)) > 1e-6 or round(count) < 4 * periods:
        raise CompressionError(f"no whole number of at least four samples a period in {periods} periods")
    count = round(count)
    if len(times) < count:
        raise CompressionError(f"the waveform is shorter than {periods} periods")
    phase = 2 * np.pi * frequency * times[-count:]
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values[-count:], rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


def gain_db(amplitude, level_dbm, ohm=SOURCE_OHM):
    """Output power of a sine of peak `amplitude` into `ohm`, less the available input power."""
    if not amplitude > 0:
        raise CompressionError(f"no output at the fundamental (amplitude {amplitude!r})")
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3) - level_dbm


def compression_point(gains, small_signal_db):
    """Input P1dB from {level dBm: gain dB}, interpolated between the levels that straddle the target."""
    if len(gains) < 2:
        raise CompressionError("fewer than two drive levels")
    levels = sorted(gains)
    target = small_signal_db - 1
    if gains[levels[0]] <= target:
        raise CompressionError(f"the gain at the lowest level ({levels[0]:.3f} dBm) is already "
                               f"{small_signal_db - gains[levels[0]]:.3f} dB below the small-signal gain")
    for before, after in zip(levels, levels[1:]):
        if gains[after] <= target:
            share = (gains[before] - target) / (gains[before] - gains[after])
            return before + share * (after - before)
    raise CompressionError(f"the gain stays within 1 dB of the small-signal {small_signal_db:.3f} dB "
                           f"up to {levels[-1]:.3f} dBm")


def run_level(corner, build, level_dbm, folder, options=""):
    """Small-signal gain and gain of one level; the run's folder keeps its deck and output."""
    text = ngspice.run(level_deck(corner, build, level_dbm, options), folder, "level")
    small_signal = ngspice.values(text, ["small_signal_gain_db"])["small_signal_gain_db"]
    rows = np.array(ngspice.read_table(Path(folder) / "level.dat", 2))
    return small_signal, gain_db(fitted_amplitude(rows[:, 0], rows[:, 1]), level_dbm)


def bench_options(deck="benches/p1db.sp"):
    """The simulator options that the P1dB bench sets for itself, so that both runs solve alike."""
    path = Path(deck)
    if not path.is_file():
        raise CompressionError(f"P1dB bench not found: {path}")
    words = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if parts and parts[0].lower() in (".option", ".options"):
            words += parts[1:]
    return " ".join(words)


def steady_state(corner_name, build, bench_p1db_dbm, work, options="", workers=2, offsets=OFFSETS_DB):
    """Steady-state P1dB at a corner, from levels about the bench's P1dB; also each level's gain."""
    corner = next((corner for corner in ngspice.read_corners(LIMITS) if corner.name == corner_name), None)
    if corner is None:
        raise CompressionError(f"no corner {corner_name} in {LIMITS}")
    levels = [bench_p1db_dbm + offset for offset in offsets]

    def one(index):
        return run_level(corner, build, levels[index], Path(work) / f"level{index + 1}", options)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, range(len(levels))))
    small = [small_signal for small_signal, _ in results]
    if max(small) - min(small) > 1e-6:
        raise CompressionError(f"the ac gain differs between the levels' decks: {min(small):.6f} to {max(small):.6f} dB")
    gains = {level: gain for level, (_, gain) in zip(levels, results)}
    return compression_point(gains, small[0]), small[0], gains


def compare(post_log, corner_name, build, work, listed=(), options="", workers=2):
    """The bench's P1dB at a corner against the steady state; a difference past the limit fails unless listed."""
    bench = read_post_log(post_log, ["in_p1db_dbm"])["in_p1db_dbm"]
    steady, small_signal, gains = steady_state(corner_name, build, bench, work, options, workers)
    difference = bench - steady
    key = f"miss:p1db_steady_{corner_name}"
    inside = abs(difference) <= LIMIT_DB
    lines = [f"{corner_name}: small-signal gain {small_signal:.3f} dB",
             *(f"  {level:.3f} dBm: gain {gain:.3f} dB" for level, gain in sorted(gains.items())),
             f"  P1dB {bench:.3f} dBm on the bench, {steady:.3f} dBm in the steady state, "
             f"{difference:+.3f} dB, " + ("within" if inside else
                                          f"outside, listed as {key}" if key in listed else "outside")
             + f" {LIMIT_DB:g} dB"]
    if not inside and key not in listed:
        raise CompressionError("\n".join(lines))
    return "\n".join(lines)
