#!/usr/bin/env python3
"""Logic bench and reset test of the wake-up sequencer"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "logic"
SEQUENCER = ROOT / "rtl" / "scaler_sequencer.sv"
MODEL = ROOT / "model" / "scaler_model.sv"

CATEGORIES = ("settle", "drop", "order", "enable", "early", "restart", "late", "never", "hold")
TIME_OUT_S = 300

BENCH_LINE = re.compile(
    r"logic_bench failures (\d+) over (\d+) edges and (\d+) ready rises: "
    + ", ".join(rf"{name} (\d+)" for name in CATEGORIES))
RESET_LINE = re.compile(r"reset_test unknown_outputs (\d+) over (\d+) edges after (\d+) resets, "
                        r"unknown or high in reset (\d+) over (\d+) edges")


class BenchError(Exception):
    pass


def only_line(text, prefix, pattern):
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise BenchError(f"expected one line starting {prefix!r}, found {len(lines)}")
    match = pattern.fullmatch(lines[0].strip())
    if not match:
        raise BenchError(f"unreadable count line: {lines[0].strip()!r}")
    return [int(group) for group in match.groups()]


def check_end(text, marker):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if marker not in lines:
        raise BenchError(f"the testbench did not reach {marker!r}")


# Read the logic bench's log into its total and the count of each kind
def parse_bench(text):
    check_end(text, "logic_bench end")
    total, edges, rises, *counts = only_line(text, "logic_bench failures", BENCH_LINE)
    if edges == 0:
        raise BenchError("the logic bench checked no clock edge")
    if sum(counts) != total:
        raise BenchError(f"the failure kinds add up to {sum(counts)}, not {total}")
    return total, dict(zip(CATEGORIES, counts)), edges, rises


def parse_reset(text):
    check_end(text, "reset_test end")
    unknown, edges, resets, in_reset, reset_edges = only_line(text, "reset_test unknown_outputs", RESET_LINE)
    if edges == 0 or resets == 0:
        raise BenchError("the reset test counted no edge after a reset")
    if reset_edges == 0:
        raise BenchError("the reset test counted no edge during reset")
    if in_reset > unknown:
        raise BenchError(f"{in_reset} outputs wrong in reset, more than the {unknown} counted in all")
    return unknown, edges, in_reset


def simulate(top, sources, work, plusargs=()):
    binary = work / f"{top}.vvp"
    log = work / f"{top}.log"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), "-s", top, *map(str, sources)]
    run_command = ["vvp", "-n", str(binary), *plusargs]

    # Compile, then run from the work folder
    print(f"Compiling {top}", flush=True)
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIME_OUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog failed: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}:\n{result.stderr.strip()}")

    print(f"Running {top}", flush=True)
    try:
        result = subprocess.run(run_command, cwd=work, capture_output=True, text=True, timeout=TIME_OUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"vvp failed: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sequencer", type=Path, default=SEQUENCER, help="sequencer source to test")
    parser.add_argument("--work", type=Path, help="folder for the builds and logs")
    parser.add_argument("--model-arg", action="append", default=[], metavar="NAME=VALUE",
                        help="model plusarg for the logic bench, repeatable")
    options = parser.parse_args()

    work = options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "work")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    sequencer = options.sequencer.resolve()
    plusargs = [f"+{argument}" for argument in options.model_arg]

    # Run both, then print figures only if both were read
    errors = []
    try:
        text = simulate("logic_bench", [BENCHES / "logic_bench.sv", sequencer, MODEL], work, plusargs)
        for line in text.splitlines():
            if re.match(r"logic_bench \w+ failure at", line):
                print(line)
        failures, counts, edges, rises = parse_bench(text)
        breakdown = ", ".join(f"{name} {count}" for name, count in counts.items())
        print(f"Logic bench: {failures} failures over {edges} edges and {rises} ready rises ({breakdown})")
    except BenchError as error:
        errors.append(f"logic bench: {error}")

    try:
        text = simulate("reset_test", [BENCHES / "reset_test.sv", sequencer], work)
        unknown_outputs, reset_edges, in_reset = parse_reset(text)
        print(f"Reset test: {unknown_outputs} edges with wrong outputs, {in_reset} of them unknown or high "
              f"during reset, {unknown_outputs - in_reset} unknown after reset over {reset_edges} edges")
    except BenchError as error:
        errors.append(f"reset test: {error}")

    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
