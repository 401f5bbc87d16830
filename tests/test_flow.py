import shutil
from pathlib import Path

import pytest

from sacora import flow
from sacora.flow import FlowError, corner_libraries, corner_slack, derate_pct, flow_figures, metric, read_metrics

CASES = Path(__file__).parent / "cases"


def _text(name):
    return (CASES / name).read_text()


# CORNER SLACK
def test_corner_slack_takes_the_worst_group_at_each_corner():
    slack = corner_slack(_text("flow_corners.rpt"))
    assert slack["slow"] == {"setup": pytest.approx(27.93), "hold": pytest.approx(0.26)}
    assert slack["fast"] == {"setup": pytest.approx(29.41), "hold": pytest.approx(0.12)}


def test_corner_slack_keeps_each_corner_in_either_order():
    slack = corner_slack(_text("flow_corners_swapped.rpt"))
    assert slack["fast"] == {"setup": pytest.approx(27.93), "hold": pytest.approx(0.26)}
    assert slack["slow"] == {"setup": pytest.approx(29.41), "hold": pytest.approx(0.12)}


def test_corner_slack_keeps_the_sign():
    text = _text("flow_corners.rpt").replace("0.12", "-0.12")
    assert corner_slack(text)["fast"]["hold"] == pytest.approx(-0.12)


def test_corner_slack_fails_without_a_corner():
    with pytest.raises(FlowError, match="fast"):
        corner_slack(_text("flow_corners_no_fast.rpt"))


def test_corner_slack_fails_on_an_unread_line():
    with pytest.raises(FlowError, match="line 20"):
        corner_slack(_text("flow_corners_garbled.rpt"))
    with pytest.raises(FlowError, match="no slack"):
        corner_slack(_text("flow_corners.rpt").replace("27.93", "27,93"))


def test_corner_slack_fails_on_an_empty_section():
    text = _text("flow_corners.rpt").replace("asynchronous                            0.19\n", "")
    text = text.replace("clk                                     0.12\n", "")
    with pytest.raises(FlowError, match="hold slack at the fast"):
        corner_slack(text)


def test_corner_slack_fails_on_a_repeated_section():
    with pytest.raises(FlowError, match="twice"):
        corner_slack(_text("flow_corners.rpt") + _text("flow_corners_no_fast.rpt"))


def test_corner_slack_fails_on_a_stray_corner():
    text = _text("flow_corners.rpt").replace("corner fast", "corner typical")
    with pytest.raises(FlowError):
        corner_slack(text)


def test_corner_slack_fails_on_no_report():
    with pytest.raises(FlowError):
        corner_slack("")


# DERATE
def test_derate_reads_five_percent():
    assert derate_pct(_text("flow_derate.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smallest_of_cells_and_nets():
    assert derate_pct(_text("flow_derate_split.sdc")) == pytest.approx(3.0)
    text = "set_timing_derate -late 1.0200\nset_timing_derate -early 0.9500\n"
    assert derate_pct(text) == pytest.approx(2.0)


def test_derate_of_the_wrong_sense_is_negative():
    text = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    assert derate_pct(text) == pytest.approx(-5.0)


def test_derate_fails_without_nets():
    with pytest.raises(FlowError, match="net"):
        derate_pct(_text("flow_derate_cells_only.sdc"))


def test_derate_fails_without_a_late_side():
    with pytest.raises(FlowError, match="early and late"):
        derate_pct("set_timing_derate -early 0.9500\n")


def test_derate_fails_on_an_unread_line():
    with pytest.raises(FlowError, match="line 1"):
        derate_pct("set_timing_derate -early 0.95 [get_cells u1]\nset_timing_derate -late 1.05\n")
    with pytest.raises(FlowError, match="line 2"):
        derate_pct("set_timing_derate -early 0.95\nset_timing_derate 1.05\n")


# LIBERTY AND METRICS
def test_corner_libraries_reads_both_corners():
    libraries = corner_libraries(_text("flow_report.log"))
    assert Path(libraries["slow"][0]).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert Path(libraries["fast"][0]).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"


def test_corner_libraries_fails_on_a_missing_or_swapped_corner():
    text = _text("flow_report.log")
    with pytest.raises(FlowError, match="fast"):
        corner_libraries("\n".join(line for line in text.splitlines() if "-corner fast" not in line))
    with pytest.raises(FlowError):
        corner_libraries(text.replace("_slow_1p08V", "_typ_1p20V"))


def test_metrics_read_the_final_count():
    route = read_metrics(CASES / "flow_route.json")
    assert metric(route, "detailedroute__route__drc_errors") == 3


def test_metrics_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        metric(read_metrics(CASES / "flow_finish.json"), "detailedroute__route__drc_errors")
    with pytest.raises(FlowError):
        metric({"finish__design__instance__area__stdcell": "ERR"}, "finish__design__instance__area__stdcell")
    broken = tmp_path / "broken.json"
    broken.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        read_metrics(broken)


# WHOLE RUN FOLDER
def _run_folder(root):
    logs, reports = root / "logs" / flow.STAGES, root / "reports" / flow.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_finish.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_corners_swapped.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_derate.sdc", reports / "6_corners.sdc")
    return reports


def test_flow_figures_from_a_run_folder(tmp_path):
    _run_folder(tmp_path)
    figures = flow_figures(tmp_path)
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(27.93)
    assert figures["hold_slack_ns"] == pytest.approx(0.12)
    assert figures["setup_slack_fast_ns"] == pytest.approx(27.93)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.12)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["area_um2"] == pytest.approx(30112.5)


def test_flow_figures_fail_without_a_report(tmp_path):
    reports = _run_folder(tmp_path)
    (reports / "6_corners.sdc").unlink()
    with pytest.raises(OSError):
        flow_figures(tmp_path)


def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main() == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_bench_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1


def test_bench_fails_when_a_stage_fails(tmp_path, monkeypatch, capsys):
    orfs = tmp_path / "orfs"
    orfs.mkdir()
    (orfs / "Makefile").write_text("all:\n\t@echo 'Error: global_route failed'\n\t@false\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(orfs))
    (tmp_path / "run").mkdir()
    assert flow.main() == 1
    assert "global_route failed" in capsys.readouterr().err
