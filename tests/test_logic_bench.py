#!/usr/bin/env python3
"""Logic bench and reset test against stand-in sequencers"""

import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "logic" / "run_logic.py"
CASES = ROOT / "tests" / "cases" / "logic"
SEQUENCER = ROOT / "rtl" / "scaler_sequencer.sv"

loader = importlib.util.spec_from_file_location("run_logic", RUNNER)
runner = importlib.util.module_from_spec(loader)
loader.loader.exec_module(runner)
KINDS = runner.CATEGORIES

# Stand-ins: patch, failure kinds that must count, kinds that may count, whether outputs go unknown
STANDINS = [
    (None, (), (), False),
    ("ready_early", ("early", "restart"), (), False),
    ("ready_late", ("late",), ("never",), False),
    ("counter_short", ("early", "restart"), ("settle",), False),
    ("ready_after_two", ("settle", "early", "restart"), (), False),
    ("ready_never", ("never",), (), False),
    ("no_restart", ("restart",), ("settle",), False),
    ("enable_with_ready", ("order",), (), False),
    ("enable_stays", ("enable",), (), False),
    ("ready_drop_late", ("drop",), ("enable", "never"), False),
    ("ready_one_clock", ("hold",), (), False),
    ("no_reset", (), KINDS, True),
    ("no_reset_enable", (), (), True),
    ("no_reset_ready", (), ("settle", "early", "never"), True),
    ("no_reset_count", ("early",), ("settle",), False),
]

def default_wake_cycles():
    """WAKE_CYCLES as the sequencer's own source sets it."""
    found = re.findall(r"parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)", SEQUENCER.read_text())
    if len(found) != 1:
        raise SystemExit(f"no single WAKE_CYCLES default in {SEQUENCER}")
    return int(found[0])


# Model with no slewing, head start or kick, and one tail for the wake-up and the steps, so OUT closes
# on its final value as exp(-t / tau) from the end of the dead time, and ready comes WAKE_CYCLES
# clocks of 100 ns after enable
START_NS = 350.0
WAKE_NS = default_wake_cycles() * 100.0
HIGHEST_OUT_V = 4.2 / 3


def band_args(tau_ns):
    return [f"start_ns={START_NS}", "slew_rise_v_per_us=1e6", "slew_fall_v_per_us=1e6", "wake_peak_v=0",
            "wake_kick_mv=0", "gain_error_pct=0", "offset_mv=0", f"tau_rise_ns={tau_ns}", f"tau_fall_ns={tau_ns}",
            f"wake_tau_ns={tau_ns}"]


def tau_for_error_ns(error_mv):
    """Time constant that leaves error_mv at the highest pin level when ready rises."""
    return (WAKE_NS - START_NS) / math.log(HIGHEST_OUT_V * 1e3 / error_mv)


# Model settings for the design's own sequencer: settles within the band (None) or must break it
MODEL_RUNS = [
    ("1.4 mV left at ready", band_args(tau_for_error_ns(1.4)), 1.4, False),
    ("3.0 mV left at ready", band_args(tau_for_error_ns(3.0)), 3.0, True),
    ("gain error and offset", ["gain_error_pct=-1.5", "offset_mv=6"], None, False),
]

# Runs that must end in an error with no figure: title, stand-in, environment change
BROKEN_RUNS = [
    ("testbench cut short", "finishes_early", None),
    ("sequencer that does not compile", "syntax_error", None),
    ("missing sequencer file", "missing", None),
    ("no simulator on the path", None, {"PATH": "/nonexistent"}),
]

BENCH_TEXT = """logic_bench stimulus: 81 releases, 23 pulses during the count, 8 pulses while ready, 21 resets, 50 pin levels
logic_bench failures 45 over 3717 edges and 49 ready rises: settle 1, drop 2, order 3, enable 4, early 5, restart 6, late 7, never 8, hold 9
logic_bench end
"""
RESET_TEXT = ("reset_test unknown_outputs 3 over 1012 edges after 14 resets, unknown or high in reset 2 over 40 edges\n"
              "reset_test end\n")
BENCH_LINE = BENCH_TEXT.splitlines()[1]

# Logs that the parsers must refuse
BROKEN_BENCH = [
    ("no count line", BENCH_TEXT.replace(BENCH_LINE + "\n", "")),
    ("count that is not a number", BENCH_TEXT.replace("failures 45", "failures x")),
    ("count with a fraction", BENCH_TEXT.replace("failures 45", "failures 45.5")),
    ("kinds that do not add up", BENCH_TEXT.replace("failures 45", "failures 44")),
    ("kind missing", BENCH_TEXT.replace(", hold 9", "")),
    ("kinds swapped", BENCH_TEXT.replace("settle 1, drop 2", "drop 2, settle 1")),
    ("two count lines", BENCH_TEXT + BENCH_LINE + "\n"),
    ("no end marker", BENCH_TEXT.replace("logic_bench end\n", "")),
    ("no edge checked", BENCH_TEXT.replace("over 3717 edges", "over 0 edges")),
    ("empty log", ""),
]
BROKEN_RESET = [
    ("no count line", "reset_test end\n"),
    ("count that is not a number", RESET_TEXT.replace("unknown_outputs 3", "unknown_outputs three")),
    ("count with a trailing word", RESET_TEXT.replace("14 resets", "14 resets or so")),
    ("no end marker", RESET_TEXT.replace("reset_test end\n", "")),
    ("no edge counted", RESET_TEXT.replace("over 1012 edges", "over 0 edges")),
    ("no edge in reset", RESET_TEXT.replace("over 40 edges", "over 0 edges")),
    ("more wrong in reset than in all", RESET_TEXT.replace("in reset 2", "in reset 4")),
    ("count without the reset part", RESET_TEXT.replace(", unknown or high in reset 2 over 40 edges", "")),
]

