#!/usr/bin/env python3
"""Input P1dB at 2 GHz from the stepped-drive transient of benches/p1db.sp.

For each step of the drive, the FFT of the output over the step's last whole periods gives
the output power at the fundamental, and the gain is that power less the available input
power. The input P1dB is where the gain has fallen 1 dB below its value at the lowest
drive, interpolated between steps. At that drive the script also reports the least
Vds - Vdsat of the gain cells and of the drain sources, and the highest drain voltage.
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
SCHEDULE = ("frequency_hz", "first_dbm", "step_db", "steps", "step_time_s", "settle_time_s", "lead_time_s")
OPERATING = (*(f"cell{index}_vdsat_v" for index in range(1, STAGES + 1)),
             *(f"source{index}_vdsat_v" for index in range(1, STAGES + 1)), "supply_v")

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


def read_samples(path, columns=2 * (1 + STAGES)):
    """Time and the output and drain voltages, as written by wrdata on a uniform grid."""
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


def steps(times, voltages, schedule, operating):
    """Input power, gain and headroom of every step of the drive."""
    sample_time = times[1] - times[0]
    count = int(round(schedule["steps"]))
    if count < 2 or abs(schedule["steps"] - count) > 1e-9:
        raise BenchError(f"the schedule needs at least two whole steps, got {schedule['steps']!r}")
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
        drains = voltages[window, 1:]
        input_dbm = schedule["first_dbm"] + index * schedule["step_db"]
        cells = [drains[:, stage].min() - operating[f"cell{stage + 1}_vdsat_v"] for stage in range(STAGES)]
        sources = [operating["supply_v"] - drains[:, stage].max() - operating[f"source{stage + 1}_vdsat_v"]
                   for stage in range(STAGES)]
        result.append({"input_dbm": input_dbm, "gain_db": power_dbm(output) - input_dbm,
                       "cell_headroom_v": min(cells), "source_headroom_v": min(sources),
                       "drain_max_v": float(drains.max())})
    return result


def compression(rows):
    """Input P1dB, and every other figure of the rows interpolated at that drive."""
    small_signal = rows[0]["gain_db"]
    target = small_signal - 1
    for before, after in zip(rows, rows[1:]):
        if after["gain_db"] <= target:
            share = (before["gain_db"] - target) / (before["gain_db"] - after["gain_db"])
            at = {key: before[key] + share * (after[key] - before[key]) for key in before}
            return {"in_p1db_dbm": at["input_dbm"], "small_signal_gain_db": small_signal,
                    "cell_headroom_v": at["cell_headroom_v"], "source_headroom_v": at["source_headroom_v"],
                    "drain_max_v": at["drain_max_v"]}
    raise BenchError(f"the gain never falls 1 dB below its {small_signal:.2f} dB inside the sweep, "
                     f"which ends at {rows[-1]['input_dbm']:g} dBm")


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
        times, voltages = read_samples(folder / "p1db.dat")
        figures = compression(steps(times, voltages, schedule, operating))
    except BenchError as error:
        print(f"p1db.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
