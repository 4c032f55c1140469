"""The kit's devices as our cells draw them, and the readers of their records in a sized design."""

import math
from dataclasses import dataclass

from railda.files import check_keys

N_FET = "sky130_fd_pr__nfet_01v8_lvt"
P_FET = "sky130_fd_pr__pfet_01v8"
P_FET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
N_DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
P_DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_generic_po"
HIGH_PO = "sky130_fd_pr__res_high_po"
HIGH_POLY = "sky130_fd_pr__res_xhigh_po"

# Least length and finger width that the kit's models cover (um)
MODEL_RANGE = {N_FET: (0.15, 0.42), P_FET: (0.15, 0.42), P_FET_LVT: (0.35, 0.42)}

# Widths that the kit's res_high_po has models for (um)
HIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)

# (length, width) pairs of the kit's nfet_03v3_nvt bins (um)
NATIVE_SIZES_UM = ((0.5, 1.0), (0.5, 0.42), (0.5, 0.7), (0.5, 4.0), (0.5, 10.0), (0.6, 1.0), (0.6, 0.42),
                   (0.6, 0.7), (0.8, 0.42))

# Source or drain strip beside each finger (um)
DIFFUSION_UM = 0.29


@dataclass(frozen=True)
class Transistor:
    """Fingers of equal width; um."""

    device: str
    length_um: float
    finger_width_um: float
    fingers: int

    @property
    def width_um(self):
        return self.finger_width_um * self.fingers

    def parameters(self):
        # The fingers + 1 strips are shared evenly between drain and source, and each strip's
        # perimeter includes its gate edges, as the kit's models (permod = 1) read it.
        strips = (self.fingers + 1) / 2
        diffusion = strips * self.finger_width_um * DIFFUSION_UM
        perimeter = strips * 2 * (self.finger_width_um + DIFFUSION_UM)
        # No nrd or nrs: Magic's extraction gives none, and they would add series resistance.
        return (f"w={self.width_um:g} l={self.length_um:g} nf={self.fingers} ad={diffusion:.4g} "
                f"as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    def instance(self, name, drain, gate, source, bulk):
        return f"x{name} {drain} {gate} {source} {bulk} {self.device} {self.parameters()}"

    def with_fingers(self, fingers):
        return Transistor(self.device, self.length_um, self.finger_width_um, fingers)


def transistor_record(device):
    """A transistor as the sized design writes it."""
    return {"length_um": device.length_um, "finger_width_um": device.finger_width_um, "fingers": device.fingers}


class Records:
    """Readers of a sized design's records; a missing or garbled key is named with the file's path
    and raised as `error`. `label` names a record nested under another, such as bias.mirror."""

    def __init__(self, path, error):
        self.path = path
        self.error = error

    def number(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise self.error(f"{self.path}: {key} must be a number, got {value!r}")
        if value <= 0:
            raise self.error(f"{self.path}: {key} must be positive, got {value!r}")
        return float(value)

    def whole(self, value, key):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise self.error(f"{self.path}: {key} must be a whole number from 1, got {value!r}")
        return value

    def mapping(self, data, key, label=None):
        label = label or key
        table = data.get(key)
        if not isinstance(table, dict):
            raise self.error(f"{self.path}: missing key {label}" if table is None
                             else f"{self.path}: {label} must be a mapping")
        return table

    def table(self, data, key, keys, label=None):
        """The mapping under `key`, with every one of `keys` and no other."""
        table = self.mapping(data, key, label)
        check_keys(table, label or key, keys, self.path, self.error)
        return table

    def kind(self, data, key, kinds):
        """The `kind` of the mapping under `key`, one of `kinds`."""
        kind = self.mapping(data, key).get("kind")
        if kind not in kinds:
            raise self.error(f"{self.path}: {key}.kind must be one of {', '.join(kinds)}, got {kind!r}")
        return kind

    def transistor(self, data, key, device, label=None):
        """A transistor of `device`, held to the least length and finger width of its model."""
        label = label or key
        table = self.table(data, key, ("length_um", "finger_width_um", "fingers"), label)
        length = self.number(table["length_um"], f"{label}.length_um")
        width = self.number(table["finger_width_um"], f"{label}.finger_width_um")
        fingers = self.whole(table["fingers"], f"{label}.fingers")
        least_length, least_width = MODEL_RANGE[device]
        if length < least_length - 1e-9:
            raise self.error(f"{self.path}: {label}.length_um = {length:g} is below the {least_length:g} um "
                             f"that {device} has a model for")
        if width < least_width - 1e-9:
            raise self.error(f"{self.path}: {label}.finger_width_um = {width:g} is below the {least_width:g} um "
                             f"that {device} has a model for")
        return Transistor(device, length, width, fingers)
