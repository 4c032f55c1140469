"""Batch ngspice runs on the SKY130 models, one thread and one folder a run."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from railda.kit import kit_root


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def models(self):
        return (self.process, self.res, self.cap)


def read_corners(limits_path):
    """The [[corner]] tables of a sign-off limits file."""
    path = Path(limits_path)
    if not path.is_file():
        raise NgspiceError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise NgspiceError(f"{path}: not valid TOML ({error})") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise NgspiceError(f"{path}: corner {entry!r} is incomplete ({error})") from None
    if not corners:
        raise NgspiceError(f"{path}: no [[corner]] tables")
    if not any(corner.name == "tt" for corner in corners):
        raise NgspiceError(f"{path}: no typical corner named tt")
    return corners


def model_lines(process, res="typ", cap="typ"):
    """Kit model cards for a process corner, with its passive corner swapped in."""
    combined = kit_root() / "libs.tech" / "combined"
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise NgspiceError(f"unknown process corner {process!r}")
    lines = [f".lib {combined / 'sky130.lib.spice'} {process}"]
    # Later parameter cards win, so the passive corner follows the process section.
    swaps = {"res": {"typ": "nom", "low": "low", "high": "high"},
             "cap": {"typ": "nom", "low": "low", "high": "high"}}
    for part, value in (("res", res), ("cap", cap)):
        if value not in swaps[part]:
            raise NgspiceError(f"unknown {part} corner {value!r}")
        if value != "typ":
            lines.append(f".include {combined / 'continuous' / f'parameters_{part}_{swaps[part][value]}.spice'}")
    return lines


def kit_settings():
    """The kit's ngspice settings (its spinit), so that our runs read the models as the kit means."""
    path = kit_root() / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise NgspiceError(f"the kit's ngspice settings are missing: {path}")
    lines = [line.strip() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    if not any(line.startswith("set ngbehavior") for line in lines):
        raise NgspiceError(f"{path}: no ngbehavior setting")
    return lines


def run(deck, folder, name="run"):
    """Run a deck in batch mode with the kit's settings; return its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(kit_settings() + ["set num_threads=1"]) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, env=environment)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice failed on {path} (exit {result.returncode}); see {name}.out")
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if re.match(r"\s*(Error|ERROR)\b", line)]
    if fatal:
        raise NgspiceError(f"ngspice reported errors on {path}: {fatal[0].strip()}")
    return result.stdout


VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def all_values(text):
    """Every `name = number` line, by name in lower case."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def values(text, names):
    """Pick `name = number` lines; every name asked for must be there."""
    found = all_values(text)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise NgspiceError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_table(path, columns):
    """Numbers written by wrdata, as rows of floats; a short or garbled row is an error."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"ngspice wrote no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise NgspiceError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != columns:
            raise NgspiceError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if not rows:
        raise NgspiceError(f"{path}: no data")
    return rows
