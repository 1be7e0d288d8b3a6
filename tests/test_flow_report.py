import shutil
from pathlib import Path

import pytest

from thuslope import flow_report
from thuslope.flow_report import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def swap_paths(report, title):
    """The same section with its two listed paths in the other order."""
    body = flow_report.section(report, title)
    cut = body.index("Startpoint:", body.index("Startpoint:") + 1)
    first, second = body[:cut], body[cut:]
    return report.replace(body, second.rstrip("\n") + "\n\n" + first)


def make_run(tmp_path, route_log="route.log", drc_report=None):
    paths = flow_report.run_paths(tmp_path)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / route_log, paths["route_log"])
    if drc_report:
        shutil.copy(CASES / drc_report, paths["drc_report"])
    else:
        paths["drc_report"].write_text("")
    shutil.copy(CASES / "finish.rpt", paths["finish_report"])
    paths["gds"].write_text("")
    return paths


# KNOWN ANSWERS
def test_clean_route():
    assert flow_report.route_violations(text("route.log"), "") == (0, 0)


def test_route_with_shorts_takes_the_last_pass():
    assert flow_report.route_violations(text("route_short.log"), text("route_short_drc.rpt")) == (50, 0)


def test_setup_and_hold_slack():
    report = text("finish.rpt")
    assert flow_report.worst_slack(report, "max", "slow") == pytest.approx(34.85)
    assert flow_report.worst_slack(report, "min", "fast") == pytest.approx(0.13)


def test_power_per_corner():
    power = flow_report.power_watts(text("finish.rpt"))
    assert power["slow"] == pytest.approx(249e-6)
    assert power["fast"] == pytest.approx(396e-6)


def test_whole_run(tmp_path):
    make_run(tmp_path)
    figures = flow_report.read_run(tmp_path)
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(34.85)
    assert figures["hold_slack_ns"] == pytest.approx(0.13)
    assert figures["power_uw"] == pytest.approx(396)


def test_whole_run_counts_shorts(tmp_path):
    make_run(tmp_path, "route_short.log", "route_short_drc.rpt")
    assert flow_report.read_run(tmp_path)["violations"] == 50


# WORST OF UNEQUAL SLACKS, BOTH ORDERS
@pytest.mark.parametrize("kind, corner, worst", [("max", "slow", 34.85), ("min", "fast", 0.13)])
def test_worst_slack_in_either_order(kind, corner, worst):
    report = text("finish.rpt")
    swapped = swap_paths(report, f"report_checks -path_delay {kind}")
    assert swapped != report
    assert flow_report.worst_slack(swapped, kind, corner) == pytest.approx(worst)


def test_violated_slack_is_worst():
    report = text("finish.rpt").replace("0.22   slack (MET)", "-0.40   slack (VIOLATED)")
    assert flow_report.worst_slack(report, "min", "fast") == pytest.approx(-0.40)


def test_antenna_counts_in_violations():
    log = text("route.log").replace("Found 0 net violations.", "Found 3 net violations.")
    assert flow_report.route_violations(log, "") == (0, 3)


# MISSING INPUT
def test_missing_power_section_fails():
    report = text("finish.rpt")
    report = report[:report.index("finish report_power")]
    with pytest.raises(ReportError, match="report_power"):
        flow_report.power_watts(report)


def test_missing_hold_section_fails():
    report = text("finish.rpt").replace("finish report_checks -path_delay min", "finish report_other")
    with pytest.raises(ReportError, match="path_delay min"):
        flow_report.worst_slack(report, "min", "fast")


def test_wrong_corner_fails():
    report = text("finish.rpt").replace("Corner: slow", "Corner: typical")
    with pytest.raises(ReportError, match="slow corner"):
        flow_report.worst_slack(report, "max", "slow")


def test_missing_antenna_check_fails():
    log = "\n".join(line for line in text("route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(ReportError, match="antenna"):
        flow_report.route_violations(log, "")


def test_drc_report_that_disagrees_fails():
    with pytest.raises(ReportError, match="lists 0"):
        flow_report.route_violations(text("route_short.log"), "")


def test_missing_report_file_fails(tmp_path):
    paths = make_run(tmp_path)
    paths["finish_report"].unlink()
    with pytest.raises(ReportError, match="missing"):
        flow_report.read_run(tmp_path)


def test_unfinished_flow_fails(tmp_path):
    paths = make_run(tmp_path)
    paths["gds"].unlink()
    with pytest.raises(ReportError, match="6_final.gds"):
        flow_report.read_run(tmp_path)


# GARBLED NUMBERS
def test_garbled_slack_fails():
    report = text("finish.rpt").replace("34.85   slack (MET)", "34.8.5   slack (MET)")
    with pytest.raises(ReportError, match="34.8.5"):
        flow_report.worst_slack(report, "max", "slow")


def test_garbled_drc_count_fails():
    log = text("route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(ReportError, match="not a count"):
        flow_report.route_violations(log, "")


def test_garbled_power_fails():
    report = text("finish.rpt").replace("3.96e-04 100.0%", "3.96e-0x 100.0%")
    with pytest.raises(ReportError, match="3.96e-0x"):
        flow_report.power_watts(report)


def test_main_exits_nonzero_on_missing_run(tmp_path, capsys):
    assert flow_report.main(["read", str(tmp_path / "none")]) == 1
    assert "missing" in capsys.readouterr().err
