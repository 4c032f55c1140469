"""The esd_ladder's plan, its HBM current rule, its Tcl and its drawing by Magic."""

import math

import pytest

from railda.kit import KitError, read_stack_facts
from railda.layout import ladder
from railda.tables import TableError

from conftest import CASES, PLAIN_SIZED


@pytest.fixture(scope="module")
def capacity():
    return ladder.capacities()


def sections(n=(13.7, 11.17, 7.88), p=(16.56, 13.47, 9.44)):
    return [{"n_side_um": a, "p_side_um": b} for a, b in zip(n, p)]


# The current rule against hand figures

def test_wire_capacity_against_a_hand_figure():
    # met1, 0.125 ohm/sq and 0.36 um: J = sqrt(2.43e6 * 100 / (4.5e-8 * 75e-9)) = 2.68e11 A/m2,
    # times 0.36 um is 96.6 mA per um of width
    assert ladder.wire_capacity_ma_per_um(0.125, 0.36) == pytest.approx(96.6, rel=1e-3)
    # four times the sheet resistance halves it; four times the thickness doubles it
    assert ladder.wire_capacity_ma_per_um(0.5, 0.36) == pytest.approx(48.3, rel=1e-3)
    assert ladder.wire_capacity_ma_per_um(0.125, 1.44) == pytest.approx(193.2, rel=1e-3)


def test_cut_capacity_against_a_hand_figure():
    # via4: 0.8 um, 0.505 um high, 0.38 ohm: Rth = 0.505e-6 / (100 * 0.64e-12) = 7891 K/W,
    # I = sqrt(8 * 100 / (0.38 * 7891)) = 0.517 A
    assert ladder.cut_capacity_ma(0.38, 0.8, 0.505) == pytest.approx(516.5, rel=1e-3)


def test_capacities_read_from_the_kit(capacity):
    assert capacity.wire_ma_per_um["met5"] == pytest.approx(375.2, rel=1e-3)
    assert capacity.wire_ma_per_um["met3"] == pytest.approx(241.4, rel=1e-3)
    assert capacity.cut_ma["via1"] == pytest.approx(38.5, rel=1e-2)
    # Magic's squares-grid for via1: 0.15 um cuts 0.17 um apart, 0.055 um from the contact's edge
    assert capacity.cuts("via1", 0.26) == 1
    assert capacity.cuts("via1", 0.579) == 1
    assert capacity.cuts("via1", 0.58) == 2


def test_hbm_peak_and_heating_time():
    assert ladder.HBM_PEAK_A == pytest.approx(1.333, rel=1e-3)
    # an exponential of 150 ns heats as its peak held for 75 ns
    assert ladder.HEATING_TIME_S == pytest.approx(75e-9)
    assert ladder.section_currents(3) == pytest.approx([1.333, 0.1333, 0.1333], rel=1e-3)


def test_stack_facts_from_the_kit():
    facts = read_stack_facts()
    assert facts.sheet_ohm["met1"] == pytest.approx(0.125)
    assert facts.thickness_um["met3"] == pytest.approx(0.845)
    assert facts.cut_ohm["mcon"] == pytest.approx(9.3)
    assert facts.cut_size_um["via4"] == pytest.approx(0.8)
    assert facts.cut_height_um["via1"] == pytest.approx(0.27)


def test_garbled_or_missing_stack_refused(tmp_path):
    with pytest.raises(KitError, match="no cifoutput section"):
        read_stack_facts(CASES / "garbled.tech")
    # a cut layer whose size cannot be read, in an otherwise whole file
    kit = ladder.kit_root() / "libs.tech" / "magic" / "sky130A.tech"
    broken = tmp_path / "broken.tech"
    broken.write_text(kit.read_text().replace("squares-grid 190 800 800", "squares-grid 190 eight 800", 1))
    with pytest.raises(KitError, match="unreadable cut line for via4"):
        read_stack_facts(broken)
    broken.write_text(kit.read_text().replace(" contact via4", " contact viaX", 1))
    with pytest.raises(KitError, match="could not read via4 resistance"):
        read_stack_facts(broken)
    with pytest.raises(KitError, match="not found"):
        read_stack_facts(tmp_path / "absent.tech")


