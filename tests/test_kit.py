import pytest

from railda.kit import KitError, read_metal_facts

from conftest import CASES


def test_met5_sheet_resistance_from_kit(facts):
    assert facts.sheet_ohm["met5"] == pytest.approx(0.029)
    assert facts.sheet_ohm["met4"] == pytest.approx(0.047)
    assert facts.via_ohm["via4"] == pytest.approx(0.38)
    assert facts.thickness_um["met5"] == pytest.approx(1.26)
    assert facts.bottom_um["met5"] > facts.bottom_um["met4"] + facts.thickness_um["met4"]


def test_missing_tech_file_refused(tmp_path):
    with pytest.raises(KitError, match="not found"):
        read_metal_facts(tmp_path / "absent.tech")


def test_garbled_tech_file_refused():
    with pytest.raises(KitError, match="met5 sheet resistance"):
        read_metal_facts(CASES / "garbled.tech")


def test_sheet_resistance_out_of_range_refused():
    with pytest.raises(KitError, match="out of range"):
        read_metal_facts(CASES / "out_of_range.tech")


def test_file_without_extract_section_refused(tmp_path):
    path = tmp_path / "empty.tech"
    path.write_text("tech\n  sky130A\nend\n")
    with pytest.raises(KitError, match="no extract section"):
        read_metal_facts(path)


def test_unknown_kit_refused(monkeypatch):
    from railda.kit import kit_root
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")
