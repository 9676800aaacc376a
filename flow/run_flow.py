#!/usr/bin/env python3
"""Sequencer flow on sky130hd"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
WORK = ROOT / "build" / "flow" / "orfs"
STAGE_PATH = Path("sky130hd") / "scaler_sequencer" / "base"
CORNERS = ("slow", "fast", "fast_hot")

# The derate that timing must read, early and late
DERATE = {"early": 0.95, "late": 1.05}

# A slack this large means that no path was timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def matching_lines(text, tag, pattern):
    # Read every line that carries the tag, so that a garbled one fails instead of being skipped
    values = []
    for line in text.splitlines():
        if tag not in line:
            continue
        match = re.search(pattern, line)
        if not match:
            raise FlowError(f"unreadable line: {line.strip()}")
        values.append(match.group(1))
    if not values:
        raise FlowError(f"no {tag} line")
    return values


def route_violations(report_text, log_text):
    counts = matching_lines(log_text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
    markers = len(re.findall(r"(?m)^\s*violation type:", report_text))
    boxes = len(re.findall(r"(?m)^\s*bbox = \(.*\) - \(.*\) on Layer \S+", report_text))
    if markers != boxes:
        raise FlowError(f"routing DRC report holds {markers} violations but {boxes} boxes")

    # The report is written after the last pass, whose count the log ends with
    final = int(counts[-1])
    if markers != final:
        raise FlowError(f"routing DRC report holds {markers} violations, the router's log {final}")
    return final


def antenna_violations(log_text):
    counts = matching_lines(log_text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
    return int(counts[-1])


def drc_violations(database_text):
    try:
        root = ElementTree.fromstring(database_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC database: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"DRC database has the root {root.tag}")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC database has no items section")
    return len(items.findall("item"))


def corner_slacks(timing_text):
    # Refuse timing on wires that the extraction missed, wholly or partly
    unannotated = matching_lines(timing_text, "unannotated drivers",
                                 r"^Found (\d+) (?:partially )?unannotated drivers\.\s*$")
    if len(unannotated) != 2 or any(int(count) for count in unannotated):
        raise FlowError(f"drivers without extracted wires: {', '.join(unannotated)}")

    slacks = {}
    for line in timing_text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise FlowError(f"two {check} slacks at the {corner} corner")
        if abs(value) >= UNTIMED_NS:
            raise FlowError(f"no {check} path timed at the {corner} corner")
        slacks[(corner, check)] = value

    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    extra = sorted({corner for corner, _ in slacks} - set(CORNERS))
    if extra:
        raise FlowError(f"slack from an unknown corner: {', '.join(extra)}")
    return slacks


def sdc_path(timing_text):
    paths = matching_lines(timing_text, "sdc_file", r"^sdc_file (\S+)\s*$")
    if len(paths) != 1:
        raise FlowError(f"timing names {len(paths)} SDC files")
    return Path(paths[0])


def sdc_derates(sdc_text):
    """The early and late derates of an SDC, which must be exactly DERATE on cells and nets alike."""
    derates = {}
    for line in sdc_text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise FlowError(f"unrecognised derate: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"unreadable derate: {line.strip()}") from None
        kind = words[1][1:]
        if kind in derates:
            raise FlowError(f"two {kind} derates")
        derates[kind] = value
    wrong = [f"{kind} {derates.get(kind, 'missing')} against {value}" for kind, value in DERATE.items()
             if kind not in derates or abs(derates[kind] - value) > 1e-9]
    if wrong:
        raise FlowError(f"SDC derate off: {', '.join(wrong)}")
    return derates


def worst_slacks(slacks):
    setup = min(value for (_, check), value in slacks.items() if check == "setup")
    hold = min(value for (_, check), value in slacks.items() if check == "hold")
    return setup, hold


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_figures(work):
    reports = work / "reports" / STAGE_PATH
    logs = work / "logs" / STAGE_PATH
    routing = route_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
    antenna = antenna_violations(read_report(logs / "5_2_route.log"))
    drc = drc_violations(read_report(reports / "6_drc.lyrdb"))
    timing = read_report(logs / "final_timing.log")
    sdc_derates(read_report(sdc_path(timing)))
    slacks = corner_slacks(timing)
    return routing, drc, antenna, slacks


def run_step(name, command, log_path, environment):
    print(f"Running {name} (log in {log_path.relative_to(ROOT)})", flush=True)
    with log_path.open("w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{name} failed with exit code {result.returncode}")


def run_flow(flow_home):
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")

    # Set TMPDIR short, because Yosys's abc hangs on a long one without a terminal
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    run_step("the flow to the final stage", make + ["finish"], WORK / "flow.log", environment)
    run_step("the final DRC", make + ["drc"], WORK / "drc.log", environment)
    run_step("the final timing", make + ["run", f"RUN_SCRIPT={TIMING_SCRIPT}", "RUN_LOG_NAME_STEM=final_timing"],
             WORK / "timing.log", environment)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    parser.add_argument("--work", type=Path, default=WORK, help="work folder to read with --reports-only")
    arguments = parser.parse_args()
    if arguments.work != WORK and not arguments.reports_only:
        parser.error("--work needs --reports-only")

    try:
        if not arguments.reports_only:
            if not os.environ.get("FLOW_HOME"):
                raise FlowError("FLOW_HOME is not set")
            run_flow(Path(os.environ["FLOW_HOME"]))
        routing, drc, antenna, slacks = read_figures(arguments.work)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    # Show each part before the figures
    print(f"Routing DRC {routing}, final DRC {drc}, antenna {antenna}")
    print(f"Timing read the SDC with derates {DERATE['early']} early and {DERATE['late']} late")
    for corner in CORNERS:
        print(f"Corner {corner}: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'hold')]:.4f} ns")

    setup, hold = worst_slacks(slacks)
    print(f"violations = {routing + drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
