import json
import math
import os
import re
import subprocess

import pytest

from railda.kit import KitError, read_capacitance_facts
from railda.pimodel import (PiModelError, crossings, oxide_agreement, pi_model, skin_factor,
                            write_pi_library)
from railda.spiral import Spiral, load_library

from conftest import LIBRARY, ROOT, expect_figure, library_cases

BAND_CENTRE_HZ = 1.75e9
FIXTURE = ROOT / "tests" / "fixtures" / "spiral_pex.json"


@pytest.fixture(scope="module")
def capacitance():
    return read_capacitance_facts()


# Magic capacitance reading

def test_capacitance_from_kit(capacitance):
    assert capacitance.met5_area == pytest.approx(6.32)
    assert capacitance.met5_perimeter == pytest.approx(38.85)
    assert capacitance.met4_area == pytest.approx(8.42)
    assert capacitance.met4_perimeter == pytest.approx(36.68)
    assert capacitance.met5_met4_overlap == pytest.approx(68.33)


def _tech(tmp_path, lines):
    path = tmp_path / "small.tech"
    path.write_text("tech\n  sky130A\nend\n\nextract\n style ngspice variants ()\n variants ()\n"
                    + "".join(f" {line}\n" for line in lines) + "end\n")
    return path


CAPACITANCE_LINES = [
    "defaultareacap     allm4 metal4 8.42",
    "defaultperimeter   allm4 metal4 36.68",
    "defaultareacap     allm5 metal5 6.32",
    "defaultperimeter   allm5 metal5 38.85",
    "defaultoverlap     allm5 metal5 allm4 metal4 68.33",
]


def test_small_tech_file_read(tmp_path):
    assert read_capacitance_facts(_tech(tmp_path, CAPACITANCE_LINES)).met5_met4_overlap == 68.33


def test_missing_tech_file_refused(tmp_path):
    with pytest.raises(KitError, match="not found"):
        read_capacitance_facts(tmp_path / "absent.tech")


def test_missing_overlap_line_refused(tmp_path):
    with pytest.raises(KitError, match="could not read met5 over met4 overlap capacitance"):
        read_capacitance_facts(_tech(tmp_path, CAPACITANCE_LINES[:-1]))


def test_garbled_capacitance_refused(tmp_path):
    lines = CAPACITANCE_LINES[:2] + ["defaultareacap     allm5 metal5 six"] + CAPACITANCE_LINES[3:]
    with pytest.raises(KitError, match="met5 area capacitance is not a number"):
        read_capacitance_facts(_tech(tmp_path, lines))


# series branch

