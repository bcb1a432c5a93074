"""Violations and worst slack of a test_entry run through logic/flow.sh."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("sky130hd/test_entry/base")

ROUTE_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


class FlowError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"no {what} count in the log")
    return int(counts[-1])


def route_violations(log):
    """Routing violations left by the last pass of the detailed router."""
    return last_count(ROUTE_VIOLATIONS, log, "routing violation")


def antenna_violations(log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    return last_count(ANTENNA_NETS, log, "antenna violation")


def drc_violations(lyrdb):
    """Items in a KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report is not valid XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("DRC report has no item list")
    return len(items.findall("item"))


def worst_slacks(report):
    """Setup and hold slack in ns from one corner's timing report."""
    found = {}
    for kind, value in WORST_SLACK.findall(report):
        if kind in found:
            raise FlowError(f"worst {kind} slack reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack '{value}'") from None
        # OpenSTA gives INF when no path is constrained
        if not math.isfinite(found[kind]):
            raise FlowError(f"worst {kind} slack is {value}, so nothing was timed")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the timing report")
    return found["max"], found["min"]


def figures(work):
    work = Path(work)
    route_log = read(work / "logs" / RUN / "5_2_route.log")
    violations = (
        route_violations(route_log)
        + antenna_violations(route_log)
        + drc_violations(read(work / "reports" / RUN / "6_drc.lyrdb"))
    )

    setup, hold = [], []
    for corner in CORNERS:
        corner_setup, corner_hold = worst_slacks(read(work / f"timing_{corner}.rpt"))
        setup.append(corner_setup)
        hold.append(corner_hold)
    return {"violations": violations, "setup_slack_ns": min(setup), "hold_slack_ns": min(hold)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="work folder of logic/flow.sh")
    args = parser.parse_args(argv)

    try:
        result = figures(args.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
