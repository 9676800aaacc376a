#!/usr/bin/env python3
"""Run the shortest bench of each block at the crossings and write doc/crossings.md."""

import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
BENCHES = ["wake", "settle", "stability", "startup", "system", "powerdown", "error", "kickback", "supply"]
OUT = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.md"

CROSSINGS = [
    ("ff_hot_low_supply", "ff, 85 C, 1.62 V, 4.5 V, resistors and capacitors low"),
    ("ss_hot", "ss, 85 C, 1.62 V, 4.5 V, high"),
    ("ff_cold", "ff, -40 C, 1.98 V, 5.5 V, low"),
    ("ss_cold_passives_low", "ss, -40 C, 1.62 V, 4.5 V, low"),
    ("ff_hot_passives_high", "ff, 85 C, 1.98 V, 5.5 V, high"),
    ("sf_cold", "sf, -40 C, 1.62 V, 4.5 V, high"),
    ("fs_hot", "fs, 85 C, 1.98 V, 5.5 V, low"),
]


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def main():
    command = ["signoff", "sim", CONFIG, *BENCHES, "-j", os.environ.get("JOBS", "8"), "--out", str(OUT.relative_to(ROOT))]
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"

    # Run every bench at every crossing
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    print(result.stderr, end="", file=sys.stderr)

    # Read the figures and signoff's own table
    # signoff sim exits with 1 when a row is missed. The report is still written then, since a
    # miss at a crossing is a result, and make crossings fails afterwards.
    table_file = OUT / "spec" / "table.md"
    if not table_file.exists():
        print(f"signoff sim exited with {result.returncode} and wrote no table", file=sys.stderr)
        return 1
    table = table_file.read_text().strip()
    with (OUT / "spec" / "values.csv").open() as handle:
        values = list(csv.DictReader(handle))
    if not values:
        print("no figures in values.csv", file=sys.stderr)
        return 1

    # Tell which netlist each block got, from the first line of its own
    sources = []
    for cell in ("scaler_top", "scaler_core", "scaler_buffer", "scaler_bias"):
        found = [path for path in (OUT / "netlists" / f"{cell}.spice", OUT / "netlists" / f"{cell}.schematic.spice")
                 if path.exists()]
        if len(found) != 1:
            print(f"expected one netlist of {cell} in build/crossings/netlists, found {len(found)}", file=sys.stderr)
            return 1
        first = found[0].read_text().splitlines()[0]
        sources.append(f"{cell} from its {'Magic extraction' if 'extracted' in first else 'schematic'}")
    source = ", ".join(sources)

    # Read each row's limit from the configuration
    limits = {}
    for spec in tomllib.loads((ROOT / CONFIG).read_text())["spec"]:
        bounds = [f"at least {spec['min']:g}"] if "min" in spec else []
        bounds += [f"at most {spec['max']:g}"] if "max" in spec else []
        limits[spec["name"]] = ", ".join(bounds) + (f" {spec['unit']}" if "unit" in spec else "")

    # Arrange the figures by row and crossing
    figures = {}
    for row in values:
        corner, _, setting = row["where"].partition(" ")
        name = f"{row['row']} {setting}".strip()
        figures.setdefault(name, {})[corner] = f"{float(row['value']):.4g}"
    header = "| Row | Limit | " + " | ".join(name for name, _ in CROSSINGS) + " |"
    rule = "|---|---|" + "---|" * len(CROSSINGS)
    lines = [header, rule]
    for name in sorted(figures):
        cells = [figures[name].get(corner, "none") for corner, _ in CROSSINGS]
        limit = limits[name.split()[0]]
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    missing = [f"{name} at {corner}" for name in figures for corner, _ in CROSSINGS
               if corner not in figures[name]]

    # Write the report
    crossing_lines = [f"| {name} | {text} |" for name, text in CROSSINGS]
    text = f"""# Crossings

This file is written by `make crossings` (crossings/run_crossings.py), which ran
`{" ".join(command)}` on commit {commit}, with {source}.
Benches that place the macro simulate its flat extraction, and the stability, startup and tap
benches, which place blocks, the blocks' own. The error rows are nominal runs with no mismatch.

The crossings pair the ends of the specification's ranges that no sign-off corner holds.

| Crossing | Process, temperature, VDD, AVDD, resistors and capacitors |
|---|---|
{chr(10).join(crossing_lines)}

## Rows against their limits

The table is signoff's own.

{table}

## Figures at each crossing

{chr(10).join(lines)}
"""
    if missing:
        text += "\nNo figure was printed for " + ", ".join(missing) + ".\n"
    REPORT.write_text(text)
    print(f"wrote {REPORT.relative_to(ROOT)}")
    if result.returncode != 0:
        print(f"signoff sim exited with {result.returncode}: a row is missed or not measured at a crossing",
              file=sys.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
