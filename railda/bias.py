"""The bias cell: a constant-gm reference, its start-up, the replica branch and the buffer of vb.

The reference pair uses the gain cells' device, length and finger width, so the gm that its
resistor sets is the cells' gm per finger at their current density. A PMOS mirror copies the
reference into the core's replica. The buffer holds the average of the gate nodes g1 to g3 at
the replica's gate and drives the bias node vb, so that a DC load at the gate line moves the
cells' current little.
"""

from dataclasses import dataclass

from railda.core import HIGH_POLY_WIDTH_UM, high_poly_length, mim_plates
from railda.files import templates
from railda.primitives import (HIGH_PO, HIGH_PO_WIDTHS_UM, HIGH_POLY, MIM, N_FET, NATIVE, NATIVE_SIZES_UM, P_FET_LVT,
                               Records, Transistor, transistor_record)

BIAS_KEYS = ("reference", "resistor", "mirror", "startup", "buffer")


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Bias:
    reference_fingers: int
    pair_ratio: int
    resistor_width_um: float
    resistor_length_um: float
    mirror: Transistor
    startup_width_um: float
    startup_length_um: float
    pull_up_ohm: float
    pair: Transistor
    load: Transistor
    tail_width_um: float
    pass_device: Transistor
    sink_fingers: int
    compensation_pf: float
    sense_ohm: float


def read_bias(data, path="sized design"):
    """The bias decisions of a sized design; a missing or garbled key is named."""
    records = Records(path, BiasError)
    table = records.table(data, "bias", BIAS_KEYS)

    def sub(key, keys):
        return records.table(table, key, keys, "bias." + key)

    def number(value, key):
        return records.number(value, f"bias.{key}")

    def whole(value, key):
        return records.whole(value, f"bias.{key}")

    def transistor(container, key, label, device):
        return records.transistor(container, key, device, "bias." + label)

    reference = sub("reference", ("fingers", "pair_ratio"))
    resistor = sub("resistor", ("width_um", "length_um"))
    startup = sub("startup", ("width_um", "length_um", "pull_up_ohm"))
    buffer = sub("buffer", ("pair", "load", "tail_width_um", "pass", "sink_fingers", "compensation_pf",
                            "sense_ohm"))
    width = number(resistor["width_um"], "resistor.width_um")
    if not any(abs(width - allowed) < 1e-9 for allowed in HIGH_PO_WIDTHS_UM):
        raise BiasError(f"{path}: bias.resistor.width_um = {width:g} is not one of the widths "
                        f"{', '.join(f'{value:g}' for value in HIGH_PO_WIDTHS_UM)} um of {HIGH_PO}")
    startup_size = (number(startup["length_um"], "startup.length_um"), number(startup["width_um"], "startup.width_um"))
    if not any(abs(startup_size[0] - length) < 1e-9 and abs(startup_size[1] - size) < 1e-9
               for length, size in NATIVE_SIZES_UM):
        raise BiasError(f"{path}: bias.startup of L = {startup_size[0]:g} um and W = {startup_size[1]:g} um "
                        f"is not a size that {NATIVE} has a model for")
    return Bias(
        reference_fingers=whole(reference["fingers"], "reference.fingers"),
        pair_ratio=whole(reference["pair_ratio"], "reference.pair_ratio"),
        resistor_width_um=width,
        resistor_length_um=number(resistor["length_um"], "resistor.length_um"),
        mirror=transistor(table, "mirror", "mirror", P_FET_LVT),
        startup_width_um=startup_size[1],
        startup_length_um=startup_size[0],
        pull_up_ohm=number(startup["pull_up_ohm"], "startup.pull_up_ohm"),
        pair=transistor(buffer, "pair", "buffer.pair", N_FET),
        load=transistor(buffer, "load", "buffer.load", P_FET_LVT),
        tail_width_um=number(buffer["tail_width_um"], "buffer.tail_width_um"),
        pass_device=transistor(buffer, "pass", "buffer.pass", P_FET_LVT),
        sink_fingers=whole(buffer["sink_fingers"], "buffer.sink_fingers"),
        compensation_pf=number(buffer["compensation_pf"], "buffer.compensation_pf"),
        sense_ohm=number(buffer["sense_ohm"], "buffer.sense_ohm"),
    )


