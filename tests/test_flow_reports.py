#!/usr/bin/env python3
"""Flow report parsing tests"""

import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "run_flow.py"

loader = importlib.util.spec_from_file_location("run_flow", SCRIPT)
flow = importlib.util.module_from_spec(loader)
loader.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def routing(report, log):
    return lambda: flow.route_violations(case(report), case(log))


def antenna(log):
    return lambda: flow.antenna_violations(case(log))


def drc(database):
    return lambda: flow.drc_violations(case(database))


def timing(log):
    return lambda: flow.worst_slacks(flow.corner_slacks(case(log)))


# Cases: name, reading, expected value (None: the reading must fail)
PARSER_CASES = [
    ("routing clean", routing("route_clean.rpt", "route_clean.log"), 0),
    ("routing with two left", routing("route_dirty.rpt", "route_dirty.log"), 2),
    ("routing report short of the log", routing("route_one.rpt", "route_dirty.log"), None),
    ("routing violation without a box", routing("route_no_box.rpt", "route_dirty.log"), None),
    ("routing count garbled", routing("route_dirty.rpt", "route_garbled.log"), None),
    ("routing count missing", routing("route_clean.rpt", "route_no_count.log"), None),
    ("antenna clean", antenna("route_clean.log"), 0),
    ("antenna from the last check", antenna("route_dirty.log"), 1),
    ("antenna count garbled", antenna("antenna_garbled.log"), None),
    ("antenna count missing", antenna("timing_no_fast.log"), None),
    ("final DRC clean", drc("drc_clean.lyrdb"), 0),
    ("final DRC with three", drc("drc_three.lyrdb"), 3),
    ("final DRC database cut off", drc("drc_cut.lyrdb"), None),
    ("final DRC without items", drc("drc_no_items.lyrdb"), None),
    ("final DRC from a log", drc("route_clean.log"), None),
    ("setup worst at slow, hold at fast", timing("timing_slow_setup.log"), (12.5, 0.25)),
    ("setup worst at fast, hold at slow", timing("timing_fast_setup.log"), (12.5, 0.25)),
    ("negative slacks", timing("timing_negative.log"), (-1.5, -0.08)),
    ("fast corner missing", timing("timing_no_fast.log"), None),
    ("slack garbled", timing("timing_garbled.log"), None),
    ("no path timed", timing("timing_untimed.log"), None),
    ("drivers without wires", timing("timing_unannotated.log"), None),
]

# Work folders for the whole script: routing report, routing log, DRC database, timing log
CLEAN = ("route_clean.rpt", "route_clean.log", "drc_clean.lyrdb", "timing_slow_setup.log")
DIRTY = ("route_dirty.rpt", "route_dirty.log", "drc_three.lyrdb", "timing_negative.log")

# Cases: name, files, file left out, expected figures (None: the script must fail)
SCRIPT_CASES = [
    ("clean run", CLEAN, None, {"violations": 0, "setup_slack_ns": 12.5, "hold_slack_ns": 0.25}),
    ("run with every kind of violation", DIRTY, None,
     {"violations": 2 + 3 + 1, "setup_slack_ns": -1.5, "hold_slack_ns": -0.08}),
    ("routing report missing", CLEAN, "route_clean.rpt", None),
    ("routing log missing", CLEAN, "route_clean.log", None),
    ("final DRC missing", CLEAN, "drc_clean.lyrdb", None),
    ("timing log missing", CLEAN, "timing_slow_setup.log", None),
]


def read_case(reading, expected):
    try:
        value = reading()
    except flow.FlowError as error:
        return expected is None, f"refused: {error}"
    if expected is None:
        return False, f"gave {value}, expected a refusal"
    if isinstance(expected, tuple):
        passed = all(abs(got - want) < 1e-9 for got, want in zip(value, expected))
    else:
        passed = value == expected
    return passed, f"{value} against {expected}"


def lay_out(work, files, left_out):
    reports = work / "reports" / flow.STAGE_PATH
    logs = work / "logs" / flow.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    targets = [reports / "5_route_drc.rpt", logs / "5_2_route.log", reports / "6_drc.lyrdb",
               logs / "final_timing.log"]
    for name, target in zip(files, targets):
        if name != left_out:
            shutil.copy(CASES / name, target)


def script_case(files, left_out, expected):
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        lay_out(work, files, left_out)
        result = subprocess.run([sys.executable, str(SCRIPT), "--reports-only", "--work", str(work)],
                                capture_output=True, text=True)
    figures = {match.group(1): float(match.group(2))
               for match in re.finditer(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    if expected is None:
        passed = result.returncode != 0 and not figures
        return passed, f"exit {result.returncode}, {len(figures)} figures printed"
    if result.returncode != 0:
        return False, f"exit {result.returncode}: {result.stderr.strip()}"
    passed = figures.keys() == expected.keys() and all(
        abs(figures[name] - value) < 1e-9 for name, value in expected.items())
    return passed, ", ".join(f"{name} {value:g}" for name, value in figures.items())


def main():
    failures = 0

    # Read each report excerpt alone
    for name, reading, expected in PARSER_CASES:
        passed, detail = read_case(reading, expected)
        failures += not passed
        print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}", flush=True)

    # Run the whole script on laid-out work folders
    for name, files, left_out, expected in SCRIPT_CASES:
        passed, detail = script_case(files, left_out, expected)
        failures += not passed
        print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}", flush=True)

    print(f"{failures} of {len(PARSER_CASES) + len(SCRIPT_CASES)} flow report tests failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
