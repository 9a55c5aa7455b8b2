"""The trim register through OpenROAD-flow-scripts on ihp-sg13g2, and its routed figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN_CONFIG = ROOT / "flow" / "config.mk"
RESULT_FOLDER = Path("ihp-sg13g2") / "trim_reg" / "base"
CORNERS = ("slow", "fast")
CORES = 2
LOG_TAIL_LINES = 30

# The report rounds to 4 digits, and the metric comes from the same OpenROAD run
AGREEMENT_NS = 1e-3

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_KEY = "detailedroute__route__drc_errors"
DRC_DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
DRC_FOLDER = "drc"
DRC_REPORT = "trim_reg.lyrdb"
DRC_TIMEOUT_S = 900
FINISH_KEYS = {
    "setup_ws_ns": "finish__timing__setup__ws",
    "hold_ws_ns": "finish__timing__hold__ws",
    "cells": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "die_area_um2": "finish__design__die__area",
}


class FlowError(RuntimeError):
    pass


def read_corner_slack(text, corners=CORNERS):
    """Return {(path_type, corner): slack_ns}, the worst path of each, from report_checks."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "Time unit: ns":
        raise FlowError("the slack report does not start with 'Time unit: ns'")

    slacks = {}
    path_type = corner = None
    in_path = False
    for number, line in enumerate(lines[1:], start=2):
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            if in_path:
                raise FlowError(f"line {number}: a path starts before the last one ends")
            path_type = corner = None
            in_path = True
        elif stripped.startswith("Path Type:"):
            path_type = stripped.split(":", 1)[1].strip()
            if path_type not in ("max", "min"):
                raise FlowError(f"line {number}: unknown path type {path_type!r}")
        elif stripped.startswith("Corner:"):
            corner = stripped.split(":", 1)[1].strip()
            if corner not in corners:
                raise FlowError(f"line {number}: unknown corner {corner!r}")
        elif "slack" in stripped and "(" in stripped:
            match = SLACK_LINE.match(line)
            if not match or not in_path or path_type is None or corner is None:
                raise FlowError(f"line {number} is garbled: {stripped!r}")
            try:
                slack = float(match.group(1))
            except ValueError:
                raise FlowError(f"line {number} is garbled: {stripped!r}") from None
            if not math.isfinite(slack):
                raise FlowError(f"line {number}: slack {slack} is not finite")
            violated = match.group(2) == "VIOLATED"
            if (slack < 0 and not violated) or (slack > 0 and violated):
                raise FlowError(f"line {number}: slack {slack} and its verdict disagree")
            key = (path_type, corner)
            slacks[key] = min(slack, slacks.get(key, math.inf))
            in_path = False
    if in_path:
        raise FlowError("the slack report ends inside a path")

    missing = [f"{kind} at {corner}" for kind in ("max", "min") for corner in corners
               if (kind, corner) not in slacks]
    if missing:
        raise FlowError("the slack report has no path for " + ", ".join(missing))
    return slacks


def worst_slack(slacks, path_type):
    """Return (slack_ns, corner) of the worst corner for 'max' (setup) or 'min' (hold)."""
    found = [(slack, corner) for (kind, corner), slack in slacks.items() if kind == path_type]
    if not found:
        raise FlowError(f"no {path_type} paths")
    return min(found)


def read_metrics(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name} holds no metrics")
    return metrics


def read_route_violations(text, name="5_2_route.json"):
    """Return the detailed router's DRC count after its last iteration."""
    value = read_metrics(text, name).get(ROUTE_KEY)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{name}: {ROUTE_KEY} is missing or not a count ({value!r})")
    return value


def read_finish(text, name="6_report.json"):
    """Return the finish stage's worst slacks, cell count and areas."""
    metrics = read_metrics(text, name)
    figures = {}
    for figure, key in FINISH_KEYS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{name}: {key} is missing or not a number ({value!r})")
        figures[figure] = value
    return figures


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error.strerror})") from None


def run_flow(work_home, flow_home):
    """Run the stock flow from an empty WORK_HOME and return its wall time in seconds."""
    work_home = work_home.resolve()
    if work_home == flow_home or flow_home in work_home.parents:
        raise FlowError(f"WORK_HOME {work_home} lies inside FLOW_HOME")
    inside_project = work_home == ROOT or ROOT in work_home.parents or work_home in ROOT.parents
    if inside_project and ROOT / "build" not in work_home.parents:
        raise FlowError(f"WORK_HOME {work_home} must lie under build/ or outside the project")

    # Stale reports from an earlier run must never be read as this run's
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)

    log = work_home / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN_CONFIG}",
               f"WORK_HOME={work_home}", f"NUM_CORES={CORES}", "finish"]
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    wall_s = time.monotonic() - start
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-LOG_TAIL_LINES:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")
    return wall_s


