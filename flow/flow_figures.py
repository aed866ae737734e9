"""Honlo flow figures"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FINISH_COUNTS = {"max slew": "max_slew", "max cap": "max_capacitance", "max fanout": "max_fanout"}


class FlowError(Exception):
    pass


def say(text):
    print(text, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def read_corner_slack(text):
    """Worst slack and its group for each corner and check of 6_corner_slack.rpt."""
    blocks = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or re.fullmatch(r"-+", stripped) or re.fullmatch(r"Group\s+Slack", stripped):
            continue
        header = re.fullmatch(r"corner (\S+) check (\S+)", stripped)
        if header:
            current = (header.group(1), header.group(2))
            if current in blocks:
                raise FlowError(f"corner {current[0]} check {current[1]} is reported twice")
            blocks[current] = []
            continue
        row = re.fullmatch(r"(\S.*?)\s+(-?\d+(?:\.\d+)?)", stripped)
        if not row or current is None:
            raise FlowError(f"unparsed line in the corner slack report: {stripped}")
        blocks[current].append((float(row.group(2)), row.group(1)))

    # Keep the worst group of each block
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            rows = blocks.get((corner, check))
            if not rows:
                raise FlowError(f"the corner slack report has no {check} slack at corner {corner}")
            worst[(corner, check)] = min(rows)
    return worst


def worst_over_corners(worst, check):
    """Lowest slack of one check over both corners, with its corner and group."""
    return min((worst[(corner, check)][0], corner, worst[(corner, check)][1]) for corner in CORNERS)


def read_route_drc(text, route_log):
    """Violations listed in detailed routing's DRC report, which is empty when clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count == 0 or not line[0].isspace():
            raise FlowError(f"unparsed line in the routing DRC report: {line.strip()}")

    # Compare with the router's own last count
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not logged:
        raise FlowError("the routing log has no violation count")
    if int(logged[-1]) != count:
        raise FlowError(f"the routing DRC report lists {count} violations and the routing log {logged[-1]}")
    return count


def read_antennas(route_log, report_text):
    """Antenna net violations of the last check_antennas in the routing log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log)
    if not counts:
        raise FlowError("the routing log has no antenna check")
    count = int(counts[-1])
    if count == 0 and report_text.strip():
        raise FlowError("the antenna report lists violations that the routing log does not count")
    return count


def read_finish_counts(text):
    """Slew, capacitance and fanout violation counts of 6_finish.rpt."""
    counts = {}
    for label, name in FINISH_COUNTS.items():
        found = re.findall(rf"^{label} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
            raise FlowError(f"the finish report has no single {label} violation count")
        counts[name] = int(found[0])
    return counts


def check_derate(text):
    """The final SDC must still hold the 5% derate that every stage timed with."""
    for kind, value in (("early", 0.95), ("late", 1.05)):
        found = re.findall(rf"^set_timing_derate -{kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or abs(float(found[0]) - value) > 1e-6:
            raise FlowError(f"the final SDC has no single {kind} derate of {value}")


def flow_figures(reports, logs, results):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    check_derate(read_text(results / "6_final.sdc"))
    worst = read_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    route_log = read_text(logs / "5_2_route.log")
    drc = read_route_drc(read_text(reports / "5_route_drc.rpt"), route_log)
    antennas = read_antennas(route_log, read_text(reports / "drt_antennas.log"))
    counts = read_finish_counts(read_text(reports / "6_finish.rpt"))

    # Report the parts
    for corner in CORNERS:
        for check in CHECKS:
            slack, group = worst[(corner, check)]
            say(f"flow: {corner} corner worst {check} slack {slack:.4f} ns in group {group}")
    say(f"flow: routing DRC {drc}, antenna nets {antennas}, "
        + ", ".join(f"{name.replace('_', ' ')} {count}" for name, count in counts.items()))

    return {
        "violations": drc + antennas + sum(counts.values()),
        "setup_slack_ns": worst_over_corners(worst, "setup")[0],
        "hold_slack_ns": worst_over_corners(worst, "hold")[0],
    }


def main():
    if len(sys.argv) != 4:
        raise FlowError("usage: flow_figures.py REPORTS_DIR LOGS_DIR RESULTS_DIR")
    figures = flow_figures(*sys.argv[1:])
    say(f"violations = {figures['violations']}")
    say(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    say(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        say(f"flow: error: {error}")
        sys.exit(1)
