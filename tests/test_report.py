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