# The plan

def test_default_plan_carries_the_peak(capacity):
    plan = ladder.plan(sections(), capacity)
    assert [section.index for section in plan.sections] == [1, 2, 3]
    # columns left to right in section order, each bar wide enough for its current on met5 alone
    assert plan.sections[0].x_um < plan.sections[1].x_um < plan.sections[2].x_um
    for section in plan.sections:
        assert section.bar_um * capacity.wire_ma_per_um["met5"] >= section.current_a * 1e3
    use, what = ladder.check_currents(plan, capacity)
    assert use < 1.0, what


def test_wiring_short_of_the_peak_refused(capacity):
    # the met2 above section 1's n diode carries 96.6 mA per um: 8.85 um of it carries 855 mA
    plan = ladder.plan(sections(n=(8.0, 7.0, 6.0), p=(16.56, 13.47, 9.44)), capacity)
    with pytest.raises(ladder.LayoutError, match="section 1: VSS above the n diode .8.85 um of met2. carries 855"):
        ladder.check_currents(plan, capacity)


def test_wiring_just_inside_and_just_past_the_peak(capacity):
    # 13.8 um of n diode gives 14.65 um of met2 above it: 1415 mA; 12.9 um gives 13.75 um: 1328 mA
    inside = ladder.plan(sections(n=(13.8, 11.17, 7.88)), capacity)
    ladder.check_currents(inside, capacity)
    past = ladder.plan(sections(n=(12.9, 11.17, 7.88)), capacity)
    with pytest.raises(ladder.LayoutError, match="carries 1328 mA, under the 1333 mA"):
        ladder.check_currents(past, capacity)


def test_tightest_use_is_the_greatest_in_either_order():
    loose = ladder.Use("1", "loose", "", 50.0, 100.0)
    tight = ladder.Use("2", "tight", "", 90.0, 100.0)
    assert ladder.tightest([loose, tight]) is tight
    assert ladder.tightest([tight, loose]) is tight
    with pytest.raises(ladder.LayoutError, match="no wire"):
        ladder.tightest([])


def test_plan_recorded_in_the_tcl_reads_back(tmp_path, capacity):
    plan = ladder.plan(sections(), capacity)
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(ladder.ladder_tcl(sections(), capacity))
    read = ladder.read_tcl_plan(path)
    assert read.width_um == pytest.approx(plan.width_um)
    for one, other in zip(read.sections, plan.sections):
        assert one.index == other.index
        assert one.current_a == pytest.approx(other.current_a, rel=1e-5)
        assert (one.x_um, one.n_y_um, one.p_y_um, one.bar_um) == pytest.approx(
            (other.x_um, other.n_y_um, other.p_y_um, other.bar_um))


@pytest.mark.parametrize("old, new, message", [
    ("# plan section 2 ", "# plan section 2 x", "unreadable plan line"),
    ("# plan section 2 ", "# plan section 5 ", "not numbered 1 to 3"),
    ("# plan cell ", "# other ", "records no plan"),
])
def test_garbled_plan_refused(tmp_path, capacity, old, new, message):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(ladder.ladder_tcl(sections(), capacity).replace(old, new, 1))
    with pytest.raises(ladder.LayoutError, match=message):
        ladder.read_tcl_plan(path)


# fields of a plan section line after "# plan section": index, n side, p side, current, x, n y, p y, bar
FIELDS = {"current": 3, "bar": 7, "x": 4}


def with_plan_field(text, section, field, value):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith(f"# plan section {section} "):
            words[3 + FIELDS[field]] = value
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("section, field, value", [(1, "current", "nan"), (1, "bar", "nan"), (2, "x", "inf"),
                                                   (3, "current", "-inf")])
def test_plan_field_not_a_finite_number_refused(tmp_path, capacity, section, field, value):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(with_plan_field(ladder.ladder_tcl(sections(), capacity), section, field, value))
    number = next(number for number, line in enumerate(path.read_text().splitlines(), 1)
                  if line.startswith(f"# plan section {section} "))
    with pytest.raises(ladder.LayoutError, match=f"esd_ladder.tcl:{number}: unreadable plan line: # plan section {section} "):
        ladder.read_tcl_plan(path)
    with pytest.raises(ladder.LayoutError, match="unreadable plan line"):
        ladder.draw(path)
    assert not (tmp_path / "esd_ladder.magic").exists()