def bias_record(bias):
    """The bias decisions as the sized design writes them."""
    transistor = transistor_record
    return {
        "reference": {"fingers": bias.reference_fingers, "pair_ratio": bias.pair_ratio},
        "resistor": {"width_um": bias.resistor_width_um, "length_um": bias.resistor_length_um},
        "mirror": transistor(bias.mirror),
        "startup": {"width_um": bias.startup_width_um, "length_um": bias.startup_length_um,
                    "pull_up_ohm": bias.pull_up_ohm},
        "buffer": {"pair": transistor(bias.pair), "load": transistor(bias.load),
                   "tail_width_um": bias.tail_width_um, "pass": transistor(bias.pass_device),
                   "sink_fingers": bias.sink_fingers, "compensation_pf": bias.compensation_pf,
                   "sense_ohm": bias.sense_ohm},
    }


def replica_mirror_fingers(bias, core):
    """Fingers of the mirror branch into the replica, which runs at the reference's density."""
    fingers = bias.mirror.fingers * core.replica_fingers / bias.reference_fingers
    if abs(fingers - round(fingers)) > 1e-9:
        raise BiasError(f"the replica's {core.replica_fingers} fingers over the reference's "
                        f"{bias.reference_fingers} times the mirror's {bias.mirror.fingers} fingers "
                        f"is no whole number of mirror fingers")
    return round(fingers)


def bias_netlist(bias, core, facts, stages=3):
    """The bias cell, ports iref vb g1 .. gN VDD VSS."""
    cell = core.cell
    reference = cell.with_fingers(bias.reference_fingers)

    def sized(width_um):
        return Transistor(N_FET, cell.length_um, width_um, 1)

    side, count = mim_plates(bias.compensation_pf * 1e3, facts)
    # Divided gates sit at vb, where the gate nodes carry the line's DC load across the
    # termination and spirals, so under division the buffer senses vb itself.
    sensed = ["vb"] * stages if core.divided else [f"g{index}" for index in range(1, stages + 1)]
    reference_ua = core.reference_current_ua * bias.reference_fingers / core.replica_fingers
    devices = {
        "reference": [reference.instance("reference", "ng", "ng", "VSS", "VSS"),
                      cell.with_fingers(bias.reference_fingers * bias.pair_ratio).instance(
                          "pair", "pa", "ng", "rs", "VSS"),
                      f"xresistor rs VSS VSS {HIGH_PO} w={bias.resistor_width_um:g} l={bias.resistor_length_um:g}",
                      bias.mirror.instance("mirror_diode", "pa", "pa", "VDD", "VDD"),
                      bias.mirror.instance("mirror_reference", "ng", "pa", "VDD", "VDD")],
        "replica": [bias.mirror.with_fingers(replica_mirror_fingers(bias, core)).instance(
            "mirror_replica", "iref", "pa", "VDD", "VDD")],
        "startup": [f"xstartup VDD su ng VSS {NATIVE} w={bias.startup_width_um:g} l={bias.startup_length_um:g}",
                    f"xpull_up VDD su VSS {HIGH_POLY} w={HIGH_POLY_WIDTH_UM:g} "
                    f"l={high_poly_length(bias.pull_up_ohm, facts):g}",
                    sized(1.0).instance("startup_sense", "su", "ng", "VSS", "VSS")],
        "buffer": [sized(bias.tail_width_um).instance("tail", "tail", "ng", "VSS", "VSS"),
                   bias.pair.instance("sense_input", "load", "sensed", "tail", "VSS"),
                   bias.pair.instance("reference_input", "drive", "iref", "tail", "VSS"),
                   bias.load.instance("load_diode", "load", "load", "VDD", "VDD"),
                   bias.load.instance("load_mirror", "drive", "load", "VDD", "VDD"),
                   bias.pass_device.instance("pass", "vb", "drive", "VDD", "VDD"),
                   cell.with_fingers(bias.sink_fingers).instance("sink", "vb", "ng", "VSS", "VSS"),
                   f"xcompensation drive vb {MIM} w={side:g} l={side:g}" + (f" m={count}" if count > 1 else ""),
                   *(f"xsense{index} {sensed[index - 1]} sensed VSS {HIGH_POLY} w={HIGH_POLY_WIDTH_UM:g} "
                     f"l={high_poly_length(bias.sense_ohm, facts):g}" for index in range(1, stages + 1))],
    }
    return templates.get_template("bias.spice.j2").render(
        stages=stages, devices=devices, bias=bias, core=core, reference_ua=reference_ua,
        number=lambda value: f"{value:.6g}")
