"""Place-and-route figures of the sequencer flow."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ROUTE_METRIC = "detailedroute__route__drc_errors"

HEADER = re.compile(r"^finish (\S+) (setup|hold)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class ReportError(Exception):
    pass


def path_slack(block, corner, delay):
    """Slack of one path, checked against the corner and delay it was asked for."""
    slacks = SLACK.findall(block)
    types = PATH_TYPE.findall(block)
    corners = CORNER.findall(block)
    if len(slacks) != 1 or len(types) != 1 or len(corners) != 1:
        raise ReportError(f"a {corner} path has no single slack, path type and corner")
    if types[0] != delay or corners[0] != corner:
        raise ReportError(f"a path under {corner} {delay} is a {corners[0]} {types[0]} path")
    value, state = float(slacks[0][0]), slacks[0][1]
    if (state == "MET" and value < 0) or (state == "VIOLATED" and value > 0):
        raise ReportError(f"slack {value} is marked {state}")
    return value


def corner_slacks(text):
    """Worst slack of each corner and check in the corner report."""
    headers = list(HEADER.finditer(text))
    sections = {}
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        key = (header.group(1), header.group(2))
        if key in sections:
            raise ReportError(f"{key[0]} {key[1]} appears twice")
        sections[key] = text[header.end():end]

    worst = {}
    for corner in CORNERS:
        for check, delay in CHECKS.items():
            body = sections.get((corner, check))
            if body is None:
                raise ReportError(f"no {corner} {check} section")
            blocks = body.split("Startpoint:")[1:]
            if not blocks:
                raise ReportError(f"no path in the {corner} {check} section")
            worst[corner, check] = min(path_slack(block, corner, delay) for block in blocks)
    return worst


def route_violations(metrics_text, drc_text):
    """Violations left by the detailed router, from its metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"route metrics have no count {ROUTE_METRIC}")
    listed = len(VIOLATION.findall(drc_text))
    if listed != count:
        raise ReportError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", help="the flow's corner report (6_corners.rpt)")
    parser.add_argument("route_metrics", help="the detailed router's metrics (5_2_route.json)")
    parser.add_argument("route_drc", help="the detailed router's DRC report (5_route_drc.rpt)")
    args = parser.parse_args(argv)

    try:
        worst = corner_slacks(read(args.corners))
        violations = route_violations(read(args.route_metrics), read(args.route_drc))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    # Show each corner, then judge the worst of them
    for (corner, check), slack in worst.items():
        print(f"flow_report: {check} slack at {corner} {slack:.3f} ns", file=sys.stderr)
    setup = min(worst[corner, "setup"] for corner in CORNERS)
    hold = min(worst[corner, "hold"] for corner in CORNERS)
    if not all(math.isfinite(value) for value in (setup, hold)):
        print("flow_report: a slack is not finite", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
