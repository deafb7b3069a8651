import shutil
from pathlib import Path

import pytest

import flow_reports
import run
from flow_reports import FlowError, collect, parse_antenna_log, parse_corner_slack, parse_route_log

CASES = Path(__file__).parent / "cases" / "flow"
FILES = [
    flow_reports.CORNER_REPORT,
    flow_reports.METRICS,
    flow_reports.ROUTE_LOG,
    flow_reports.ROUTE_DRC,
    flow_reports.FINAL_LOG,
    flow_reports.TIME_FILE,
]


def figures(case):
    folder = CASES / case
    return collect(folder, folder, folder / flow_reports.TIME_FILE)


def copy_case(case, destination):
    for name in FILES:
        shutil.copy(CASES / case / name, destination / name)
    return destination


def test_known_answer_slow_worse_in_setup():
    found = figures("slow_worse")
    assert found["setup_slack_ns"] == -0.1234
    assert found["hold_slack_ns"] == 0.0120


def test_known_answer_fast_worse_in_setup():
    found = figures("fast_worse")
    assert found["setup_slack_ns"] == 1.5
    assert found["hold_slack_ns"] == -0.021


def test_violations_add_last_route_count_and_final_antennas():
    found = figures("slow_worse")
    assert (found["route_violations"], found["antenna_violations"], found["violations"]) == (2, 1, 3)
    assert figures("fast_worse")["violations"] == 0


def test_extra_figures():
    found = figures("slow_worse")
    assert found["cells"] == 1232
    assert found["area_um2"] == 20355.8
    assert found["utilisation_pct"] == 38.0
    assert (found["flow_s"], found["flow_cpu_s"]) == (184, 276)


def test_worst_does_not_depend_on_line_order():
    text = (CASES / "slow_worse" / flow_reports.CORNER_REPORT).read_text()
    lines = text.splitlines()
    reordered = "\n".join(reversed(lines))
    assert flow_reports.worst_slacks(parse_corner_slack(text)) == \
        flow_reports.worst_slacks(parse_corner_slack(reordered))


def test_setup_and_hold_swapped_in_corner_report_fail(tmp_path):
    copy_case("fast_worse", tmp_path)
    report = tmp_path / flow_reports.CORNER_REPORT
    text = report.read_text().replace("setup", "swap").replace("hold", "setup").replace("swap", "hold")
    report.write_text(text)
    with pytest.raises(FlowError, match="against"):
        collect(tmp_path, tmp_path, tmp_path / flow_reports.TIME_FILE)


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, name):
    copy_case("slow_worse", tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        collect(tmp_path, tmp_path, tmp_path / flow_reports.TIME_FILE)


@pytest.mark.parametrize("name", [
    flow_reports.CORNER_REPORT,
    flow_reports.METRICS,
    flow_reports.ROUTE_LOG,
    flow_reports.FINAL_LOG,
    flow_reports.TIME_FILE,
])
def test_garbled_file_fails(tmp_path, name):
    copy_case("fast_worse", tmp_path)
    shutil.copy(CASES / "garbled" / name, tmp_path / name)
    with pytest.raises(FlowError):
        collect(tmp_path, tmp_path, tmp_path / flow_reports.TIME_FILE)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="instead of"):
        parse_corner_slack("slow setup 3.4726\nslow hold 0.2589\n")


def test_logs_without_counts_fail():
    with pytest.raises(FlowError, match="no detailed route"):
        parse_route_log("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no antenna"):
        parse_antenna_log("Report metrics stage 6, finish...\n")


def test_failed_flow_step_fails(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\texit 3\n")
    with pytest.raises(FlowError, match="exit code"):
        run.run_flow(flow_home, tmp_path / "config.mk", tmp_path)


def test_metric_that_is_not_a_number_fails():
    text = (CASES / "fast_worse" / flow_reports.METRICS).read_text().replace("1.50004", '"N/A"')
    with pytest.raises(FlowError, match="not a number"):
        flow_reports.parse_metrics(text)
