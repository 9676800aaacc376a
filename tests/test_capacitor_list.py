#!/usr/bin/env python3
"""Capacitor list of the stress testbench against the MIM capacitors of the cells."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capacitors"
MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
LIST_START = "* Capacitor list"
LIST_END = "* End of the capacitor list"
LIST_LINE = re.compile(r"set\s+capacitors\s*=\s*\(\s*\$capacitors\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)\s*$", re.I)


class Unreadable(Exception):
    pass


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"{path.name}: {error}") from None


def listed_capacitors(deck):
    # Take the block between its two marker lines, one capacitor a line
    lines = [line.strip() for line in read_text(deck).splitlines()]
    if LIST_START not in lines or LIST_END not in lines:
        raise Unreadable(f"{deck.name}: no capacitor list between '{LIST_START}' and '{LIST_END}'")
    block = lines[lines.index(LIST_START) + 1:lines.index(LIST_END)]
    found = set()
    for line in block:
        if not line or line.startswith("*") or re.fullmatch(r"set\s+capacitors\s*=\s*\(\s*\)", line, re.I):
            continue
        match = LIST_LINE.fullmatch(line)
        if not match:
            raise Unreadable(f"{deck.name}: unparsed line in the capacitor list: {line}")
        found.add((match[1].lower(), match[2].lower()))
    if not found:
        raise Unreadable(f"{deck.name}: the capacitor list is empty")
    return found


def cell_capacitors(folder):
    # Join continuation lines, then find each MIM instance and the subcircuit that holds it
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise Unreadable(f"{folder}: no cell files")
    found = set()
    for path in files:
        joined = re.sub(r"\n\+", " ", read_text(path))
        cell = None
        for line in joined.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise Unreadable(f"{path.name}: .subckt without a name")
                cell = words[1].lower()
            elif keyword == ".ends":
                cell = None
            elif keyword.startswith("x") and MIM_MODELS & {word.lower() for word in words[1:]}:
                if cell is None:
                    raise Unreadable(f"{path.name}: {words[0]} lies outside any subcircuit")
                found.add((cell, keyword))
    return found


def compare(deck, folder):
    """Problems found, an empty list when the deck lists exactly the cells' capacitors."""
    try:
        listed = listed_capacitors(deck)
        drawn = cell_capacitors(folder)
    except Unreadable as error:
        return [f"unreadable: {error}"]
    problems = [f"not in the list: {cell} {instance}" for cell, instance in sorted(drawn - listed)]
    problems += [f"in no cell: {cell} {instance}" for cell, instance in sorted(listed - drawn)]
    return problems


# Cases: name, deck, cell folder, expected problem (None: the comparison must pass)
CASE_LIST = [
    ("matching", CASES / "stress_two.sp", CASES / "cells_two", None),
    ("unlisted capacitor", CASES / "stress_two.sp", CASES / "cells_three", "not in the list: amplifier xcextra"),
    ("listed capacitor in no cell", CASES / "stress_three.sp", CASES / "cells_two", "in no cell: amplifier xcextra"),
    ("second MIM model", CASES / "stress_two.sp", CASES / "cells_m3_2", "not in the list: filter xcstack"),
    ("missing deck", CASES / "no_such_deck.sp", CASES / "cells_two", "unreadable"),
    ("deck without a list", CASES / "stress_no_list.sp", CASES / "cells_two", "unreadable"),
    ("garbled list line", CASES / "stress_garbled.sp", CASES / "cells_two", "unreadable"),
    ("missing cell folder", CASES / "stress_two.sp", CASES / "no_such_cells", "unreadable"),
    ("cell file not text", CASES / "stress_two.sp", CASES / "cells_binary", "unreadable"),
    ("project", ROOT / "benches" / "stress.sp", ROOT / "cells", None),
]


def main():
    failures = 0
    for name, deck, folder, expected in CASE_LIST:
        problems = compare(deck, folder)
        if expected is None:
            passed = not problems
        else:
            passed = any(problem.startswith(expected) for problem in problems)
        failures += not passed
        detail = "; ".join(problems) if problems else "lists match"
        print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}", flush=True)
    print(f"{failures} of {len(CASE_LIST)} capacitor list tests failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