def test_dc_resistance_of_kit_devices_in_ngspice(tmp_path, facts, capacitance):
    library = tmp_path / "spiral_pi.spice"
    write_pi_library(load_library(LIBRARY), library, facts, capacitance, BAND_CENTRE_HZ)
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined",
                          "sky130.lib.spice")
    deck = tmp_path / "dc.spice"
    deck.write_text(f"""* spiral_t1p0_pi at DC
.lib {models} tt
.include {library}
.option temp=27
Vdrive outer 0 1
Xcoil outer inner 0 spiral_t1p0_pi
Vsense inner 0 0
.control
set num_threads=1
op
let resistance = 1/i(Vsense)
print resistance
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^resistance = (\S+)", run.stdout, re.MULTILINE)
    assert len(found) == 1, run.stdout + run.stderr

    # Kit devices: rsh / (W - 2 dw) per square, dw = 0.045 um on met5 and 0.0125 um on met4.
    # ngspice 45 drops the cards' tref = 30 with a warning, so tc1 and tc2 act from 27 C
    # and vanish here; reading tref as 30 C would put met5 1% lower.
    met5 = 0.0275 * 520 / (10 - 2 * 0.045)
    met4 = 0.046 * 12 / (10 - 2 * 0.0125)
    # via landings: 2 x 0.38 ohm over 36 cuts
    via = 2 * 0.38 / 36
    # skin part at 1.75 GHz stays in series at DC: 1.508 ohm x 0.29883 + 0.0564 ohm x 0.18655
    skin = 0.029 * 52 * 0.29883 + 0.047 * 1.2 * 0.18655
    expected = met5 + met4 + via + skin
    assert expected == pytest.approx(1.9806, abs=1e-4)
    assert float(found[0]) == pytest.approx(expected, rel=0.02)


def test_met5_sheet_resistance_as_simulated(tmp_path):
    # 0.0275 x 1000 / (10 - 2 x 0.045) = 2.7750 ohm. With the card's tref = 30 C read,
    # tc1 = 3.5e-3 would give 27.2 mohm per square at 27 C and 2.7461 ohm.
    from railda import ngspice

    deck = "\n".join(["met5 strip at 27 C", *ngspice.model_lines("tt"), "v1 a 0 1",
                      "r1 a 0 sky130_fd_pr__res_generic_m5 w=10 l=1000", ".control",
                      "set num_threads=1", "option temp=27", "op", "let ohm = -1/i(v1)", "print ohm",
                      ".endc", ".end", ""])
    ohm = ngspice.values(ngspice.run(deck, tmp_path, "strip"), ["ohm"])["ohm"]
    assert ohm == pytest.approx(2.7750, rel=2e-4)


def test_skin_factor_hand_calculation():
    # met5 at 1.75 GHz: rho = 0.029 x 1.26 um = 3.654e-8 ohm m, delta = 2.2998 um,
    # t/delta = 0.54788, 1 - exp(-0.54788) = 0.42183
    depth = math.sqrt(3.654e-8 / (math.pi * 1.75e9 * 4e-7 * math.pi))
    assert depth == pytest.approx(2.2998e-6, rel=1e-4)
    assert skin_factor(0.029, 1.26, 1.75e9) == pytest.approx(0.54788 / 0.42183, rel=1e-4)


def test_skin_factor_tends_to_one_at_low_frequency():
    factors = [skin_factor(0.029, 1.26, frequency) for frequency in (1e9, 1e6, 1e3, 1.0)]
    assert factors == sorted(factors, reverse=True)
    assert factors[-1] == pytest.approx(1.0, abs=1e-5)


def test_typical_series_resistance_adds_skin_to_magic_dc(facts, capacitance):
    spiral = Spiral(1.0)
    model = pi_model(spiral, facts, capacitance, BAND_CENTRE_HZ)
    assert model.typical_series_ohm() == pytest.approx(spiral.dc_resistance(facts) + model.skin_ohm)


# shunt branches

def test_oxide_capacitance_hand_calculation(facts, capacitance):
    # spiral_t1p0 met5: one path of 500 um centre line and one of 20 um, each with two 5 um
    # end extensions, so 5400 um2 and 2 * 500 + 40 + 2 * 20 + 40 = 1120 um of edge.
    # 100 um of edge faces other met5 across 2 um (leads 2 * 30, landing corners 2 * 10 twice).
    # The two 10 x 10 um met4 landings lie under met5; the underpass is 12 + 10 um long.
    met5 = (5400 - 200) * 6.32 + (1120 - 100) * 38.85
    met4 = 22 * 10 * 8.42 + 2 * (22 + 10) * 36.68
    expected_ff = (met5 + met4) / 1000
    assert expected_ff == pytest.approx(76.691, abs=1e-3)
    model = pi_model(Spiral(1.0), facts, capacitance, BAND_CENTRE_HZ)
    assert model.oxide_ff == pytest.approx(expected_ff, rel=1e-9)
    assert model.port_oxide_ff == pytest.approx(expected_ff / 2)


def test_feedthrough_hand_calculation(facts, capacitance):
    # spiral_t3p0: the underpass runs from y = -60 to -96 um under the bottom sides of
    # rings 1 and 2 at -72 and -84 um; each crossing is 10 x 10 um at 68.33 aF/um2
    spiral = Spiral(3.0)
    assert crossings(spiral) == 2
    model = pi_model(spiral, facts, capacitance, BAND_CENTRE_HZ)
    assert model.feedthrough_ff == pytest.approx(2 * 100 * 68.33 / 1000)


def test_substrate_hand_calculation(facts, capacitance):
    # the segments of spiral_t1p0 cover 532 um by 10 um, so 2660 um2 under each port
    area = 2660e-12
    model = pi_model(Spiral(1.0), facts, capacitance, BAND_CENTRE_HZ)
    assert model.substrate_ff == pytest.approx(area * 11.7 * 8.8541878128e-12 / 10e-6 * 1e15)
    assert model.substrate_ohm == pytest.approx(0.1 * 10e-6 / area)


@pytest.mark.parametrize("spiral", library_cases("oxide"))
def test_oxide_capacitance_near_extraction(spiral, facts, capacitance):
    figures = json.loads(FIXTURE.read_text())
    model = pi_model(spiral, facts, capacitance, BAND_CENTRE_HZ)
    extracted = figures.get(f"{spiral.name}.wiring_fF")
    expect_figure(oxide_agreement(model.oxide_ff, extracted),
                  f"pi-model {model.oxide_ff:.1f} fF against {extracted} fF extracted")


@pytest.mark.parametrize("model_ff, agrees", [(125.1, False), (124.9, True),
                                               (74.9, False), (75.1, True)])
def test_oxide_agreement_edges(model_ff, agrees):
    assert oxide_agreement(model_ff, 100.0) is agrees


@pytest.mark.parametrize("extracted", [None, "80.3 fF", float("nan"), 0.0])
def test_missing_or_garbled_extracted_figure_refused(extracted):
    with pytest.raises(PiModelError, match="extracted capacitance"):
        oxide_agreement(80.0, extracted)


# library file

def test_library_file_names_pi_cells(tmp_path, facts, capacitance):
    path = tmp_path / "spiral_pi.spice"
    write_pi_library([Spiral(2.5)], path, facts, capacitance, BAND_CENTRE_HZ)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* ") and "railda" in lines[1] and "railda/pimodel.py" in lines[1]
    assert lines[2] == "* Skin effect at 1.75 GHz, substrate 10 ohm cm over 10 um."
    assert ".subckt spiral_t2p5_pi outer inner sub" in lines
    assert not any(re.match(r"\.subckt spiral_t2p5\s", line) for line in lines)
    assert "Rmet5 series_met5 series_met4 sky130_fd_pr__res_generic_m5 w=10 l=1432" in lines


@pytest.mark.parametrize("frequency", [0, -1.75e9, float("nan"), None])
def test_bad_band_centre_refused(frequency, facts, capacitance):
    with pytest.raises(ValueError, match="band centre frequency"):
        pi_model(Spiral(1.0), facts, capacitance, frequency)


# kit resistor cards at the corners

def test_metal_resistor_cards_by_corner():
    from railda.kit import read_metal_resistors
    typical, high = read_metal_resistors("typ"), read_metal_resistors("high")
    assert typical["met5"].sheet_ohm == pytest.approx(0.0275)
    assert high["met5"].sheet_ohm == pytest.approx(0.032)
    assert typical["met5"].edge_um == pytest.approx(0.045)
    # 0.0275 x 1000 / 9.91 x (1 + 3.5e-3 x 98 - 7.5e-7 x 98^2) = 3.7070 ohm at 125 C
    assert typical["met5"].ohm(10, 1000, 125) == pytest.approx(3.7070, rel=1e-4)


def test_unknown_resistance_corner_refused():
    from railda.kit import read_metal_resistors
    with pytest.raises(KitError, match="unknown resistance corner"):
        read_metal_resistors("nominal")


def test_garbled_resistor_parameters_refused(tmp_path):
    import shutil
    from railda.kit import kit_root, read_metal_resistors
    source = kit_root() / "libs.tech" / "combined" / "continuous"
    for name in ("parameters_res_nom.spice", "models_resistors.spice"):
        shutil.copy(source / name, tmp_path / name)
    path = tmp_path / "parameters_res_nom.spice"
    path.write_text(path.read_text().replace("sw_sky130_fd_pr__res_generic_m5_rs = {0.0275", "sw_sky130_fd_pr__res_generic_m5_rs = {x"))
    with pytest.raises(KitError, match="could not read sw_sky130_fd_pr__res_generic_m5_rs"):
        read_metal_resistors("typ", tmp_path)
