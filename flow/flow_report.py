#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_report.py    figures of the routed controller from its reports
# ---------------------------------------------------------------------------

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
ROUTER = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
POWER = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
CELLS = re.compile(r"^cells (\d+)\s*$")
AREA = re.compile(rf"^cell_area_um2 ({NUMBER})\s*$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def only(pattern, text, what):
    found = [match for line in text.splitlines() if (match := pattern.match(line))]
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} lines found, one expected")
    return found[0]


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def worst_slack(text, what="slack"):
    """Smallest slack over every path that report_checks printed, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line or "(" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{what}: unread slack line {line.strip()!r}")
        slack = float(match[1])
        if (match[2] == "VIOLATED") != (slack < 0):
            raise ReportError(f"{what}: {slack} marked {match[2]}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{what}: no path reported")
    return min(slacks)


# ---------------------------------------------------------------------------
# Routing and design rules
# ---------------------------------------------------------------------------

def router_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = ROUTER.findall(text)
    if not counts:
        raise ReportError("route log: no violation count")
    return int(counts[-1])


def antenna_violations(text):
    return int(only(ANTENNA, text, "antenna check")[1])


def rule_violations(text):
    """Markers of the KLayout deck, without the density and coverage rules.

    Density and coverage are judged over the whole chip after its fill; a
    block alone misses them by construction. Returns (counted, left out)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError("DRC database: no categories or items")

    chip_level = set()
    for category in categories.iter("category"):
        description = (category.findtext("description") or "").lower()
        if "density" in description or "coverage" in description:
            chip_level.add(category.findtext("name"))

    counted = left_out = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        markers = int(item.findtext("multiplicity") or 1)
        if name in chip_level:
            left_out += markers
        else:
            counted += markers
    return counted, left_out


# ---------------------------------------------------------------------------
# Power and cells
# ---------------------------------------------------------------------------

def total_power_uw(text):
    return 1e6 * float(only(POWER, text, "power report")[4])


def cells(text):
    return int(only(CELLS, text, "cell count")[1]), float(only(AREA, text, "cell area")[1])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed controller.")
    parser.add_argument("--setup", required=True, help="report_checks -path_delay max, slow corner")
    parser.add_argument("--hold", required=True, help="report_checks -path_delay min, fast corner")
    parser.add_argument("--power", required=True, help="report_power, antennas and cells, typical corner")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--drc", required=True, help="KLayout report database")
    arguments = parser.parse_args(argv)

    try:
        setup = worst_slack(read(arguments.setup), "setup report")
        hold = worst_slack(read(arguments.hold), "hold report")
        router = router_violations(read(arguments.route_log))
        typical = read(arguments.power)
        antenna = antenna_violations(typical)
        drc, chip_level = rule_violations(read(arguments.drc))
        power = total_power_uw(typical)
        count, area = cells(typical)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"router violations {router}, antenna nets {antenna}, DRC markers {drc}"
          f" ({chip_level} density and coverage markers left out)")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {router + antenna + drc}")
    print(f"power_uw = {power:.1f}")
    print(f"cells = {count}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
