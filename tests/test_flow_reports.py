#!/usr/bin/env python3
"""Flow report parsing tests"""

import importlib.util
import re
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


def derate(sdc):
    return lambda: tuple(flow.sdc_derates(case(sdc))[kind] for kind in ("early", "late"))


def sdc_named(log):
    return lambda: flow.sdc_path(case(log).replace("@SDC@", "/some/flow/constraint.sdc")).name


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
    ("hold worst at the hot fast corner", timing("timing_hot_hold.log"), (30.0, 0.131)),
    ("hold worst at the cold fast corner", timing("timing_fast_hold.log"), (30.0, 0.131)),
    ("negative slacks", timing("timing_negative.log"), (-1.5, -0.08)),
    ("fast corner missing", timing("timing_no_fast.log"), None),
    ("hot fast corner missing", timing("timing_no_hot.log"), None),
    ("slack garbled", timing("timing_garbled.log"), None),
    ("no path timed", timing("timing_untimed.log"), None),
    ("drivers without wires", timing("timing_unannotated.log"), None),
    ("SDC named by timing", sdc_named("timing_hot_hold.log"), "constraint.sdc"),
    ("SDC not named by timing", sdc_named("timing_no_sdc.log"), None),
    ("SDC with the derate", derate("sdc_derate.sdc"), (0.95, 1.05)),
    ("SDC without a derate", derate("sdc_no_derate.sdc"), None),
    ("SDC with the derate commented out", derate("sdc_derate_commented.sdc"), None),
    ("SDC with the late derate only", derate("sdc_late_only.sdc"), None),
    ("SDC with a 2 percent late derate", derate("sdc_derate_low.sdc"), None),
    ("SDC with an early derate on cells only", derate("sdc_derate_cells_only.sdc"), None),
]

# Work folders for the whole script: routing report, routing log, DRC database, timing log, SDC
CLEAN = ("route_clean.rpt", "route_clean.log", "drc_clean.lyrdb", "timing_slow_setup.log", "sdc_derate.sdc")
DIRTY = ("route_dirty.rpt", "route_dirty.log", "drc_three.lyrdb", "timing_negative.log", "sdc_derate.sdc")
HOT = ("route_clean.rpt", "route_clean.log", "drc_clean.lyrdb", "timing_hot_hold.log", "sdc_derate.sdc")
NO_DERATE = ("route_clean.rpt", "route_clean.log", "drc_clean.lyrdb", "timing_slow_setup.log", "sdc_no_derate.sdc")

# Cases: name, files, file left out, expected figures (None: the script must fail)
SCRIPT_CASES = [
    ("clean run", CLEAN, None, {"violations": 0, "setup_slack_ns": 12.5, "hold_slack_ns": 0.25}),
    ("run with every kind of violation", DIRTY, None,
     {"violations": 2 + 3 + 1, "setup_slack_ns": -1.5, "hold_slack_ns": -0.08}),
    ("run with hold worst at the hot fast corner", HOT, None,
     {"violations": 0, "setup_slack_ns": 30.0, "hold_slack_ns": 0.131}),
    ("routing report missing", CLEAN, "route_clean.rpt", None),
    ("routing log missing", CLEAN, "route_clean.log", None),
    ("final DRC missing", CLEAN, "drc_clean.lyrdb", None),
    ("timing log missing", CLEAN, "timing_slow_setup.log", None),
    ("SDC missing", CLEAN, "sdc_derate.sdc", None),
    ("SDC without the derate", NO_DERATE, None, None),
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
    sdc = work / "constraint.sdc"
    targets = [reports / "5_route_drc.rpt", logs / "5_2_route.log", reports / "6_drc.lyrdb",
               logs / "final_timing.log", sdc]
    for name, target in zip(files, targets):
        if name != left_out:
            target.write_text(case(name).replace("@SDC@", str(sdc)))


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
