import pytest

from railda.specification import SpecificationError, parse_specification, read_specification

from conftest import ROOT

GOOD = {"band_ghz": [0.5, 3.0], "z0_ohm": 50, "stages": 3, "r": 0.7, "esd_split": "decreasing",
        "esd_ratio": [3, 2, 1], "esd_total_ff": 300, "vdd": 1.2}


def test_default_design_reads():
    specification = read_specification(ROOT / "designs" / "da.yaml")
    assert specification.band_ghz == (0.5, 3.0)
    assert specification.esd_targets_ff() == pytest.approx((150, 100, 50))
    assert specification.band_centre_hz == pytest.approx(1.75e9)


def test_equal_split_shares():
    specification = parse_specification({**GOOD, "esd_split": "equal"})
    assert specification.esd_targets_ff() == pytest.approx((100, 100, 100))


def test_defaults_fill_stages_and_r():
    data = {key: value for key, value in GOOD.items() if key not in ("stages", "r")}
    specification = parse_specification(data)
    assert specification.stages == 3 and specification.r == 0.7


@pytest.mark.parametrize("key", ["band_ghz", "z0_ohm", "esd_split", "esd_total_ff", "vdd"])
def test_missing_key_named(key):
    data = {name: value for name, value in GOOD.items() if name != key}
    with pytest.raises(SpecificationError, match=f"missing key {key}"):
        parse_specification(data)


@pytest.mark.parametrize("r", [0, -0.7])
def test_r_not_positive_refused(r):
    with pytest.raises(SpecificationError, match="r must be positive"):
        parse_specification({**GOOD, "r": r})


def test_smallest_positive_r_accepted():
    assert parse_specification({**GOOD, "r": 1e-6}).r == 1e-6


def test_unknown_split_refused():
    with pytest.raises(SpecificationError, match="esd_split must be one of"):
        parse_specification({**GOOD, "esd_split": "ascending"})


def test_negative_total_refused():
    with pytest.raises(SpecificationError, match="esd_total_ff must not be negative"):
        parse_specification({**GOOD, "esd_total_ff": -0.001})


def test_zero_total_accepted():
    assert parse_specification({**GOOD, "esd_total_ff": 0}).esd_total_ff == 0


@pytest.mark.parametrize("band", [[3.0, 0.5], [1.0, 1.0], [-0.5, 3.0]])
def test_band_lower_edge_above_upper_refused(band):
    with pytest.raises(SpecificationError, match="band_ghz"):
        parse_specification({**GOOD, "band_ghz": band})


def test_unknown_kit_refused():
    with pytest.raises(SpecificationError, match="kit 'nokit' is not on this machine"):
        parse_specification({**GOOD, "kit": "nokit"})


def test_unknown_key_named():
    with pytest.raises(SpecificationError, match="unknown key bandwidth"):
        parse_specification({**GOOD, "bandwidth": 2.5})


@pytest.mark.parametrize("ratio", [[1, 2, 3], [2, 2, 1], [3, 1, 1]])
def test_ratio_that_does_not_fall_refused_for_decreasing_split(ratio):
    with pytest.raises(SpecificationError, match="must fall from section 1"):
        parse_specification({**GOOD, "esd_ratio": ratio})


def test_equal_parts_accepted_for_equal_split():
    assert parse_specification({**GOOD, "esd_split": "equal", "esd_ratio": [2, 2, 2]}).esd_split == "equal"


def test_garbled_file_refused(tmp_path):
    path = tmp_path / "da.yaml"
    path.write_text("band_ghz: [0.5, 3.0\n")
    with pytest.raises(SpecificationError, match="not valid YAML"):
        read_specification(path)


def test_key_given_twice_refused(tmp_path):
    # the second vdd would otherwise size the design at 1.8 V without a word
    path = tmp_path / "da.yaml"
    text = (ROOT / "designs" / "da.yaml").read_text()
    assert text.count("vdd: 1.2") == 1
    path.write_text(text + "vdd: 1.8\n")
    line = text.splitlines().index("vdd: 1.2") + 1
    with pytest.raises(SpecificationError, match=rf"key 'vdd' is given twice, on lines {line} and {line + 1}"):
        read_specification(path)


def test_key_given_once_in_two_mappings_accepted(tmp_path):
    from railda.files import load_yaml
    assert load_yaml("first: {vdd: 1.2}\nsecond: {vdd: 1.8}\n") == {"first": {"vdd": 1.2}, "second": {"vdd": 1.8}}


def test_missing_file_refused(tmp_path):
    with pytest.raises(SpecificationError, match="not found"):
        read_specification(tmp_path / "absent.yaml")


def test_non_number_refused():
    with pytest.raises(SpecificationError, match="vdd must be a number"):
        parse_specification({**GOOD, "vdd": "1.2 V"})
