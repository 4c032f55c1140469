import json

import pytest

from railda.report import ReportError, read_figures, spiral_table

from conftest import CASES, LIBRARY

NAMES = ["spiral_t1p0", "spiral_t1p5", "spiral_t2p0", "spiral_t2p5", "spiral_t3p0", "spiral_t3p5"]


def _report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    return path


def _all_figures():
    figures = {}
    for index, name in enumerate(NAMES):
        figures[f"{name}.wiring_fF"] = 80.0 + index
        figures[f"{name}.area_um2"] = 20000.0 + index
    return figures


def test_table_names_the_run(tmp_path):
    text = spiral_table(LIBRARY, _report(tmp_path, _all_figures()), "run 7 of the night")
    assert "run 7 of the night" in text
    assert "``spiral_t3p5`` 3.5" in text
    assert "85.0" in text and "20005" in text


def test_missing_report_refused(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        read_figures(tmp_path / "report.json")


def test_garbled_report_refused():
    with pytest.raises(ReportError, match="not valid JSON"):
        read_figures(CASES / "report_garbled.json")


def test_report_without_figures_refused(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(ReportError, match="no figures"):
        read_figures(path)


@pytest.mark.parametrize("figure", ["spiral_t2p5.wiring_fF", "spiral_t1p0.area_um2"])
def test_missing_figure_refused(tmp_path, figure):
    figures = _all_figures()
    del figures[figure]
    with pytest.raises(ReportError, match=figure.replace(".", r"\.")):
        spiral_table(LIBRARY, _report(tmp_path, figures), "run")


def test_non_number_figure_refused(tmp_path):
    figures = _all_figures()
    figures["spiral_t2p0.area_um2"] = "28644"
    with pytest.raises(ReportError, match="spiral_t2p0.area_um2"):
        spiral_table(LIBRARY, _report(tmp_path, figures), "run")


def test_unnamed_run_refused(tmp_path):
    with pytest.raises(ReportError, match="name the sign-off run"):
        spiral_table(LIBRARY, _report(tmp_path, _all_figures()), " ")


def test_capacitance_fixture_copies_every_spiral(tmp_path):
    from railda.report import spiral_capacitance_fixture

    data = json.loads(spiral_capacitance_fixture(LIBRARY, _report(tmp_path, _all_figures())))
    assert data == {f"{name}.wiring_fF": 80.0 + index for index, name in enumerate(NAMES)}


def test_capacitance_fixture_missing_figure_refused(tmp_path):
    from railda.report import spiral_capacitance_fixture

    figures = _all_figures()
    del figures["spiral_t3p5.wiring_fF"]
    with pytest.raises(ReportError, match="spiral_t3p5.wiring_fF"):
        spiral_capacitance_fixture(LIBRARY, _report(tmp_path, figures))


def test_line_table_from_a_build(built):
    from railda.report import line_table

    text = line_table(built["folder"] / "lines.yaml", "build 3")
    assert "Figures from build 3." in text
    assert text.count("\ngate ") == 3 and text.count("\ndrain ") == 3


def test_line_table_garbled_refused(tmp_path):
    from railda.report import line_table

    path = tmp_path / "lines.yaml"
    path.write_text("z0_ohm: 50\n")
    with pytest.raises(ReportError, match="not a line table"):
        line_table(path, "run")
    with pytest.raises(ReportError, match="not found"):
        line_table(tmp_path / "absent.yaml", "run")


def test_oxide_check_fails_past_the_limit_unless_listed(tmp_path):
    from railda.cli import main

    figures = _all_figures()
    # the model gives 76.7 fF at one turn, 26% below this figure
    figures["spiral_t1p0.wiring_fF"] = 76.7 / 0.74
    report = _report(tmp_path, figures)
    pending = tmp_path / "pending"
    # the other stand-in figures lie far from their models, so they are listed
    others = [name for name in NAMES if name != "spiral_t1p0"]
    pending.write_text("".join(f"miss:oxide_{name}  far off\n" for name in others))
    assert main(["check-oxide", "--report", str(report), "--pending", str(pending)]) == 2
    pending.write_text("".join(f"miss:oxide_{name}  far off\n" for name in NAMES))
    assert main(["check-oxide", "--report", str(report), "--pending", str(pending)]) == 0


def test_oxide_check_without_report_fails(tmp_path):
    from railda.cli import main

    assert main(["check-oxide", "--report", str(tmp_path / "report.json")]) == 2


# core tables

CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ROWS = ("s21_min", "flatness", "s11_max", "s22_max", "gd_spread", "s21_min_4g", "esd_cap_n", "esd_cap_p", "p1db",
        "idd")


def _core_inputs(tmp_path, drop_value=None, drop_operating=None, samples=30):
    import yaml

    from railda import report

    lines = ["row,where,value,unit,netlist"]
    for row in ROWS:
        for index, corner in enumerate(CORNERS):
            if (row, corner) != drop_value:
                lines.append(f"{row},{corner},{index + 1}.5,dB,schematic")
    for row in ("mc_s21_2g", "mc_idd"):
        lines += [f"{row},tt sample {sample},{10 + sample / 100},dB,schematic" for sample in range(1, samples + 1)]
    values = tmp_path / "values.csv"
    values.write_text("\n".join(lines) + "\n")
    operating = {corner: {key: 0.5 for key, _, _ in report.OPERATING_ROWS} for corner in CORNERS}
    if drop_operating:
        del operating[drop_operating[0]][drop_operating[1]]
    figures = tmp_path / "figures.yaml"
    figures.write_text(yaml.safe_dump(operating))
    parts = tmp_path / "core_parts.yaml"
    shunt = {"name": "gate_padding1", "top": "g1", "bottom": "VSS", "side": 5.0, "count": 1, "value_ff": 52.0}
    parts.write_text(yaml.safe_dump({"padding": [shunt], "decoupling": [],
                                     "resistors": [{"name": "gate_termination", "first": "gt", "second": "vb",
                                                    "width": 2.0, "length": 2.02}]}))
    return values, figures, parts


def _tables(tmp_path, **changes):
    from railda.report import core_tables

    from conftest import ROOT
    values, figures, parts = _core_inputs(tmp_path, **changes)
    return core_tables(ROOT / "designs" / "da.sized.yaml", parts, values, figures,
                       ROOT / "signoff" / "da.limits.toml", "sign-off run 4", "compare run 2")


def test_core_tables_name_their_runs(tmp_path):
    text = _tables(tmp_path)
    assert "sign-off run 4" in text and "compare run 2" in text
    assert "s21_min    dB   >= 4" in text
    assert "between 10.01 and 10.30 dB" in text
    assert "``sky130_fd_pr__nfet_01v8_lvt``" in text and "gate padding1" in text


@pytest.mark.parametrize("changes, message", [
    ({"drop_value": ("flatness", "ss_hot")}, "no figure of flatness at ss_hot"),
    ({"drop_operating": ("ff_cold", "drain3_v")}, "no figure drain3_v at ff_cold"),
    ({"samples": 29}, "29 samples of mc_s21_2g"),
])
def test_core_tables_refuse_a_missing_figure(tmp_path, changes, message):
    with pytest.raises(ReportError, match=message):
        _tables(tmp_path, **changes)
