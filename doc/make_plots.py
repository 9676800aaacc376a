#!/usr/bin/env python3
"""Datasheet curves from fresh simulations."""

import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hubpinscaler.toml"
RUNS = ROOT / "build" / "datasheet"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = [0.45, 1.2, 2.0, 2.8, 3.5, 4.2]
JOBS = os.environ.get("JOBS", "4")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "layout",
                            "rtl", "signoff"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def simulate(bench, corner, out, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out),
               "-j", JOBS, *extra]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        raise SystemExit(f"{bench} at {corner} failed")


def rerun_with_vectors(run_folder, lines, data_name):
    """Run a finished deck again with lines that write its vectors, before its last .endc."""
    deck = (run_folder / "run.sp").read_text().splitlines()
    ends = [index for index, line in enumerate(deck) if line.strip().lower() == ".endc"]
    if not ends:
        raise SystemExit(f"no .endc in {run_folder / 'run.sp'}")
    deck[ends[-1]:ends[-1]] = lines
    (run_folder / "plot.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run_folder,
                            capture_output=True, text=True)
    data = run_folder / data_name
    if result.returncode != 0 or not data.exists():
        print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
        raise SystemExit(f"rerun in {run_folder} wrote no {data_name}")
    return read_columns(data)


def read_columns(path):
    """Read wrdata output: x y pairs, one pair a vector."""
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            rows.append([float(value) for value in line.split()])
    if not rows:
        raise SystemExit(f"{path} is empty")
    return [list(column) for column in zip(*rows)]


def stamp(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}", flush=True)


def finish(figure, axes, x_label, y_label, title, note, name):
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(title)
    axes.grid(alpha=0.3, which="both")
    figure.subplots_adjust(bottom=0.2)
    stamp(figure, note)
    save(figure, name)


def plot_wake(source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        out = RUNS / f"system_{corner}"
        simulate("system", corner, out)
        columns = rerun_with_vectors(out / "spec" / "system" / corner,
                                     ["wrdata wake.txt v(out) v(ready) v(enable)"], "wake.txt")
        time_us = [value * 1e6 for value in columns[0]]
        line, = top.plot(time_us, columns[1], label=corner)
        bottom.plot(time_us, columns[3], color=line.get_color())
    top.set_ylabel("OUT (V)")
    top.set_xlim(0, 8)
    top.legend(loc="lower right")
    top.grid(alpha=0.3)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Wake-up from power-down, PIN at 4.2 V, 10 MHz sequencer clock")
    figure.subplots_adjust(bottom=0.14)
    stamp(figure, source + ", system testbench at tt, ss_cold and ff_hot")
    save(figure, "wake.png")


def plot_settle(source):
    out = RUNS / "settle_tt"
    simulate("settle", "tt", out)
    columns = rerun_with_vectors(out / "spec" / "settle" / "tt", ["setplot tran1", "wrdata settle.txt v(out)"],
                                 "settle.txt")
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    time_us = [value * 1e6 - 15.0 for value in columns[0]]
    axes.plot(time_us, columns[1])
    axes.set_xlim(-0.2, 1.5)
    finish(figure, axes, "time after the pin step (us)", "OUT (V)",
           "Settling, PIN stepped from 1.2 V to 4.2 V at tt", source + ", settle testbench at tt",
           "settle.png")


def plot_noise(source):
    out = RUNS / "noise_tt"
    simulate("noise", "tt", out)
    columns = rerun_with_vectors(out / "spec" / "noise" / "tt",
                                 ["setplot noise1", "wrdata noise.txt onoise_spectrum"],
                                 "noise.txt")
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.loglog(columns[0], [value * 1e9 for value in columns[1]])
    axes.axhline(60, color="0.5", linestyle="--", linewidth=0.8)
    finish(figure, axes, "frequency (Hz)", "output noise (nV/rtHz)", "Output noise density at tt",
           source + ", noise testbench (.noise) at tt", "noise.png")


def plot_error(source):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    levels = ",".join(str(level) for level in LEVELS)
    for corner in CORNERS:
        out = RUNS / f"error_{corner}"
        simulate("error", corner, out, ["--at", f"vin={levels}"])
        bounds = {}
        with open(out / "spec" / "values.csv", newline="") as handle:
            for row in csv.DictReader(handle):
                if row["row"] != "output_error":
                    continue
                level = float(row["where"].split("vin=")[1].split(",")[0])
                bounds.setdefault(level, []).append(float(row["value"]))
        if sorted(bounds) != LEVELS or any(len(pair) != 2 for pair in bounds.values()):
            raise SystemExit(f"{out / 'spec' / 'values.csv'} lacks a level or a bound")
        low = [min(bounds[level]) for level in LEVELS]
        high = [max(bounds[level]) for level in LEVELS]
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        line, = axes.plot(LEVELS, middle, marker="o", label=f"{corner} mean")
        axes.fill_between(LEVELS, low, high, color=line.get_color(), alpha=0.15)
    axes.axhline(8, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(-8, color="0.5", linestyle="--", linewidth=0.8)
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, axes, "PIN (V)", "OUT - PIN/3 (mV)",
           "Output error, mean and 3 sigma band of 30 mismatch samples",
           source + ", error testbench, 30 samples at each level and corner", "error.png")


def plot_rejection(source):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        out = RUNS / f"supply_{corner}"
        simulate("supply", corner, out, ["--at", "vin=2.325"])
        columns = rerun_with_vectors(out / "spec" / "supply" / f"{corner}_vin_2.325",
                                     ["setplot ac1", "wrdata rejection.txt rejection"], "rejection.txt")
        axes.semilogx(columns[0], columns[1], label=corner)
    axes.axhline(20, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(30, color="0.5", linestyle=":", linewidth=0.8)
    axes.legend(loc="lower left", fontsize=8)
    finish(figure, axes, "frequency (Hz)", "AVDD to OUT rejection (dB)",
           "AVDD rejection, PIN at 2.325 V, 2 pF on OUT",
           source + ", supply testbench at tt, ss_cold and ff_hot", "rejection.png")


def main():
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        print("signoff and ngspice are needed", file=sys.stderr)
        return 1
    if not (ROOT / "build" / "layout" / "scaler_top.gds").exists():
        print("missing build/layout/scaler_top.gds: run make layout first", file=sys.stderr)
        return 1
    source = f"extracted macro, commit {commit()}"
    plot_wake(source)
    plot_settle(source)
    plot_noise(source)
    plot_error(source)
    plot_rejection(source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
