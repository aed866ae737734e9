"""Flow report parsing tests"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from flow_figures import FlowError, check_derate, flow_figures, read_corner_slack, read_finish_counts, read_route_drc, worst_over_corners  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORTS = CASES / "flow_reports"


def corner_slack_text():
    return (REPORTS / "6_corner_slack.rpt").read_text()


def reports_and_logs(tmp_path):
    """Copy the case reports into the flow's folders of reports, logs and results."""
    reports, logs, results = tmp_path / "reports", tmp_path / "logs", tmp_path / "results"
    for folder in (reports, logs, results):
        folder.mkdir()
    for name in ("6_corner_slack.rpt", "5_route_drc.rpt", "drt_antennas.log", "6_finish.rpt"):
        shutil.copy(REPORTS / name, reports / name)
    shutil.copy(REPORTS / "5_2_route.log", logs / "5_2_route.log")
    shutil.copy(REPORTS / "6_final.sdc", results / "6_final.sdc")
    return reports, logs, results


def test_known_report(tmp_path):
    figures = flow_figures(*reports_and_logs(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.3617, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1702, abs=1e-6)
    # 2 routing DRC, 0 antenna nets after the last check, 1 slew and 3 capacitance
    assert figures["violations"] == 6


def test_worst_group_of_each_corner():
    worst = read_corner_slack(corner_slack_text())
    assert worst[("slow", "setup")] == (pytest.approx(0.3617), "div")
    assert worst[("fast", "setup")] == (pytest.approx(4.8514), "div")
    assert worst[("slow", "hold")] == (pytest.approx(0.3904), "asynchronous")
    assert worst[("fast", "hold")] == (pytest.approx(0.1702), "asynchronous")


def test_worst_in_both_orders():
    # Take setup from slow and hold from fast
    worst = read_corner_slack(corner_slack_text())
    assert worst_over_corners(worst, "setup")[:2] == (pytest.approx(0.3617), "slow")
    assert worst_over_corners(worst, "hold")[:2] == (pytest.approx(0.1702), "fast")

    # Swap the corners' names, so that the worst sits in the other corner
    swapped = corner_slack_text().replace("corner slow", "corner other").replace("corner fast", "corner slow")
    swapped = swapped.replace("corner other", "corner fast")
    worst = read_corner_slack(swapped)
    assert worst_over_corners(worst, "setup")[:2] == (pytest.approx(0.3617), "fast")
    assert worst_over_corners(worst, "hold")[:2] == (pytest.approx(0.1702), "slow")


def test_block_order_does_not_matter():
    blocks = corner_slack_text().strip().split("\n\n")
    reversed_text = "\n\n".join(blocks[2:] + blocks[:2]) + "\n"
    assert read_corner_slack(reversed_text) == read_corner_slack(corner_slack_text())


def test_negative_slack():
    text = corner_slack_text().replace("0.3617", "-0.0420")
    worst = read_corner_slack(text)
    assert worst_over_corners(worst, "setup")[0] == pytest.approx(-0.042)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no hold slack at corner fast"):
        read_corner_slack((CASES / "flow_corner_slack_no_fast_hold.rpt").read_text())


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        read_corner_slack((CASES / "flow_corner_slack_garbled.rpt").read_text())


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        read_corner_slack("")


def test_route_drc_count():
    log = (REPORTS / "5_2_route.log").read_text()
    assert read_route_drc((REPORTS / "5_route_drc.rpt").read_text(), log) == 2
    assert read_route_drc("", log.replace("violations = 2.", "violations = 0.")) == 0


def test_route_drc_disagreeing_with_log_fails():
    log = (REPORTS / "5_2_route.log").read_text().replace("violations = 2.", "violations = 0.")
    with pytest.raises(FlowError, match="lists 2 violations"):
        read_route_drc((REPORTS / "5_route_drc.rpt").read_text(), log)


def test_garbled_route_drc_fails():
    log = (REPORTS / "5_2_route.log").read_text()
    with pytest.raises(FlowError, match="unparsed line"):
        read_route_drc((CASES / "flow_route_drc_garbled.rpt").read_text(), log)


def test_finish_counts():
    counts = read_finish_counts((REPORTS / "6_finish.rpt").read_text())
    assert counts == {"max_slew": 1, "max_capacitance": 3, "max_fanout": 0}


def test_finish_without_cap_count_fails():
    with pytest.raises(FlowError, match="max cap"):
        read_finish_counts((CASES / "flow_finish_no_cap.rpt").read_text())


def test_missing_report_fails(tmp_path):
    reports, logs, results = reports_and_logs(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(FlowError, match="missing report"):
        flow_figures(reports, logs, results)


def test_missing_antenna_check_fails(tmp_path):
    reports, logs, results = reports_and_logs(tmp_path)
    log = (logs / "5_2_route.log").read_text()
    (logs / "5_2_route.log").write_text("\n".join(line for line in log.splitlines() if "ANT-" not in line))
    with pytest.raises(FlowError, match="no antenna check"):
        flow_figures(reports, logs, results)


def test_derate():
    text = (REPORTS / "6_final.sdc").read_text()
    check_derate(text)
    with pytest.raises(FlowError, match="late derate"):
        check_derate(text.replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(FlowError, match="early derate"):
        check_derate("\n".join(line for line in text.splitlines() if "-early" not in line))
