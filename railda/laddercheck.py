"""Own check of an emitted esd_ladder netlist: the diode areas of each polarity, section by section."""

from pathlib import Path

from railda.layout.ladder import read_tcl_diodes
from railda.linecheck import NetlistError, spice_number
from railda.primitives import N_DIODE, P_DIODE

# Relative difference below which two areas count as equal
EQUAL_TOLERANCE = 1e-6
# The netlist prints six significant digits, so a drawn area may differ from it by 5e-6 of itself
PRINTED_TOLERANCE = 1e-5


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
    _check_split(path, split, areas)
    return areas


def _check_split(path, split, areas):
    for kind, values in areas.items():
        for index, (before, after) in enumerate(zip(values, values[1:]), 2):
            if split == "decreasing" and not after < before:
                raise NetlistError(f"{path}: the {kind} diodes do not fall from section 1: section {index} "
                                   f"has {after:g} um2 against {before:g} um2 in section {index - 1}")
            if split == "equal" and abs(after - values[0]) > EQUAL_TOLERANCE * values[0]:
                raise NetlistError(f"{path}: the {kind} diodes of an equal split differ: section {index} "
                                   f"has {after:g} um2 against {values[0]:g} um2 in section 1")


# The kit generator that draws each kind of diode, named in the ladder's Tcl
GENERATORS = {"n": N_DIODE, "p": P_DIODE}


def read_layout(path):
    """Area (um2) of the n and p diode of each section that the ladder's Tcl places, section 1 first."""
    found = {"n": {}, "p": {}}
    for name, (generator, side) in read_tcl_diodes(path).items():
        kind, index = name[1:2], name[2:]
        if not (name.startswith("x") and kind in found and index.isdigit() and int(index) >= 1):
            raise NetlistError(f"{path}: diode {name} is not named xnK or xpK")
        if generator != GENERATORS[kind]:
            raise NetlistError(f"{path}: {name} is drawn by {generator}, not {GENERATORS[kind]}")
        found[kind][int(index)] = side * side
    count = max(max(found["n"], default=0), max(found["p"], default=0))
    areas = {}
    for kind in ("n", "p"):
        missing = [f"x{kind}{index}" for index in range(1, count + 1) if index not in found[kind]]
        if missing:
            raise NetlistError(f"{path}: places no {', '.join(missing)}")
        areas[kind] = [found[kind][index] for index in range(1, count + 1)]
    return areas


def check_layout(path, split, netlist_areas):
    """Raise unless the Tcl's diodes follow the split and have the netlist's areas, section by section."""
    areas = read_layout(path)
    _check_split(path, split, areas)
    for kind in ("n", "p"):
        drawn, listed = areas[kind], netlist_areas[kind]
        if len(drawn) != len(listed):
            raise NetlistError(f"{path}: {len(drawn)} sections of {kind} diodes against {len(listed)} in the netlist")
        for index, (one, other) in enumerate(zip(drawn, listed), 1):
            if abs(one - other) > PRINTED_TOLERANCE * other:
                raise NetlistError(f"{path}: the {kind} diode of section {index} is drawn with {one:g} um2 "
                                   f"against {other:g} um2 in the netlist")
    return areas
