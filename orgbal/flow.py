# ==============================================================================
# flow.py  figures of the sequencer's place-and-route run
# ==============================================================================
"""Usage: python3 -m orgbal.flow WORK

WORK is the flow's work folder (build/flow), holding the stock flow's logs
and reports and the timing logs that flow/sta.tcl wrote for each corner.
"""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CORNERS   = ("slow", "fast")
STAGE     = Path("sky130hd") / "orgbal_seq" / "base"

ROUTE_COUNT    = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_NETS   = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
WORST_SLACK    = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
MARKER_FIELDS  = ("srcs:", "bbox", "comment:")


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror or error})") from None


# ------------------------------------------------------------------------------
# Routing and DRC
# ------------------------------------------------------------------------------

def route_markers(text, label):
    """Markers in a detailed router's DRC report; an empty report holds none."""
    markers = 0
    for number, line in enumerate(text.splitlines(), start=1):
        field = line.strip()
        if not field:
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif line[0].isspace() and field.startswith(MARKER_FIELDS) and markers:
            continue
        else:
            raise FlowError(f"{label}: line {number} is not part of a marker: {field[:80]}")
    return markers


def last_count(pattern, text, label, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"{label}: no line giving the {what}")
    return int(found[-1])


def drc_items(path):
    """Markers in a KLayout report database."""
    label = Path(path).name
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{label}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{label}: no item list in the report database")
    return len(items.findall("item"))


def route_violations(logs, reports):
    """Detailed-route markers, antenna nets and KLayout DRC markers."""
    logs, reports = Path(logs), Path(reports)
    route_log = read_text(logs / "5_2_route.log")

    # The report is rewritten at the end, so it must agree with the last count
    markers = route_markers(read_text(reports / "5_route_drc.rpt"), "5_route_drc.rpt")
    logged = last_count(ROUTE_COUNT, route_log, "5_2_route.log", "detailed-route violations")
    if markers != logged:
        raise FlowError(f"5_route_drc.rpt holds {markers} markers, "
                        f"but 5_2_route.log ends with {logged}")

    antennas = last_count(ANTENNA_NETS, route_log, "5_2_route.log", "antenna check")
    return markers + antennas + drc_items(reports / "6_drc.lyrdb")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def section(text, start, end, label):
    head = text.find(start + "\n")
    tail = text.find(end + "\n", head + 1) if head >= 0 else -1
    if head < 0 or tail < 0:
        raise FlowError(f"{label}: no '{start}' section")
    return text[head + len(start) + 1:tail]


def corner_slack(text, corner, label):
    """Worst setup and hold slack of one corner's timing log."""
    if f"== corner {corner}\n" not in text:
        raise FlowError(f"{label}: not a log of the {corner} corner")

    # An unclocked register or an unconstrained end would leave paths out
    warnings = section(text, "== check_setup", "== end check_setup", label).strip()
    if warnings:
        raise FlowError(f"{label}: check_setup reports {warnings.splitlines()[0][:80]}")

    slack = {}
    for kind, value in WORST_SLACK.findall(section(text, "== worst", "== end", label)):
        if kind in slack:
            raise FlowError(f"{label}: two worst {kind} slacks")
        try:
            slack[kind] = float(value)
        except ValueError:
            raise FlowError(f"{label}: worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(slack[kind]):
            raise FlowError(f"{label}: worst {kind} slack is {value}, so no path is timed")
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"{label}: no worst {kind} slack")
    return slack["max"], slack["min"]


def worst_slack(slacks):
    """Least setup and least hold slack over corners {name: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner timed")
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return slacks[setup][0], slacks[hold][1]


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

def block_size(logs):
    path = Path(logs) / "6_report.json"
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name}: not JSON ({error})") from None
    keys = {
        "cells":         "finish__design__instance__count__stdcell",
        "registers":     "finish__design__instance__count__class:sequential_cell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2":  "finish__design__die__area",
    }
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        raise FlowError(f"{path.name}: no {missing[0]}")
    return {name: metrics[key] for name, key in keys.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(work):
    work = Path(work)
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE

    slacks = {}
    for corner in CORNERS:
        label = f"sta_{corner}.log"
        slacks[corner] = corner_slack(read_text(work / label), corner, label)
    setup, hold = worst_slack(slacks)

    figures = {
        "route_violations": route_violations(logs, reports),
        "setup_slack_ns":   setup,
        "hold_slack_ns":    hold,
    }
    return figures, slacks, block_size(logs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 1:
        print("error: usage: python3 -m orgbal.flow WORK", file=sys.stderr)
        return 2

    # Every check runs before the first figure is printed.
    try:
        figures, slacks, size = measure(argv[0])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slacks.items():
        print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"flow: {size['cells']} cells ({size['registers']} registers), "
          f"cell area {size['cell_area_um2']:.1f} um2, core {size['core_area_um2']:.1f} um2, "
          f"die {size['die_area_um2']:.1f} um2")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
