#!/usr/bin/env python3

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "mootrim_cal"
VARIANT = "base"
CORNERS = {"slow", "fast"}
THREADS = 2

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class ReportError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{what}: '{text}' is not a count")
    return int(text)


# FINAL REPORT

def sections(text, stage="finish"):
    """Body of each titled section of one stage's metrics report, by title without the stage name."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        ruled = lines[index].startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----")
        if not ruled:
            index += 1
            continue
        title = lines[index + 1].strip()
        end = index + 3
        while end < len(lines) and not lines[end].startswith("====="):
            end += 1
        if title.startswith(stage + " "):
            name = title[len(stage) + 1:]
            if name in found:
                raise ReportError(f"section '{title}' appears twice")
            found[name] = "\n".join(lines[index + 3:end])
        index = end
    return found


def section(found, name):
    if name not in found:
        raise ReportError(f"section '{name}' is missing from the final report")
    return found[name]


def path_slacks(text, what):
    """Slack of every path in one report_checks section. Each path must end in its slack."""
    starts = len(re.findall(r"^Startpoint:", text, re.M))
    slacks = []
    for value, verdict in SLACK.findall(text):
        slack = number(value, what)
        if (verdict == "VIOLATED") != (slack < 0):
            raise ReportError(f"{what}: slack {value} marked {verdict}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{what}: no timed path")
    if starts != len(slacks):
        raise ReportError(f"{what}: {starts} paths but {len(slacks)} slacks")
    return slacks


def timing(text):
    """Worst setup and hold slack in ns over every corner of the final report."""
    found = sections(text)

    corners = set(CORNER.findall(section(found, "report_power")))
    if corners != CORNERS:
        raise ReportError(f"the final report times corners {sorted(corners)}, not {sorted(CORNERS)}")

    setup_paths = path_slacks(section(found, "report_checks -path_delay max"), "setup paths")
    worst = re.fullmatch(r"\s*worst slack max (\S+)\s*", section(found, "report_worst_slack"))
    if not worst:
        raise ReportError("report_worst_slack has no setup figure")
    setup = min(setup_paths + [number(worst.group(1), "worst setup slack")])

    hold = min(path_slacks(section(found, "report_checks -path_delay min"), "hold paths"))
    return setup, hold


# ROUTING

def routing(log, drc):
    """Violations left by detailed routing: design rules from its last pass, and antenna nets."""
    passes = DRC_COUNT.findall(log)
    if not passes:
        raise ReportError("the routing log gives no violation count")
    rules = count(passes[-1], "violations of the last routing pass")
    entries = len(DRC_ENTRY.findall(drc))
    if entries != rules:
        raise ReportError(f"the routing log counts {rules} violations, its report lists {entries}")

    checks = ANTENNA_COUNT.findall(log)
    if not checks:
        raise ReportError("the routing log has no antenna check")
    antennas = count(checks[-1], "antenna nets")
    return rules + antennas


def read(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    reports = work / "reports" / tail
    logs = work / "logs" / tail
    paths = [reports / "6_finish.rpt", logs / "5_2_route.log", reports / "5_route_drc.rpt"]
    for path in paths:
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    finish, route_log, drc = (path.read_text(errors="replace") for path in paths)
    setup, hold = timing(finish)
    return setup, hold, routing(route_log, drc)


# FLOW RUN

def run(work):
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise ReportError(f"FLOW_HOME ('{home}') holds no flow Makefile")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run: {wall:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU, log {work / 'flow.log'}")
    if result.returncode != 0:
        raise ReportError(f"the flow stopped with exit code {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow on the calibration logic")
    parser.add_argument("--read", type=Path, help="read the reports of an earlier run in this work folder")
    args = parser.parse_args(argv)

    try:
        if args.read:
            work = args.read
        else:
            work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work_flow")).resolve() / "orfs"
            run(work)
        setup, hold, violations = read(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