def run_drc(work_home, pdk_root):
    """Run the kit's KLayout DRC (main table, one thread) on the routed GDS."""
    deck = Path(pdk_root) / DRC_DECK
    if not deck.is_file():
        raise FlowError(f"the kit's DRC deck {deck} is missing")
    gds = work_home / "results" / RESULT_FOLDER / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"the routed layout {gds} is missing")
    if shutil.which("klayout") is None:
        raise FlowError("klayout not found")

    folder = work_home / DRC_FOLDER
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    report = folder / DRC_REPORT
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", "topcell=trim_reg",
               "-rd", f"report={report}", "-rd", f"log={folder / 'drc.log'}",
               "-rd", "threads=1", "-rd", "run_mode=deep"]
    with (folder / "klayout.log").open("w") as stream:
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=DRC_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the DRC timed out after {DRC_TIMEOUT_S} s, see {folder}") from None
    if result.returncode != 0:
        raise FlowError(f"the DRC stopped with exit code {result.returncode}, see {folder}")


def read_drc_report(text, name=DRC_REPORT, top_cell="trim_reg"):
    """Return {rule: count} of the violations in a KLayout report database.

    A report that names no rules, or another top cell, was not made by the kit's deck on
    this layout, and fails.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{name} is not a report database ({error})") from None
    if root.tag != "report-database":
        raise FlowError(f"{name} is not a report database (root {root.tag!r})")
    if root.findtext("top-cell") != top_cell:
        raise FlowError(f"{name} checks {root.findtext('top-cell')!r}, not {top_cell!r}")
    categories = root.find("categories")
    rules = set()
    if categories is not None:
        rules = {category.findtext("name") for category in categories.iter("category")}
    if not rules:
        raise FlowError(f"{name} names no rules, so no check ran")
    items = root.find("items")
    if items is None:
        raise FlowError(f"{name} has no list of violations")

    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise FlowError(f"{name} has a violation of unknown rule {rule!r}")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def figures(work_home):
    """Read the routed design's figures from a finished WORK_HOME."""
    reports = work_home / "reports" / RESULT_FOLDER
    logs = work_home / "logs" / RESULT_FOLDER

    slacks = read_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    setup_ns, _ = worst_slack(slacks, "max")
    hold_ns, _ = worst_slack(slacks, "min")
    violations = read_route_violations(read_text(logs / "5_2_route.json"))
    finish = read_finish(read_text(logs / "6_report.json"))

    for figure, ours in (("setup_ws_ns", setup_ns), ("hold_ws_ns", hold_ns)):
        if abs(finish[figure] - ours) > AGREEMENT_NS:
            raise FlowError(f"6_report.json gives {figure} {finish[figure]:g}, "
                            f"the slack report {ours:g}")
    drc = read_drc_report(read_text(work_home / DRC_FOLDER / DRC_REPORT))
    return slacks, setup_ns, hold_ns, violations, finish, drc


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="cocshaper.flow", description=__doc__)
    parser.add_argument("--work", type=Path, help="WORK_HOME (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--no-run", action="store_true", help="read the figures of an earlier run")
    args = parser.parse_args(argv)

    if args.work:
        work_home = args.work
    elif environ.get("SIGNOFF_DIR"):
        work_home = Path(environ["SIGNOFF_DIR"]) / "flow"
    else:
        work_home = ROOT / "build" / "flow"
    work_home = work_home.resolve()

    try:
        wall_s = None
        if not args.no_run:
            flow_home = environ.get("FLOW_HOME")
            if not flow_home or not (Path(flow_home) / "Makefile").is_file():
                raise FlowError(f"FLOW_HOME ({flow_home!r}) holds no OpenROAD-flow-scripts")
            wall_s = run_flow(work_home, Path(flow_home).resolve())
            pdk_root = environ.get("PDK_ROOT")
            if not pdk_root:
                raise FlowError("PDK_ROOT is not set, so the kit's DRC cannot run")
            run_drc(work_home, pdk_root)
        slacks, setup_ns, hold_ns, violations, finish, drc = figures(work_home)
    except FlowError as error:
        print(f"cocshaper.flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup_ns:.4f}")
    print(f"hold_slack_ns = {hold_ns:.4f}")
    print(f"route_violations = {violations}")
    print(f"drc_violations = {sum(drc.values())}")
    for rule, count in sorted(drc.items()):
        print(f"drc rule {rule}: {count}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks['max', corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['min', corner]:.4f}")
    print(f"cells = {finish['cells']:.0f}")
    print(f"cell_area_um2 = {finish['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {finish['core_area_um2']:.1f}")
    print(f"die_area_um2 = {finish['die_area_um2']:.1f}")
    if wall_s is not None:
        print(f"flow_wall_s = {wall_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