def test_plan_cell_not_a_finite_number_refused(tmp_path, capacity):
    path = tmp_path / "esd_ladder.tcl"
    text = ladder.ladder_tcl(sections(), capacity)
    cell = next(line for line in text.splitlines() if line.startswith("# plan cell "))
    path.write_text(text.replace(cell, "# plan cell nan " + cell.split()[-1]))
    with pytest.raises(ladder.LayoutError, match="unreadable plan line: # plan cell nan"):
        ladder.read_tcl_plan(path)


@pytest.mark.parametrize("section, current", [(1, "0.133333"), (2, "1.33333"), (3, "0.2")])
def test_plan_current_other_than_the_ladder_s_refused(tmp_path, capacity, section, current):
    # the rule is held to the ladder's own currents, 1.333 A in section 1 and 0.1333 A in the
    # others, whatever the Tcl records
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(with_plan_field(ladder.ladder_tcl(sections(), capacity), section, "current", current))
    with pytest.raises(ladder.LayoutError, match=f"section {section} records {current} A, where the ladder's rule"):
        ladder.draw(path)
    assert not (tmp_path / "esd_ladder.magic").exists()


def test_plan_current_as_rendered_reads_back(tmp_path, capacity):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(ladder.ladder_tcl(sections(), capacity))
    read = ladder.read_tcl_plan(path)
    assert [section.current_a for section in read.sections] == pytest.approx(ladder.section_currents(3), rel=1e-5)


def test_draw_refuses_a_plan_short_of_the_peak(tmp_path, capacity):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(ladder.ladder_tcl(sections(n=(8.0, 7.0, 6.0)), capacity))
    with pytest.raises(ladder.LayoutError, match="VSS above the n diode"):
        ladder.draw(path)
    assert not (tmp_path / "esd_ladder.magic").exists()


def test_plan_refuses_a_diode_narrower_than_its_bar(capacity):
    with pytest.raises(ladder.LayoutError, match="wider than its"):
        ladder.plan(sections(n=(13.7, 11.17, 3.0), p=(16.56, 13.47, 9.44)), capacity)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_bar_against_the_diode_edges(capacity, kind):
    # section 3's 4 um bar and the body's via4 inset of 0.4 um on each side need a side of 4.8 um
    sides = {"n": (13.7, 11.17, 7.88), "p": (16.56, 13.47, 9.44)}
    sides[kind] = sides[kind][:2] + (4.8,)
    assert ladder.plan(sections(**sides), capacity).sections[2].bar_um == 4.0
    sides[kind] = sides[kind][:2] + (4.79,)
    with pytest.raises(ladder.LayoutError, match="section 3 needs a 4.0 um bar for 0.13 A, wider than its 4.79 um diode"):
        ladder.plan(sections(**sides), capacity)


@pytest.mark.parametrize("width, length, message", [
    (13.705, 13.705, "off the 0.01 um grid"), (0.44, 0.44, "under 0.45"), (13.7, 13.8, "square diodes only")])
def test_side_refused(capacity, width, length, message):
    cases = sections()
    cases[1].update({"n_side_um": width, "n_length_um": length})
    with pytest.raises(ladder.LayoutError, match=f"n diode of section 2.*{message}"):
        ladder.plan(cases, capacity)


def test_side_on_the_grid_passes():
    assert ladder._side(0.45, 0.45, "n", 1) == 0.45
    assert ladder._side(13.71, 13.71, "p", 1) == 13.71


def test_empty_ladder_refused(capacity):
    with pytest.raises(ladder.LayoutError, match="no section"):
        ladder.plan([], capacity)


def test_rendered_tcl_places_each_diode_once(tmp_path, capacity):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(ladder.ladder_tcl(sections(), capacity))
    diodes = ladder.read_tcl_diodes(path)
    assert sorted(diodes) == ["xn1", "xn2", "xn3", "xp1", "xp2", "xp3"]
    assert diodes["xn1"][1] == pytest.approx(13.7)
    text = path.read_text()
    for port in ("g1", "g2", "g3", "VDD", "VSS"):
        assert f"ladder::port {port} " in text


