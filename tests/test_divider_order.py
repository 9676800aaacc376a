#!/usr/bin/env python3
"""Row order and dummy ties of the drawn divider."""

import os
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "scaler_core.mag"
FAULT = ROOT / "tests" / "faults" / "divider_slot_swap.patch"
UNIT = "sky130_fd_pr__res_high_po_2p85"
ORDER = "DABAABAABAABAD"
EXTRACT = "load scaler_core\nextract no all\nextract all\nquit -noprompt\n"


class Unreadable(Exception):
    pass


def magic(folder, script):
    # Run the kit's batch Magic in a folder on a script of its own
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Unreadable("PDK_ROOT is not set")
    if not shutil.which("magic"):
        raise Unreadable("magic is not on the path")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise Unreadable(f"magic failed on {script}:\n{tail}")


def extract(layout, folder):
    # Extract a copy of the cell, which writes scaler_core.ext beside it
    if not layout.is_file():
        raise Unreadable(f"missing {layout}: run make layout first")
    shutil.copy(layout, folder / "scaler_core.mag")
    script = folder / "extract.tcl"
    script.write_text(EXTRACT)
    magic(folder, script)
    ext = folder / "scaler_core.ext"
    if not ext.is_file():
        raise Unreadable(f"magic wrote no {ext.name}")
    return ext


def read_units(ext):
    # Take every divider unit's position and the nodes at its two ends
    units = []
    for number, line in enumerate(ext.read_text().splitlines(), 1):
        if not line.startswith("device ") or f" {UNIT} " not in line:
            continue
        words = shlex.split(line)
        try:
            x, y = int(words[3]), int(words[4])
            terminals = [word for word in words[8:] if not word.replace(",", "").isdigit()]
        except (IndexError, ValueError):
            raise Unreadable(f"{ext.name} line {number}: unparsed device record") from None
        if len(terminals) < 3 or "=" in "".join(terminals[-2:]):
            raise Unreadable(f"{ext.name} line {number}: no two end terminals")
        units.append({"x": x, "y": y, "ends": (terminals[-2], terminals[-1])})
    if len(units) != len(ORDER):
        raise Unreadable(f"{ext.name}: {len(units)} divider units, expected {len(ORDER)}")
    if len({unit["y"] for unit in units}) != 1:
        raise Unreadable(f"{ext.name}: the divider units are not in one row")
    return sorted(units, key=lambda unit: unit["x"])


def walk(units, start, stop, taken):
    # Follow a chain of units from one node to another
    node, chain = start, []
    while node != stop:
        steps = [index for index, unit in enumerate(units)
                 if index not in taken and index not in chain
                 and node in unit["ends"] and unit["ends"][0] != unit["ends"][1]]
        if len(steps) != 1:
            return chain, f"{len(steps)} units continue the chain from {start} at {node}"
        chain.append(steps[0])
        ends = units[steps[0]]["ends"]
        node = ends[1] if ends[0] == node else ends[0]
    return chain, None


def check(units):
    # Name each slot's leg, then compare the row and the dummy ties
    problems = []
    legs = ["?"] * len(units)
    for index, unit in enumerate(units):
        if unit["ends"][0] == unit["ends"][1]:
            legs[index] = "D"
    leg_a, problem = walk(units, "PIN", "TAP", set())
    if problem:
        problems.append(f"leg A: {problem}")
    leg_b, problem = walk(units, "TAP", "FOOT", set(leg_a))
    if problem:
        problems.append(f"leg B: {problem}")
    for index in leg_a:
        legs[index] = "A"
    for index in leg_b:
        legs[index] = "B"
    order = "".join(legs)
    if order != ORDER:
        problems.append(f"order {' '.join(order)}, expected {' '.join(ORDER)}")
    for slot, neighbour in ((0, 1), (len(units) - 1, len(units) - 2)):
        ends = units[slot]["ends"]
        if ends[0] != ends[1] or ends[0] not in units[neighbour]["ends"]:
            problems.append(f"dummy in slot {slot + 1} has ends {ends[0]} and {ends[1]}, "
                            f"not both on a node of slot {neighbour + 1}")
    return order, problems


def build_fault(folder):
    # Copy the layout scripts, plant the swap and draw the copy's core
    copy = folder / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    if not FAULT.is_file():
        raise Unreadable(f"missing {FAULT.relative_to(ROOT)}")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise Unreadable(f"{FAULT.name} does not apply: {result.stdout}{result.stderr}")
    build = copy / "build" / "layout"
    build.mkdir(parents=True)
    magic(build, copy / "layout" / "scaler_core.tcl")
    return build / "scaler_core.mag"


def run_case(name, layout_of, expect_pass):
    with tempfile.TemporaryDirectory(prefix="divider_order_") as folder:
        folder = Path(folder)
        try:
            layout = layout_of(folder)
            work = folder / "extract"
            work.mkdir()
            order, problems = check(read_units(extract(layout, work)))
        except (Unreadable, OSError, subprocess.TimeoutExpired) as error:
            print(f"FAIL  {name}: {error}", flush=True)
            return False
    passed = not problems if expect_pass else any(problem.startswith("order") for problem in problems)
    detail = "; ".join(problems) if problems else f"order {' '.join(order)}, dummies tied"
    print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}", flush=True)
    return passed


def main():
    cases = [
        ("drawn core", lambda folder: LAYOUT, True),
        ("planted slot swap, must be caught", build_fault, False),
    ]
    failures = 0
    for name, layout_of, expect_pass in cases:
        print(f"checking {name}", flush=True)
        failures += not run_case(name, layout_of, expect_pass)
    print(f"{failures} of {len(cases)} divider order tests failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
