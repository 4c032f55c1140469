import json
import re

import pytest

from railda.report import ReportError, read_figures, spiral_table
from railda.tables import RUN_MARK, TableError, check_generated

from conftest import CASES, LIBRARY, PLAIN_SIZED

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
        "idd", "gate_dc_load", "bias_load_shift", "startup_settle", "startup_share", "iref_spread")


def _core_inputs(tmp_path, drop_value=None, drop_operating=None, samples=30, post_log=None):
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
    operating = {corner: {**{key: 0.5 for key, _, _ in report.OPERATING_ROWS}, "s21_2g_db": 7.0 + index / 10}
                 for index, corner in enumerate(CORNERS)}
    p1db = tmp_path / "p1db"
    for index, corner in enumerate(CORNERS):
        (p1db / corner).mkdir(parents=True)
        text = (f"in_p1db_dbm = -6.5\nsmall_signal_gain_db = {6.95 + index / 10 + index / 1000:g}\n"
                f"low_step_gain_db = {6.95 + index / 10 - 0.02:g}\ncell_headroom_v = 0.05\n"
                f"source_headroom_v = 0.1\ngate_headroom_v = {0.08 - index / 100:g}\ndrain_max_v = 0.9\n"
                "gate1_swing_v = 0.13\ngate2_swing_v = 0.12\ngate3_swing_v = 0.11\n")
        (p1db / corner / "post.log").write_text(post_log(corner, text) if post_log else text)
    if drop_operating:
        del operating[drop_operating[0]][drop_operating[1]]
    figures = tmp_path / "figures.yaml"
    figures.write_text(yaml.safe_dump(operating))
    parts = tmp_path / "core_parts.yaml"
    shunt = {"name": "gate_padding1", "top": "g1", "bottom": "VSS", "side": 5.0, "count": 1, "value_ff": 52.0}
    parts.write_text(yaml.safe_dump({"padding": [shunt], "decoupling": [],
                                     "resistors": [{"name": "gate_termination", "first": "gt", "second": "vb",
                                                    "device": "sky130_fd_pr__res_generic_po", "body": False,
                                                    "width": 2.0, "length": 2.02, "count": 1}]}))
    return values, figures, parts, p1db


def _tables(tmp_path, **changes):
    from railda.report import core_tables

    from conftest import ROOT
    values, figures, parts, p1db = _core_inputs(tmp_path, **changes)
    return core_tables(PLAIN_SIZED, parts, values, figures, p1db,
                       ROOT / "signoff" / "da.limits.toml", "sign-off run 4", "compare run 2")


def test_core_tables_name_their_runs(tmp_path):
    text = _tables(tmp_path)
    assert "sign-off run 4" in text and "compare run 2" in text
    assert re.search(r"^s21_min +dB +>= 4 ", text, re.M)
    assert re.search(r"^bias_load_shift +% +<= 5 ", text, re.M)
    assert "between 10.01 and 10.30 dB" in text
    assert "``sky130_fd_pr__nfet_01v8_lvt``" in text and "gate padding1" in text


def test_ladder_rows_numbered_from_section_one(tmp_path):
    # section 1 of the decreasing split has the largest diodes; the rows keep the netlist's numbers
    import yaml

    diodes = yaml.safe_load(PLAIN_SIZED.read_text())["diodes"]
    text = _tables(tmp_path)
    for kind in ("n", "p"):
        rows = [line.split() for line in text.splitlines() if line.startswith(f"ladder {kind}")]
        assert [words[1] for words in rows] == [f"{kind}1", f"{kind}2", f"{kind}3"]
        assert [float(words[3]) for words in rows] == [size["width_um"] for size in diodes[kind]]


def test_gain_of_both_benches_by_corner(tmp_path):
    # corner i: sparam 7.0 + i / 10, p1db ac 6.95 + i / 10 + i / 1000, so the difference runs from
    # -0.05 at tt to -0.044 at ff_hot; the low step lies 0.02 + i / 1000 under the ac gain
    text = _tables(tmp_path)
    rows = {" ".join(line.split()[:-7]): line.split()[-7:] for line in text.splitlines()
            if line.startswith(("S21, sparam", "ac gain", "p1db ac less", "Low step less"))}
    assert rows["S21, sparam bench (dB)"] == ["7.00", "7.10", "7.20", "7.30", "7.40", "7.50", "7.60"]
    assert rows["ac gain, p1db bench (dB)"] == ["6.95", "7.05", "7.15", "7.25", "7.35", "7.46", "7.56"]
    assert rows["p1db ac less sparam (dB)"] == ["-0.05", "-0.05", "-0.05", "-0.05", "-0.05", "-0.04", "-0.04"]
    assert rows["Low step less ac, p1db bench (dB)"] == ["-0.020", "-0.021", "-0.022", "-0.023", "-0.024",
                                                        "-0.025", "-0.026"]
    assert "those of the p1db bench come from sign-off run 4" in text


def test_side_with_least_headroom_by_corner(tmp_path):
    # the gate side's headroom falls 10 mV a corner from 0.08 V, below the drains' 0.05 V from ss_cold on
    text = _tables(tmp_path)
    line = next(line for line in text.splitlines() if line.startswith("Least headroom"))
    assert line.split()[-7:] == ["drain", "drain", "drain", "drain", "gate", "gate", "gate"]
    gate = next(line for line in text.splitlines() if line.startswith("Gate side"))
    assert gate.split()[-7:] == ["0.080", "0.070", "0.060", "0.050", "0.040", "0.030", "0.020"]


