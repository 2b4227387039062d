"""Figures of the stock OpenROAD flow's run of cal_sar, read from its reports and metrics.

Usage: python3 -m measure.flow REPORTS [LOGS], the flow's reports and logs folders of the design.
"""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DRC_REPORT = "5_route_drc.rpt"
ROUTE_METRICS = "5_2_route.json"
CORNER_REPORT = "6_finish_corners.rpt"
FINAL_METRICS = "6_report.json"
# the flow's report_worst_slack and the corner report come from one session; they differ only by
# the rounding of four decimals
AGREEMENT_NS = 1e-3

SECTION = re.compile(r"^finish report_checks -path_delay (max|min) -scenes (\S+) -format slack_only\s*$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path, kind=float):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{path}: no number for {key}")
    if kind is int and value != int(value):
        raise FlowReportError(f"{path}: {key} = {value} is not a count")
    return kind(value)


def count_violations(text, path):
    """Entries of a detailed-routing DRC report: each starts with 'violation type:' and goes on
    with indented lines (srcs, bbox)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line[0].isspace():
            if line.strip() and count == 0:
                raise FlowReportError(f"{path}:{number}: detail before any 'violation type:'")
            continue
        if not line.startswith("violation type:"):
            raise FlowReportError(f"{path}:{number}: unread line {line.strip()!r}")
        count += 1
    return count


def route_violations(reports, logs):
    drc = Path(reports) / DRC_REPORT
    count = count_violations(read_text(drc), drc)
    route = Path(logs) / ROUTE_METRICS
    reported = metric(read_metrics(route), "detailedroute__route__drc_errors", route, int)
    if reported != count:
        raise FlowReportError(f"{drc} lists {count} violations, {route} counts {reported}")
    return count


def corner_slacks(text, path):
    """{corner: {"max": worst setup slack, "min": worst hold slack}} in ns, the worst group of
    each section of the corner report."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        header = SECTION.match(line)
        if header:
            delay, corner = header.groups()
            if delay in slacks.get(corner, {}):
                raise FlowReportError(f"{path}:{number}: {corner} {delay} given twice")
            section = (corner, delay)
            slacks.setdefault(corner, {})[delay] = None
            continue
        stripped = line.strip()
        if section is None or not stripped or set(stripped) <= set("=-") or stripped.split() == ["Group", "Slack"]:
            continue
        row = GROUP_ROW.match(stripped)
        if not row:
            raise FlowReportError(f"{path}:{number}: unread line {stripped!r}")
        corner, delay = section
        value = float(row.group(2))
        worst = slacks[corner][delay]
        slacks[corner][delay] = value if worst is None else min(worst, value)
    for corner in CORNERS:
        for delay in ("max", "min"):
            if slacks.get(corner, {}).get(delay) is None:
                raise FlowReportError(f"{path}: no {'setup' if delay == 'max' else 'hold'} slack at the {corner} corner")
    return {corner: slacks[corner] for corner in CORNERS}


def figures(reports, logs=None):
    """The printed figures, in order, as (name, value)."""
    logs = reports if logs is None else logs
    violations = route_violations(reports, logs)
    corner_path = Path(reports) / CORNER_REPORT
    slacks = corner_slacks(read_text(corner_path), corner_path)
    setup = min(slacks[corner]["max"] for corner in CORNERS)
    hold = min(slacks[corner]["min"] for corner in CORNERS)

    final_path = Path(logs) / FINAL_METRICS
    final = read_metrics(final_path)
    for name, key, worst in (("setup", "finish__timing__setup__ws", setup), ("hold", "finish__timing__hold__ws", hold)):
        flow_worst = metric(final, key, final_path)
        if abs(flow_worst - worst) > AGREEMENT_NS:
            raise FlowReportError(
                f"{corner_path} gives a worst {name} slack of {worst} ns, {final_path} {flow_worst} ns")

    result = [("route_violations", violations), ("setup_slack_ns", setup), ("hold_slack_ns", hold)]
    for corner in CORNERS:
        result.append((f"setup_slack_{corner}_ns", slacks[corner]["max"]))
    for corner in CORNERS:
        result.append((f"hold_slack_{corner}_ns", slacks[corner]["min"]))
    result.append(("cells", metric(final, "finish__design__instance__count__stdcell", final_path, int)))
    result.append(("cell_area_um2", metric(final, "finish__design__instance__area__stdcell", final_path)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("reports", help="the flow's reports folder of the design")
    parser.add_argument("logs", nargs="?", help="the flow's logs folder of the design (default: reports)")
    args = parser.parse_args(argv)
    try:
        result = figures(args.reports, args.logs)
    except FlowReportError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
