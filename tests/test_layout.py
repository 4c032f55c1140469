import os
import re
import subprocess

import klayout.db as db
import pytest

from railda.layout.spirals import DBU, LAYERS, draw_spiral, draw_strip, write_spiral
from railda.spiral import Spiral


def centre_line(points):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))


def magic_resistor(tmp_path, name, points, width):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    draw_strip(layout, cell, points, width)
    layout.write(str(tmp_path / f"{name}.gds"))
    script = tmp_path / "extract.tcl"
    script.write_text(f"gds read {name}.gds\nload {name}\nextract all\next2spice lvs\next2spice\nquit -noprompt\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(script)],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    netlist = (tmp_path / f"{name}.spice").read_text()
    found = re.findall(r"^R\S*\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_m5\s+w=(\S+)\s+l=(\S+)",
                       netlist, re.MULTILINE)
    assert len(found) == 1, netlist
    return float(found[0][0]), float(found[0][1])


@pytest.mark.parametrize("name, points", [
    ("strip_u", [(0, 150), (0, 0), (170, 0), (170, 150)]),
    ("strip_spiral_turn", [(22, 0), (120, 0), (120, 120), (0, 120), (0, -12), (132, -12)]),
])
def test_magic_reads_a_bent_strip_by_its_centre_line(tmp_path, name, points):
    width, length = magic_resistor(tmp_path, name, points, 10.0)
    assert width == pytest.approx(10.0)
    assert length == pytest.approx(centre_line(points), rel=1e-3)


def test_u_strip_hand_figure():
    assert centre_line([(0, 150), (0, 0), (170, 0), (170, 150)]) == 470


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def test_spiral_drawing_has_pins_marker_and_vias():
    spiral = Spiral(2.5)
    layout = draw_spiral(spiral)
    cell = layout.top_cell()
    assert cell.name == "spiral_t2p5"
    labels = {shape.text.string for shape in cell.shapes(layout.layer(*LAYERS["met5_label"])).each()}
    assert labels == {"outer", "inner"}
    assert _region(layout, cell, "via4").count() == 72
    marker = _region(layout, cell, "met5_resistor")
    met5 = _region(layout, cell, "met5")
    assert (marker - met5).is_empty()
    # marker area is its centre line times the width
    assert marker.area() * DBU ** 2 == pytest.approx(spiral.resistor_length() * spiral.width, rel=1e-6)


def test_schematic_carries_model_sizes(tmp_path):
    gds, schematic = write_spiral(Spiral(1.0), tmp_path)
    assert gds.is_file()
    text = schematic.read_text()
    assert ".subckt spiral_t1p0 outer inner" in text
    assert "sky130_fd_pr__res_generic_m5 w=10 l=475" in text