@pytest.mark.parametrize("drain, gate, source, side", [
    (0.02, 0.05, 0.10, "drain"), (0.05, 0.02, 0.10, "gate"), (0.10, 0.05, 0.02, "source"),
    (-0.01, 0.03, 0.2, "drain"), (0.03, -0.01, 0.2, "gate"),
])
def test_binding_side_in_every_order(drain, gate, source, side):
    from railda.report import binding_side
    assert binding_side({"cell_headroom_v": drain, "gate_headroom_v": gate, "source_headroom_v": source}) == side


@pytest.mark.parametrize("changes, message", [
    ({"drop_value": ("flatness", "ss_hot")}, "no figure of flatness at ss_hot"),
    ({"drop_operating": ("ff_cold", "drain3_v")}, "no figure drain3_v at ff_cold"),
    ({"drop_operating": ("tt_hot", "s21_2g_db")}, "no figure s21_2g_db at tt_hot"),
    ({"samples": 29}, "29 samples of mc_s21_2g"),
    ({"post_log": lambda corner, text: text.replace("small_signal_gain_db", "gain") if corner == "ff_hot" else text},
     r"ff_hot/post.log: no small_signal_gain_db"),
    ({"post_log": lambda corner, text: text + "p1db.py: no output\n" if corner == "tt" else text},
     r"tt/post.log:11: not a figure"),
    ({"post_log": lambda corner, text: text.replace("= 6.95", "= nan", 1) if corner == "tt" else text},
     r"tt/post.log:2: not a figure"),
    ({"post_log": lambda corner, text: text.replace("gate_headroom_v", "gate_v") if corner == "ss_hot" else text},
     r"ss_hot/post.log: no gate_headroom_v"),
], ids=["row_value", "operating", "sparam_gain", "samples", "p1db_gain_missing", "post_log_garbled",
        "p1db_gain_not_a_number", "gate_side_missing"])
def test_core_tables_refuse_a_missing_figure(tmp_path, changes, message):
    with pytest.raises(ReportError, match=message):
        _tables(tmp_path, **changes)


def test_core_tables_refuse_a_missing_post_log(tmp_path):
    values, figures, parts, p1db = _core_inputs(tmp_path)
    (p1db / "ss_cold" / "post.log").unlink()
    from railda.report import core_tables

    from conftest import ROOT
    with pytest.raises(ReportError, match="post script output not found: .*ss_cold/post.log"):
        core_tables(PLAIN_SIZED, parts, values, figures, p1db,
                    ROOT / "signoff" / "da.limits.toml", "sign-off run 4", "compare run 2")


# committed tables against the build

GENERATED = "\n".join(["Table", "=====", "", "a    1.25", "b    2.50", "",
                       f"Figures from {{}} and from {{}}.", ""])


def _generated(*runs):
    return GENERATED.format(*runs)


def test_committed_table_naming_other_runs_passes(tmp_path):
    committed = tmp_path / "table.rst"
    committed.write_text(_generated("the run of 2026-12-20", "compare run 3"))
    check_generated(_generated(RUN_MARK, RUN_MARK), committed)


@pytest.mark.parametrize("committed, message", [
    (_generated("run 1", "run 2").replace("2.50", "2.51"), r"table.rst:5: 'b    2.51', generated from this build: "
                                                           r"'b    2.50'"),
    (_generated("run 1", "run 2").replace("1.25", "1.2"), r"table.rst:4: "),
    (_generated("run 1", "run 2").replace("Figures from", "Figures of"), r"table.rst:7: "),
    (_generated("run 1", ""), r"table.rst:7: "),
    (_generated("run 1", "run 2") + "c    3.75\n", r"table.rst:8: a line past the end"),
    ("\n".join(_generated("run 1", "run 2").splitlines()[:5]), r"ends at line 5, before the generated line ''"),
], ids=["figure_changed", "figure_shortened", "words_changed", "run_empty", "line_added", "line_dropped"])
def test_committed_table_unlike_the_build_fails(tmp_path, committed, message):
    path = tmp_path / "table.rst"
    path.write_text(committed)
    with pytest.raises(TableError, match=message):
        check_generated(_generated(RUN_MARK, RUN_MARK), path)


def test_missing_committed_table_fails(tmp_path):
    with pytest.raises(TableError, match="committed table not found"):
        check_generated(_generated(RUN_MARK, RUN_MARK), tmp_path / "table.rst")


def test_line_table_check_from_the_command(built, tmp_path, capsys):
    from railda.cli import main

    lines = str(built["folder"] / "lines.yaml")
    table = tmp_path / "line_table.rst"
    assert main(["line-table", "--lines", lines, "--run", "build 3", "--out", str(table)]) == 0
    assert main(["line-table", "--lines", lines, "--check", str(table)]) == 0
    assert capsys.readouterr().out == f"{table}: as generated from this build\n"
    table.write_text(table.read_text().replace("spiral_t", "spiral_x", 1))
    assert main(["line-table", "--lines", lines, "--check", str(table)]) == 2
    assert "generated from this build" in capsys.readouterr().err


def test_table_without_its_run_refused(built, tmp_path, capsys):
    from railda.cli import main

    arguments = ["core-table", "--signoff-run", "run 4", "--out", str(tmp_path / "core.rst")]
    assert main(arguments) == 2
    assert "name the run that made the figures: --compare-run" in capsys.readouterr().err
    assert not (tmp_path / "core.rst").exists()
