# ----------------------------------------------------------------------------
# flow.py   Controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Runs flow/run.sh in the bench's folder and prints the routed controller's
violations and worst slacks from the flow's own reports."""

import json
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIBERTY = "sky130_fd_sc_hd__{}.lib"
# Each flow corner and the one Liberty view read into it
CORNERS = {"slow": "ss_n40C_1v40", "slow_hot": "ss_100C_1v40", "fast": "ff_n40C_1v95"}
DELAYS = ("max", "min")
STAGE = "sky130hd/level_ctrl/base"
# The flow's own metrics print slacks to about 1 ps
METRIC_TOLERANCE_NS = 0.002


class FlowError(Exception):
    pass


# ============================================================================
# Report parsing
# ============================================================================
ENDPOINT = re.compile(r"^\S.*?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")


def corner_slacks(text):
    """Worst slack of each (corner, max|min) section of corner_slack.tcl's
    report, in ns. A section with no path, or a line that is neither a
    header nor an endpoint, fails."""
    slacks, section = {}, None
    for line in text.splitlines():
        stripped = line.strip()
        header = re.match(r"^corner (\w+) (max|min)$", stripped)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise FlowError(f"corner {section[0]} {section[1]} reported twice")
            slacks[section] = None
            continue
        if not stripped or stripped.startswith(("max_delay/setup", "min_delay/hold", "Required",
                                                 "Endpoint", "---")):
            continue
        if stripped == "No paths found.":
            raise FlowError(f"no path in corner {section}")
        endpoint = ENDPOINT.match(line)
        if not endpoint or section is None:
            raise FlowError(f"unread line in the corner report: {line!r}")
        required, arrival, slack = (float(v) for v in endpoint.groups()[:3])
        late = section[1] == "max"
        if abs((required - arrival if late else arrival - required) - slack) > 1e-3:
            raise FlowError(f"slack does not match its endpoint: {line!r}")
        if (slack < 0) != (endpoint.group(4) == "VIOLATED"):
            raise FlowError(f"slack sign and verdict disagree: {line!r}")
        previous = slacks[section]
        slacks[section] = slack if previous is None else min(previous, slack)
    missing = [f"{c} {d}" for c in CORNERS for d in DELAYS if slacks.get((c, d)) is None]
    if missing:
        raise FlowError("corner report lacks " + ", ".join(missing))
    return slacks


def worst(slacks, delay):
    """Worst slack of one delay type over every corner, and its corner."""
    corner = min(CORNERS, key=lambda c: slacks[(c, delay)])
    return slacks[(corner, delay)], corner


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is not a number: {value!r}")
    return value


def route_violations(metrics):
    """Detailed-route DRC errors plus nets that break the antenna rule."""
    return (int(metric(metrics, "detailedroute__route__drc_errors"))
            + int(metric(metrics, "detailedroute__antenna__violating__nets")))


def liberty_read(log_text):
    """Corner of each Liberty file that a flow log reads, by file name."""
    read = {}
    for match in re.finditer(r"^read_liberty -corner (\w+) (\S+)$", log_text, re.M):
        read[os.path.basename(match.group(2))] = match.group(1)
    return read


def check_liberty(read):
    for corner, view in CORNERS.items():
        name = LIBERTY.format(view)
        if read.get(name) != corner:
            raise FlowError(f"the flow did not read {name} into corner {corner}")
    extra = set(read) - {LIBERTY.format(v) for v in CORNERS.values()}
    if extra:
        raise FlowError("the flow read other Liberty: " + ", ".join(sorted(extra)))


# ============================================================================
# Run
# ============================================================================
def load_json(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from None


def run_flow(work):
    os.makedirs(work, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(work, "flow.log"), "w") as log:
        result = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work, "report"],
                                stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"the flow failed ({result.returncode}), see {work}/flow.log")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def figures(work):
    logs = os.path.join(work, "logs", STAGE)
    reports = os.path.join(work, "reports", STAGE)

    check_liberty(liberty_read(read_text(os.path.join(logs, "2_1_floorplan.log"))))
    check_liberty(liberty_read(read_text(os.path.join(logs, "6_report.log"))))

    slacks = corner_slacks(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    setup, setup_corner = worst(slacks, "max")
    hold, hold_corner = worst(slacks, "min")

    # The flow's own worst slacks cover every corner at once, so they must
    # agree with the worst of the corner report.
    final = load_json(os.path.join(logs, "6_report.json"))
    for name, value in [("setup", setup), ("hold", hold)]:
        reported = metric(final, f"finish__timing__{name}__ws")
        if abs(reported - value) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{name} slack {value} of the corner report against {reported} of the metrics")

    route = load_json(os.path.join(logs, "5_2_route.json"))
    return {
        "route_violations": route_violations(route),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
        "cells": int(metric(final, "finish__design__instance__count__stdcell")),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is not set")
    work = os.path.join(os.path.abspath(folder), "orfs")
    cpu = run_flow(work)
    result = figures(work)

    print(f"worst setup in corner {result['setup_corner']}, worst hold in corner {result['hold_corner']}",
          file=sys.stderr)
    print(f"cpu_s = {cpu:.1f}")
    print(f"cells = {result['cells']}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
