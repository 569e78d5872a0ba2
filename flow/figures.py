# ------------------------------------------------------------------------------
# figures.py  flow figures from the router's and the timer's reports
# ------------------------------------------------------------------------------

import os
import re
import sys

STAGE = os.path.join("ihp-sg13g2", "copsteer_logic", "base")
CORNERS = ("slow", "fast")

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^violation type:", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
PATH_GROUP = re.compile(r"^Path Group: (\S+)\s*$", re.M)
CLOCK_EDGE = re.compile(r"^\s*\S+\s+\S+\s+clock (\S+) \((rise|fall) edge\)\s*$", re.M)
UNCERTAINTY = re.compile(r"^\s*(\S+)\s+\S+\s+(?:inter-)?clock uncertainty\s*$", re.M)
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 ", re.M)
CELL_ROW = re.compile(r"^\s+(Fill cell|Total)\s+(\d+)\s+\S+\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%\s*$", re.M)


class ReportError(Exception):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what}: cannot read '{text}'")


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def only(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches, expected one")
    return found[0]


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(log, drc_report):
    """Violations after the router's last iteration, which its DRC report must agree with."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("route log holds no violation count")
    done = log.rfind(ROUTE_DONE)
    last = list(ROUTE_COUNT.finditer(log))[-1]
    if done < last.end():
        raise ReportError("route log does not end its detailed routing after the last count")
    count = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != count:
        raise ReportError(f"route log counts {count} violations, its DRC report lists {listed}")
    return count


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def sections(text):
    parts = {}
    for block in re.split(r"^== ", text, flags=re.M)[1:]:
        name, _, body = block.partition("\n")
        if name in parts:
            raise ReportError(f"section {name} appears twice")
        parts[name.strip()] = body
    return parts


def section(parts, name):
    if name not in parts:
        raise ReportError(f"report has no section {name}")
    return parts[name]


def worst_slack(body, check):
    """Least slack of the listed paths, checked against the timer's own worst slack."""
    kind, reported = only(WORST_SLACK, body, f"{check} worst slack")
    if kind != {"setup": "max", "hold": "min"}[check]:
        raise ReportError(f"{check} section reports worst slack {kind}")
    paths = [number(value, f"{check} path slack") for value in PATH_SLACK.findall(body)]
    if not paths:
        raise ReportError(f"{check} section lists no path")
    worst = min(paths)
    if abs(worst - number(reported, f"{check} worst slack")) > 1e-4:
        raise ReportError(f"{check}: worst listed path {worst} differs from worst slack {reported}")
    return worst


# The latches take the outputs on the falling edge and close on the rising
# one. OpenSTA once dropped the falling-edge check without a word, so each
# section must show the outputs' path on its own edge, and the setup path
# must carry the clock's jitter and duty-cycle error.
OUTPUT_EDGE = {"setup": "fall", "hold": "rise"}


def output_path(body, check):
    paths = [path for path in re.split(r"^Startpoint:", body, flags=re.M)[1:]
             if PATH_GROUP.findall(path) == ["outputs"]]
    if len(paths) != 1:
        raise ReportError(f"{check} section lists {len(paths)} paths of the outputs group, expected one")
    path = paths[0]
    edges = CLOCK_EDGE.findall(path)
    if len(edges) != 2:
        raise ReportError(f"{check} path of the outputs names {len(edges)} clock edges, expected two")
    _, capture = edges[1]
    if capture != OUTPUT_EDGE[check]:
        raise ReportError(f"{check} path of the outputs is captured on the {capture} edge, "
                          f"not the {OUTPUT_EDGE[check]} edge")
    if check == "setup":
        uncertainty = [number(value, "clock uncertainty") for value in UNCERTAINTY.findall(path)]
        if len(uncertainty) != 1 or uncertainty[0] >= 0.0:
            raise ReportError("setup path of the outputs carries no clock uncertainty")
    return path


def corner_slacks(text, corner):
    if not re.search(rf"^corner {corner}\s*$", text, re.M):
        raise ReportError(f"report is not of the {corner} corner")
    parts = sections(text)
    slacks = {}
    for check in ("setup", "hold"):
        body = section(parts, check)
        output_path(body, check)
        slacks[check] = worst_slack(body, check)
    return slacks


def area_and_power(text):
    parts = sections(text)
    area = section(parts, "area")
    rows = dict(CELL_ROW.findall(area))
    if "Total" not in rows or "Fill cell" not in rows:
        raise ReportError("cell usage has no Total or Fill cell row")
    power = only(POWER_TOTAL, section(parts, "power"), "power total")
    return {
        "logic_area_um2": number(only(DESIGN_AREA, area, "design area"), "design area"),
        "logic_cells": int(rows["Total"]) - int(rows["Fill cell"]),
        "logic_power_mw": 1e3 * number(power, "total power"),
    }


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def figures(work):
    result = {
        "route_violations": route_violations(
            read(os.path.join(work, "logs", STAGE, "5_2_route.log")),
            read(os.path.join(work, "reports", STAGE, "5_route_drc.rpt"))),
    }
    for corner in CORNERS:
        slacks = corner_slacks(read(os.path.join(work, f"sta_{corner}.log")), corner)
        result[f"setup_slack_{corner}_ns"] = slacks["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks["hold"]
    typical = read(os.path.join(work, "sta_typ.log"))
    if not re.search(r"^corner typ\s*$", typical, re.M):
        raise ReportError("report is not of the typ corner")
    result.update(area_and_power(typical))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.figures WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