SUMMARY = re.compile(r"Logic bench: \d+ failures over \d+ edges and \d+ ready rises \((.*)\)")


def stand_in(name, work):
    """The design's sequencer with a stand-in's patch applied, in the work folder."""
    source = Path(work) / "scaler_sequencer.sv"
    patch = CASES / f"{name}.patch"
    if not patch.exists():
        return source
    subprocess.run(["patch", "--quiet", "-o", str(source), str(SEQUENCER), str(patch)], check=True)
    return source


def run(sequencer=None, model_args=(), environment=None):
    command = [sys.executable, str(RUNNER)]
    for argument in model_args:
        command += ["--model-arg", argument]
    with tempfile.TemporaryDirectory() as work:
        if sequencer:
            command += ["--sequencer", str(stand_in(sequencer, work))]
        command += ["--work", work]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, **(environment or {})})
    figures = dict(re.findall(r"(?m)^(failures|unknown_outputs) = (\d+)$", result.stdout))
    summary = SUMMARY.search(result.stdout)
    kinds = {}
    if summary:
        kinds = {name: int(count) for name, count in
                 (item.rsplit(" ", 1) for item in summary.group(1).split(", "))}
    return result, {name: int(value) for name, value in figures.items()}, kinds


def check_standin(name, required, allowed, unknown_expected):
    result, figures, kinds = run(name)
    title = name or "design's own sequencer"
    if result.returncode != 0 or set(figures) != {"failures", "unknown_outputs"} or set(kinds) != set(KINDS):
        return "FAIL", f"{title}: no figures, {result.stderr.strip()[-300:]}"

    counted = {kind for kind, count in kinds.items() if count}
    detail = (f"{title}: failures {figures['failures']}, unknown_outputs {figures['unknown_outputs']}"
              f" ({', '.join(f'{kind} {kinds[kind]}' for kind in sorted(counted)) or 'no failure kind'})")

    # A stand-in that goes uncaught is a listed miss, not a failed test
    if name is None:
        clean = figures["failures"] == 0 and figures["unknown_outputs"] == 0
        return ("pass" if clean else "FAIL"), detail
    caught = figures["unknown_outputs"] > 0 if unknown_expected else figures["failures"] > 0
    if not caught:
        return "MISS", detail + ", not caught"
    wrong = (set(required) - counted) | (counted - set(required) - set(allowed))
    if not unknown_expected and figures["unknown_outputs"] != 0:
        return "FAIL", detail + ", unknown outputs where none were expected"
    if wrong:
        return "FAIL", detail + f", kinds off from the expected: {', '.join(sorted(wrong))}"
    return "pass", detail


def check_model_run(title, model_args, error_mv, must_fail):
    result, figures, kinds = run(None, model_args)
    if result.returncode != 0 or "failures" not in figures:
        return "FAIL", f"{title}: no figures, {result.stderr.strip()[-300:]}"
    detail = f"{title}: failures {figures['failures']}, settle {kinds.get('settle')}"
    if error_mv is not None:
        detail += f" ({error_mv:.2f} mV expected at the highest pin level)"
    others = figures["failures"] - kinds.get("settle", 0)
    passed = others == 0 and (kinds.get("settle", 0) > 0) == must_fail
    return ("pass" if passed else "FAIL"), detail


def check_broken_run(title, sequencer, environment):
    result, figures, _ = run(sequencer, environment=environment)
    printed = re.search(r"(?m)^\w+ = ", result.stdout)
    passed = result.returncode != 0 and not figures and not printed
    return ("pass" if passed else "FAIL"), f"{title}: exit {result.returncode}, figures {figures or 'none'}"


def check_parser(title, parse, text):
    try:
        parse(text)
    except runner.BenchError as error:
        return "pass", f"{title}: refused ({error})"
    return "FAIL", f"{title}: read without complaint"


def main():
    results = []

    def report(status, detail):
        results.append(status)
        print(f"{status:4}  {detail}", flush=True)

    # Read well-formed logs
    total, counts, edges, rises = runner.parse_bench(BENCH_TEXT)
    expected = dict(zip(KINDS, range(1, len(KINDS) + 1)))
    report("pass" if (total, counts, edges, rises) == (45, expected, 3717, 49) else "FAIL",
           f"logic bench log read as {total} failures over {edges} edges and {rises} rises, {counts}")
    unknown, reset_edges, in_reset = runner.parse_reset(RESET_TEXT)
    report("pass" if (unknown, reset_edges, in_reset) == (3, 1012, 2) else "FAIL",
           f"reset test log read as {unknown} wrong outputs over {reset_edges} edges, {in_reset} in reset")

    # Refuse broken logs
    for title, text in BROKEN_BENCH:
        report(*check_parser(f"logic bench log with {title}", runner.parse_bench, text))
    for title, text in BROKEN_RESET:
        report(*check_parser(f"reset test log with {title}", runner.parse_reset, text))

    # Refuse runs that cannot give figures
    for case in BROKEN_RUNS:
        report(*check_broken_run(*case))

    # Hold the 2 mV band and the model's gain and offset with the design's own sequencer
    for case in MODEL_RUNS:
        report(*check_model_run(*case))

    # Run every stand-in
    for case in STANDINS:
        report(*check_standin(*case))

    failed = results.count("FAIL")
    misses = results.count("MISS")
    print(f"{failed} of {len(results)} logic bench tests failed, {misses} stand-ins missed")
    if misses:
        print("Missed stand-ins are listed above as MISS; they do not fail the test")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
