#!/usr/bin/env python3
"""Input P1dB at 2 GHz from the stepped-drive transient of benches/p1db.sp.

For each step of the drive, the FFT of the output over the step's last whole periods gives
the output power at the fundamental, and the gain is that power less the available input
power. The input P1dB is where the gain has fallen 1 dB below the small-signal gain of the
deck's ac analysis, interpolated between steps. The low step's gain must agree with the
small-signal gain, so that an offset between the FFT and the ac analysis cannot pass into
P1dB. At that drive the script also reports the least Vds - Vdsat of the gain cells and of
the drain sources, the least gate voltage less the cells' threshold, each cell's gate swing
and the highest drain voltage.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from railda.ngspice import NgspiceError, read_table

LOAD_OHM = 50.0
STAGES = 3

# Largest difference between the low step's gain and the small-signal gain. The local runs of
# 2026-12-21 gave -0.128 dB (tt_cold) to +0.058 dB (ss_cold) on the kit's devices.
LOW_STEP_TOLERANCE_DB = 0.15

SCHEDULE = ("frequency_hz", "low_dbm", "first_dbm", "step_db", "steps", "step_time_s", "settle_time_s",
            "lead_time_s")
OPERATING = (*(f"cell{index}_vdsat_v" for index in range(1, STAGES + 1)),
             *(f"cell{index}_vth_v" for index in range(1, STAGES + 1)),
             *(f"source{index}_vdsat_v" for index in range(1, STAGES + 1)), "supply_v")
SMALL_SIGNAL = ("small_signal_gain_db",)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(ValueError):
    pass


def read_printed(text, names):
    """The `name = number` lines of the deck's output; a line of a wanted name that does not parse fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("=", 1)
        name = words[0].strip().lower()
        if name not in names:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s*", words[1]) if len(words) == 2 else None
        if not match:
            raise BenchError(f"line {number}: unparsed value of {name}: {line.strip()!r}")
        found[name] = float(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return found


def read_samples(path, columns=2 * (1 + 2 * STAGES)):
    """Time and the output, drain and gate voltages, as written by wrdata on a uniform grid."""
    try:
        rows = read_table(path, columns)
    except NgspiceError as error:
        raise BenchError(str(error)) from None
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a sample is not a finite number")
    times = data[:, 0]
    if not all(np.array_equal(times, data[:, column]) for column in range(2, columns, 2)):
        raise BenchError(f"{path}: the vectors are not on one time grid")
    step = np.diff(times)
    if np.any(step <= 0) or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise BenchError(f"{path}: the samples are not on a uniform grid")
    return times, data[:, 1::2]


def fundamental(values, sample_time, frequency):
    """Amplitude of the fundamental, by FFT over a window of whole periods."""
    count = len(values)
    bin_index = frequency * count * sample_time
    if count < 4 or abs(bin_index - round(bin_index)) > 1e-6 or round(bin_index) < 1:
        raise BenchError(f"a window of {count} samples holds no whole number of periods")
    spectrum = np.fft.rfft(values)
    return 2 * abs(spectrum[round(bin_index)]) / count


def power_dbm(amplitude, ohm=LOAD_OHM):
    """Power of a sine of peak `amplitude` into `ohm`, V^2 / 2R, in dBm."""
    if not amplitude > 0:
        raise BenchError(f"no output at the fundamental (amplitude {amplitude!r})")
    return 10 * np.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def level_dbm(schedule, index):
    """Available power of step `index`: the low step, then the sweep from first_dbm."""
    if index == 0:
        return schedule["low_dbm"]
    return schedule["first_dbm"] + (index - 1) * schedule["step_db"]


def steps(times, voltages, schedule, operating):
    """Input power, gain, headroom and gate swing of every step of the drive."""
    sample_time = times[1] - times[0]
    count = int(round(schedule["steps"]))
    if count < 3 or abs(schedule["steps"] - count) > 1e-9:
        raise BenchError(f"the schedule needs the low step and at least two more, got {schedule['steps']!r} steps")
    if not schedule["low_dbm"] < schedule["first_dbm"]:
        raise BenchError(f"the low step ({schedule['low_dbm']:g} dBm) must lie below the sweep's first level "
                         f"({schedule['first_dbm']:g} dBm)")
    per_step = schedule["step_time_s"] / sample_time
    settle = schedule["settle_time_s"] / sample_time
    lead = schedule["lead_time_s"] / sample_time
    if any(abs(value - round(value)) > 1e-6 for value in (per_step, settle, lead)) \
            or not 0 < settle < per_step or lead < 0:
        raise BenchError("the lead-in, step and settling times are not whole numbers of samples")
    per_step, settle, lead = round(per_step), round(settle), round(lead)
    if len(times) < lead + count * per_step:
        raise BenchError(f"the samples end at step {max(0, len(times) - lead) // per_step + 1} of {count}")
    result = []
    for index in range(count):
        window = slice(lead + index * per_step + settle, lead + (index + 1) * per_step)
        output = fundamental(voltages[window, 0], sample_time, schedule["frequency_hz"])
        drains = voltages[window, 1:1 + STAGES]
        gates = voltages[window, 1 + STAGES:1 + 2 * STAGES]
        input_dbm = level_dbm(schedule, index)
        cells = [drains[:, stage].min() - operating[f"cell{stage + 1}_vdsat_v"] for stage in range(STAGES)]
        sources = [operating["supply_v"] - drains[:, stage].max() - operating[f"source{stage + 1}_vdsat_v"]
                   for stage in range(STAGES)]
        overdrive = [gates[:, stage].min() - operating[f"cell{stage + 1}_vth_v"] for stage in range(STAGES)]
        row = {"input_dbm": input_dbm, "gain_db": power_dbm(output) - input_dbm,
               "cell_headroom_v": min(cells), "source_headroom_v": min(sources), "gate_headroom_v": min(overdrive),
               "drain_max_v": float(drains.max())}
        for stage in range(STAGES):
            row[f"gate{stage + 1}_swing_v"] = float(gates[:, stage].max() - gates[:, stage].min()) / 2
        result.append(row)
    return result


def compression(rows, small_signal, tolerance=LOW_STEP_TOLERANCE_DB):
    """Input P1dB against the small-signal gain, and every other figure of the rows at that drive.

    rows[0] is the low step, whose gain must lie within `tolerance` of the small-signal gain;
    the compression point is sought between the steps of the sweep that follows it.
    """
    low, sweep = rows[0], rows[1:]
    offset = low["gain_db"] - small_signal
    if not abs(offset) <= tolerance:
        raise BenchError(f"the gain at the low step ({low['input_dbm']:g} dBm) is {low['gain_db']:.3f} dB, "
                         f"{offset:+.3f} dB from the small-signal gain of {small_signal:.3f} dB, "
                         f"outside {tolerance:g} dB")
    target = small_signal - 1
    if sweep[0]["gain_db"] <= target:
        raise BenchError(f"the gain at the sweep's first level ({sweep[0]['input_dbm']:g} dBm) is already "
                         f"{small_signal - sweep[0]['gain_db']:.2f} dB below the small-signal gain")
    for before, after in zip(sweep, sweep[1:]):
        if after["gain_db"] <= target:
            share = (before["gain_db"] - target) / (before["gain_db"] - after["gain_db"])
            at = {key: before[key] + share * (after[key] - before[key]) for key in before}
            return {"in_p1db_dbm": at["input_dbm"], "small_signal_gain_db": small_signal,
                    "low_step_gain_db": low["gain_db"],
                    **{key: value for key, value in at.items() if key not in ("input_dbm", "gain_db")}}
    raise BenchError(f"the gain never falls 1 dB below the small-signal {small_signal:.2f} dB inside the sweep, "
                     f"which ends at {sweep[-1]['input_dbm']:g} dBm")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--log", default="run.log", help="the deck's output, in the folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        log = folder / arguments.log
        if not log.is_file():
            raise BenchError(f"no deck output {log}")
        text = log.read_text(errors="replace")
        schedule = read_printed(text, SCHEDULE)
        operating = read_printed(text, OPERATING)
        small_signal = read_printed(text, SMALL_SIGNAL)["small_signal_gain_db"]
        times, voltages = read_samples(folder / "p1db.dat")
        figures = compression(steps(times, voltages, schedule, operating), small_signal)
    except BenchError as error:
        print(f"p1db.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