# Drawing

def test_draw_refuses_a_missing_tcl(tmp_path):
    with pytest.raises(ladder.LayoutError, match="ladder Tcl not found"):
        ladder.draw(tmp_path / "absent.tcl")


def plan_lines(capacity):
    return "".join(line + "\n" for line in ladder.ladder_tcl(sections(), capacity).splitlines()
                   if line.startswith("# plan"))


def test_draw_fails_on_a_tcl_error(tmp_path, capacity):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(plan_lines(capacity) + "load esd_ladder -silent\nno_such_command 1 2\nquit -noprompt\n")
    with pytest.raises(ladder.LayoutError, match="magic failed"):
        ladder.draw(path)
    assert not (tmp_path / "esd_ladder.gds").exists()


def test_draw_fails_when_no_gds_is_written(tmp_path, capacity):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(plan_lines(capacity) + "load esd_ladder -silent\nquit -noprompt\n")
    with pytest.raises(ladder.LayoutError, match="no GDS was written"):
        ladder.draw(path)


def test_drawn_ladder_size(drawn_ladder, built):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn_ladder))
    box = layout.top_cell().dbbox()
    plan = ladder.plan(ladder_sections_of(built), ladder.capacities())
    assert box.width() == pytest.approx(plan.width_um, abs=0.01)
    assert box.height() == pytest.approx(plan.height_um, abs=0.01)
    assert math.isclose(box.left, 0.0, abs_tol=0.01) and math.isclose(box.bottom, 0.0, abs_tol=0.01)


def ladder_sections_of(built):
    import yaml

    from railda.core import ladder_sections

    diodes = yaml.safe_load(PLAIN_SIZED.read_text())["diodes"]
    return ladder_sections(diodes, 3)


def test_drawn_cuts_are_the_plan_s(drawn_ladder, built):
    # the current rule counts cuts as Magic fills a contact; the drawn GDS must hold that many
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(drawn_ladder))
    top = layout.top_cell()
    numbers = {"via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
    cuts = {name: db.Region(top.begin_shapes_rec(layout.find_layer(*number))) for name, number in numbers.items()}

    def inside(name, region):
        return cuts[name].inside(db.Region(region.to_itype(layout.dbu)) if isinstance(region, db.DBox)
                                 else region).count()

    capacity = ladder.capacities()
    plan = ladder.plan(ladder_sections_of(built), capacity)
    drawn = {(use.section, use.what): use.drawn for use in ladder.current_uses(plan, capacity)}
    for section in plan.sections:
        for kind, side, y in (("n", section.n_side_um, section.n_y_um), ("p", section.p_side_um, section.p_y_um)):
            body = db.DBox(section.x_um - side / 2, y - side / 2, section.x_um + side / 2, y + side / 2)
            for name in numbers:
                across, _, along, _ = drawn[(str(section.index), f"{kind} body's {name}")].split()
                assert inside(name, body) == int(across) * int(along), (section.index, kind, name)
        half = section.n_side_um / 2 + ladder.INNER_RING_UM
        frame = db.Region(db.DBox(-half - 0.2, -half - 0.2, half + 0.2, half + 0.2).to_itype(layout.dbu)) \
            - db.Region(db.DBox(-half + 0.2, -half + 0.2, half - 0.2, half - 0.2).to_itype(layout.dbu))
        frame.move(int(round(section.x_um / layout.dbu)), int(round(section.n_y_um / layout.dbu)))
        count = int(drawn[(str(section.index), "n ring to VSS, via1")].split()[0])
        assert inside("via1", frame) == count, section.index


def test_current_table_names_its_run_and_refuses_without(tmp_path, capacity):
    path = tmp_path / "esd_ladder.tcl"
    path.write_text(ladder.ladder_tcl(sections(), capacity))
    text = ladder.current_table(path, "a named run")
    assert "Figures from a named run." in text
    assert "Tightest: section 1, VSS above the n diode, at 95%" in text
    with pytest.raises(TableError, match="name the run"):
        ladder.current_table(path, " ")
    with pytest.raises(ladder.LayoutError, match="not found"):
        ladder.current_table(tmp_path / "absent.tcl", "a named run")
