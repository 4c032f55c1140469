"""Own check of an emitted esd_ladder netlist: the diode areas of each polarity, section by section."""

from pathlib import Path

from railda.core import N_DIODE, P_DIODE
from railda.linecheck import NetlistError, spice_number

# Relative difference below which two areas count as equal
EQUAL_TOLERANCE = 1e-6


def read_ladder(path):
    """Area (um2) of the n and p diode at each gate node of esd_ladder, section 1 first."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    ports = None
    found = {"n": {}, "p": {}}
    # the first line of a deck is its title
    for number, line in enumerate(path.read_text().splitlines()[1:], 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] != "esd_ladder":
                raise NetlistError(f"{path}:{number}: expected the esd_ladder subcircuit")
            ports = words[2:]
            continue
        if keyword == ".ends":
            break
        if ports is None:
            raise NetlistError(f"{path}:{number}: element outside the esd_ladder subcircuit")
        if keyword[0] != "x" or len(words) < 4:
            raise NetlistError(f"{path}:{number}: not a diode instance: {line.strip()}")
        name, first, second, model, *parameters = words
        values = {}
        for parameter in parameters:
            key, _, value = parameter.partition("=")
            if not value:
                raise NetlistError(f"{path}:{number}: parameter without a value: {parameter}")
            try:
                values[key.lower()] = spice_number(value)
            except NetlistError as error:
                raise NetlistError(f"{path}:{number}: {error}") from None
        if "area" not in values:
            raise NetlistError(f"{path}:{number}: diode {name} has no area")
        if model == N_DIODE and first == "VSS":
            kind, node = "n", second
        elif model == P_DIODE and second == "VDD":
            kind, node = "p", first
        else:
            raise NetlistError(f"{path}:{number}: {name} is no n diode from VSS or p diode to VDD")
        if node in found[kind]:
            raise NetlistError(f"{path}:{number}: a second {kind} diode at {node}")
        found[kind][node] = values["area"]
    else:
        raise NetlistError(f"{path}: no esd_ladder subcircuit" if ports is None
                           else f"{path}: esd_ladder is not closed by .ends")

    gates = ports[:-2]
    if not gates or ports != [f"g{index}" for index in range(1, len(gates) + 1)] + ["VDD", "VSS"]:
        raise NetlistError(f"{path}: esd_ladder ports {' '.join(ports)} are not g1, g2, ... VDD VSS")
    areas = {}
    for kind in ("n", "p"):
        strays = sorted(set(found[kind]) - set(gates))
        if strays:
            raise NetlistError(f"{path}: {kind} diode at {', '.join(strays)}, which is no gate port")
        missing = [gate for gate in gates if gate not in found[kind]]
        if missing:
            raise NetlistError(f"{path}: no {kind} diode at {', '.join(missing)}")
        areas[kind] = [found[kind][gate] for gate in gates]
    return areas


def check(path, split):
    """Raise unless the areas fall from section 1 (decreasing split) or are all equal (equal split)."""
    if split not in ("equal", "decreasing"):
        raise NetlistError(f"unknown ESD split {split!r}")
    areas = read_ladder(path)
    for kind, values in areas.items():
        for index, (before, after) in enumerate(zip(values, values[1:]), 2):
            if split == "decreasing" and not after < before:
                raise NetlistError(f"{path}: the {kind} diodes do not fall from section 1: section {index} "
                                   f"has {after:g} um2 against {before:g} um2 in section {index - 1}")
            if split == "equal" and abs(after - values[0]) > EQUAL_TOLERANCE * values[0]:
                raise NetlistError(f"{path}: the {kind} diodes of an equal split differ: section {index} "
                                   f"has {after:g} um2 against {values[0]:g} um2 in section 1")
    return areas
