"""The amplifier's YAML specification, read and checked."""

import math
from dataclasses import dataclass
from pathlib import Path

from railda.files import read_mapping
from railda.kit import KIT

SPLITS = ("equal", "decreasing")

REQUIRED = ("band_ghz", "z0_ohm", "esd_split", "esd_total_ff", "vdd")
DEFAULTS = {"stages": 3, "r": 0.7, "kit": KIT, "esd_ratio": [3, 2, 1]}


class SpecificationError(ValueError):
    pass


@dataclass(frozen=True)
class Specification:
    name: str
    band_ghz: tuple
    z0_ohm: float
    stages: int
    r: float
    esd_split: str
    esd_total_ff: float
    esd_ratio: tuple
    vdd: float
    kit: str

    @property
    def band_centre_hz(self):
        return sum(self.band_ghz) / 2 * 1e9

    def esd_shares(self):
        """Share of the total ESD capacitance in each section, section 1 first."""
        if self.esd_split == "equal":
            return tuple(1 / self.stages for _ in range(self.stages))
        total = sum(self.esd_ratio)
        return tuple(part / total for part in self.esd_ratio)

    def esd_targets_ff(self):
        return tuple(self.esd_total_ff * share for share in self.esd_shares())


def _number(key, value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{path}: {key} must be a number, got {value!r}")
    return float(value)


def read_specification(path):
    data = read_mapping(path, "specification", SpecificationError)
    return parse_specification(data, Path(path).stem, path)


def parse_specification(data, name="design", path="specification"):
    for key in REQUIRED:
        if key not in data:
            raise SpecificationError(f"{path}: missing key {key}")
    known = set(REQUIRED) | set(DEFAULTS)
    unknown = sorted(set(data) - known)
    if unknown:
        raise SpecificationError(f"{path}: unknown key {', '.join(unknown)}")
    values = {**DEFAULTS, **data}

    band = values["band_ghz"]
    if not isinstance(band, list) or len(band) != 2:
        raise SpecificationError(f"{path}: band_ghz must be [lower, upper] in GHz")
    lower, upper = (_number("band_ghz", edge, path) for edge in band)
    if not 0 < lower < upper:
        raise SpecificationError(f"{path}: band_ghz lower edge {lower} must be positive and "
                                 f"below the upper edge {upper}")

    z0 = _number("z0_ohm", values["z0_ohm"], path)
    if z0 <= 0:
        raise SpecificationError(f"{path}: z0_ohm must be positive, got {z0}")

    stages = values["stages"]
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise SpecificationError(f"{path}: stages must be a whole number from 1, got {stages!r}")

    r = _number("r", values["r"], path)
    if r <= 0:
        raise SpecificationError(f"{path}: r must be positive, got {r}")

    split = values["esd_split"]
    if split not in SPLITS:
        raise SpecificationError(f"{path}: esd_split must be one of {', '.join(SPLITS)}, got {split!r}")

    total = _number("esd_total_ff", values["esd_total_ff"], path)
    if total < 0:
        raise SpecificationError(f"{path}: esd_total_ff must not be negative, got {total}")

    ratio = values["esd_ratio"]
    if not isinstance(ratio, list) or len(ratio) != stages:
        raise SpecificationError(f"{path}: esd_ratio must list one part for each of the {stages} stages")
    ratio = tuple(_number("esd_ratio", part, path) for part in ratio)
    if any(part <= 0 for part in ratio):
        raise SpecificationError(f"{path}: esd_ratio parts must be positive")
    if split == "decreasing" and any(a <= b for a, b in zip(ratio, ratio[1:])):
        raise SpecificationError(f"{path}: esd_ratio of a decreasing split must fall from section 1")

    vdd = _number("vdd", values["vdd"], path)
    if vdd <= 0:
        raise SpecificationError(f"{path}: vdd must be positive, got {vdd}")

    kit = values["kit"]
    if kit != KIT:
        raise SpecificationError(f"{path}: kit {kit!r} is not on this machine; Railda sizes for {KIT}")

    return Specification(name=name, band_ghz=(lower, upper), z0_ohm=z0, stages=stages, r=r,
                         esd_split=split, esd_total_ff=total, esd_ratio=ratio, vdd=vdd, kit=kit)
