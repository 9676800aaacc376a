#!/usr/bin/env python3
"""Command bench of the analog path model"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
MODEL = ROOT / "model" / "scaler_model.sv"
TESTBENCH = HERE / "model_wake_tb.sv"
WAKE_DECK = ROOT / "benches" / "wake.sp"

# Wake measurement of benches/wake.sp: band around final, and the window of final
BAND_V = 2e-3
FINAL_FROM = 9.5e-6
FINAL_TO = 10e-6

# Step deck timing: release at 0.5 us, steps at 3 us and 6 us, end at 9 us
STEP_TIMES = (3e-6, 6e-6, 9e-6)
SETTLED_WINDOW = 0.5e-6

# The slew line of a step runs through its 20 % and 80 % points
LINE = (0.2, 0.8)

# At release the Miller capacitor starts discharged, with the first stage and OUT both
# clamped to VSS, so OUT first rises at the output stage's own rate until the first
# stage reaches the output sink's threshold (near 60 % of 1.4 V at tt, 70 % at ss_cold),
# and only then at the Miller slew that the steps show. The start-up's slew line is
# taken over the Miller-limited part, so that the model's one slew from start_ns meets
# the final value when the transistors do.
STARTUP_LINE = (0.75, 0.95)

# Pin levels of the static transfer, and the noise frequency the model takes
OP_LEVELS = (0.45, 4.2)
NOISE_HZ = 100e3
NOISE_REFERENCE_HZ = 10e3

# A simulator log line that voids a run
LOG_ERROR = re.compile(r"(?i)\berror\b|\baborted\b|timestep too small|\bfailed\b|singular matrix")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")

PARAMETERS = ("gain_error_pct", "offset_mv", "start_ns", "slew_rise_v_per_us", "slew_fall_v_per_us",
              "tau_ns", "noise_nv_per_rthz")


class BenchError(Exception):
    pass


# Reading simulator output

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def read_table(text, what):
    """Read ngspice's wrdata with wr_singlescale and wr_vecnames: a header, then rows."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{what}: fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise BenchError(f"{what}: repeated column in {names}")
    for row, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{what}: row {row} has {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            columns[name].append(number(word, f"{what} row {row} {name}"))
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{what}: {names[0]} runs backwards")
    return columns


def read_figures(text, what):
    """Collect "name = number" lines of a log, every value of each name in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            figures.setdefault(match[1], []).append(value)
    return figures


def figure(figures, name, what):
    values = figures.get(name)
    if not values:
        raise BenchError(f"{what}: no {name}")
    if len(values) != 1:
        raise BenchError(f"{what}: {name} printed {len(values)} times")
    return number(repr(values[0]), f"{what} {name}")


def check_log(text, what):
    for line in text.splitlines():
        if LOG_ERROR.search(line):
            raise BenchError(f"{what}: {line.strip()}")


def read_model_record(text):
    """Read the model testbench's record of changes as a waveform of held values.

    Each change at t becomes two points, the old value and the new one at t, so that
    linear interpolation between points gives back the held (staircase) output.
    Times come back in seconds, enable as 0 or 1.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["time_ns", "out_v", "enable"]:
        raise BenchError("model record: no header")
    times, out, enable = [], [], []
    for row, words in enumerate(lines[1:], 2):
        if len(words) != 3:
            raise BenchError(f"model record: row {row} is not time, out, enable")
        time = number(words[0], f"model record row {row} time") * 1e-9
        value = number(words[1], f"model record row {row} out")
        logic = words[2]
        if logic not in ("0", "1"):
            raise BenchError(f"model record row {row}: enable {logic!r} is not 0 or 1")
        if times and time < times[-1]:
            raise BenchError(f"model record row {row}: time runs backwards")
        if times:
            times.append(time)
            out.append(out[-1])
            enable.append(enable[-1])
        times.append(time)
        out.append(value)
        enable.append(float(logic))
    if len(times) < 2 or times[-1] <= times[0]:
        raise BenchError("model record: no time span")
    return times, out, enable


# Measuring waveforms, with linear interpolation between points as ngspice's meas does

def crossing(times, values, level, direction=0, start=None, stop=None, last=False):
    """Time where values cross level: direction 1 rising, -1 falling, 0 either; the first or
    the last one between start and stop."""
    found = None
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if start is not None and t1 < start:
            continue
        if stop is not None and t0 > stop:
            break
        a, b = values[index] - level, values[index + 1] - level
        rising = a < 0 <= b
        falling = a >= 0 > b
        if not ((rising and direction >= 0) or (falling and direction <= 0)):
            continue
        time = t0 + (t1 - t0) * (-a) / (b - a)
        if (start is not None and time < start) or (stop is not None and time > stop):
            continue
        if not last:
            return time
        found = time
    if found is None:
        raise BenchError(f"no crossing of {level:.6g}")
    return found


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time:.6g} s is outside the record")
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if t0 <= time <= t1:
            if t1 == t0:
                return values[index + 1]
            return values[index] + (values[index + 1] - values[index]) * (time - t0) / (t1 - t0)
    return values[-1]


def average(times, values, start, stop):
    """Mean over start to stop, the trapezoidal integral over the span."""
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError(f"average over {start:.6g} to {stop:.6g} s is outside the record")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def slew_line(times, values, begin, initial, final, line=LINE):
    """Slew line of an edge from initial to final after begin, through the first crossings of
    the two fractions of the edge in line: its slope (V/s) and the time it passes final."""
    step = final - initial
    if abs(step) < 10 * BAND_V:
        raise BenchError(f"edge of {step:.4g} V after {begin:.4g} s is too small for a slew line")
    direction = 1 if step > 0 else -1
    low = crossing(times, values, initial + line[0] * step, direction, start=begin)
    high = crossing(times, values, initial + line[1] * step, direction, start=low)
    if high <= low:
        raise BenchError(f"slew line after {begin:.4g} s has no length")
    slope = (line[1] - line[0]) * step / (high - low)
    return slope, low + (1 - line[0]) * step / slope


def tail_tau(tail_s, slew_v_per_s, band=BAND_V):
    """Time constant of the model's tail that reaches the band tail_s after its slew line meets final.

    The model slews until the error is slew * tau, then decays as exp(-t/tau), so it enters
    the band tau * (ln(slew * tau / band) - 1) after its slew line reaches the final value.
    """
    slew = abs(slew_v_per_s)
    if tail_s <= 0:
        raise BenchError(f"settled {-tail_s * 1e9:.3g} ns before the slew line met final; no tail")

    def tail(x):
        return band / slew * x * (math.log(x) - 1)

    low, high = math.e, math.e * 2
    while tail(high) < tail_s:
        high *= 2
        if high > 1e12:
            raise BenchError(f"tail of {tail_s:.3g} s is beyond reach")
    for _ in range(200):
        middle = (low + high) / 2
        if tail(middle) < tail_s:
            low = middle
        else:
            high = middle
    return (low + high) / 2 * band / slew


def step_edge(times, values, begin, end, initial, band=BAND_V):
    """Slew (V/s) and tail tau (s) of one edge from initial, settling in the window before end."""
    final = average(times, values, end - SETTLED_WINDOW, end)
    slope, line_end = slew_line(times, values, begin, initial, final)
    distance = [abs(value - final) for value in values]
    settled = crossing(times, distance, band, start=begin, stop=end, last=True)
    if settled >= end - SETTLED_WINDOW:
        raise BenchError(f"edge after {begin:.4g} s does not settle before its final window")
    return slope, tail_tau(settled - line_end, slope, band), final


def step_figures(times, out):
    """Rise and fall of the step deck: slews in V/us, tails in ns, and the worst (longest) tail."""
    rise_at, fall_at, end = STEP_TIMES
    low = average(times, out, rise_at - SETTLED_WINDOW, rise_at)
    rise, tau_rise, high = step_edge(times, out, rise_at, fall_at, low)
    fall, tau_fall, _ = step_edge(times, out, fall_at, end, high)
    if rise <= 0 or fall >= 0:
        raise BenchError(f"steps go the wrong way: rise {rise:.4g}, fall {fall:.4g} V/s")
    return {
        "slew_rise_v_per_us": rise * 1e-6,
        "slew_fall_v_per_us": -fall * 1e-6,
        "tau_rise_ns": tau_rise * 1e9,
        "tau_fall_ns": tau_fall * 1e9,
        "tau_ns": max(tau_rise, tau_fall) * 1e9,
    }


def start_figures(times, out, enable, half_vdd, stop):
    """Dead time after release: the intercept with 0 V of OUT's slew line over its Miller-limited
    part (STARTUP_LINE), after ENABLE crosses half VDD. Also the slope of that line."""
    release = crossing(times, enable, half_vdd, 1)
    final = average(times, out, stop - SETTLED_WINDOW, stop)
    slope, line_end = slew_line(times, out, release, 0.0, final, STARTUP_LINE)
    if slope <= 0:
        raise BenchError("OUT falls after release")
    intercept = line_end - final / slope
    return {"start_ns": (intercept - release) * 1e9, "startup_slew_v_per_us": slope * 1e-6}


def wake(times, out, enable, half, band=BAND_V):
    """As benches/wake.sp: final is the mean over 9.5 to 10 us, wake the last time |OUT - final|
    crosses the band, less the time ENABLE crosses half its swing. Returns (final V, release s, wake s)."""
    release = crossing(times, enable, half, 1)
    final = average(times, out, FINAL_FROM, FINAL_TO)
    distance = [abs(value - final) for value in out]
    settled = crossing(times, distance, band, last=True)
    return final, release, settled - release


def transfer(pins, outs):
    """Gain error (%) and offset (mV) of OUT = pin (1 + gain_error) / 3 + offset from two points."""
    (p1, p2), (o1, o2) = pins, outs
    if abs(p2 - p1) < 0.1:
        raise BenchError("the two pin levels are too close for a gain")
    gain = 3 * (o2 - o1) / (p2 - p1)
    return {"gain_error_pct": (gain - 1) * 100, "offset_mv": (o1 - p1 * gain / 3) * 1e3}


def density_at(frequencies, densities, frequency):
    for point, density in zip(frequencies, densities):
        if abs(point - frequency) <= 1e-6 * frequency:
            if not density > 0:
                raise BenchError(f"noise density {density!r} at {frequency:g} Hz")
            return density
    raise BenchError(f"no noise point at {frequency:g} Hz")


def error_pct(model, transistor):
    if not transistor > 0:
        raise BenchError(f"transistor wake-up {transistor!r} is not positive")
    return abs(model - transistor) / transistor * 100


# Running the simulators

def render(template, header, netlist):
    text = template.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(ROOT))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"deck keeps {left}")
    return text


def wake_deck(header, netlist):
    """benches/wake.sp with the signoff netlist in place of the top cell's include, and its record written."""
    text = WAKE_DECK.read_text()
    include = ".include $ROOT/cells/scaler_top.spice"
    if text.count(include) != 1:
        raise BenchError(f"{WAKE_DECK.name}: expected one line {include!r}")
    text = text.replace(include, f".include {header}\n.include {netlist}\n.include {ROOT}/cells/scaler_top.spice")
    text = text.replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(trans) != 1:
        raise BenchError(f"{WAKE_DECK.name}: expected one tran line")
    lines[trans[0] + 1:trans[0] + 1] = ["set wr_singlescale", "set wr_vecnames", "wrdata wake.txt v(out) v(enable)"]
    return "\n".join(lines) + "\n"


def run(command, folder, log_name, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise BenchError(f"{what} exited with {result.returncode}: {tail}")
    check_log(log, what)
    return log


def ngspice(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return run(["ngspice", "-b", deck.name], folder, f"{name}.log", f"ngspice {name}")


def read_output(folder, name, what):
    path = folder / name
    if not path.exists():
        raise BenchError(f"{what}: no {name}")
    return read_table(path.read_text(), what)


def simulate_model(parameters, release_ns, folder):
    build = folder / "model_wake.vvp"
    run(["iverilog", "-g2012", "-o", build.name, str(MODEL), str(TESTBENCH)], folder, "model_build.log", "iverilog")
    plusargs = [f"+{name}={value:.6f}" for name, value in parameters.items()]
    run(["vvp", "-n", build.name, f"+release_ns={release_ns:.6f}", *plusargs], folder, "model_wake.log", "vvp")
    path = folder / "model_wake.txt"
    if not path.exists():
        raise BenchError("vvp: no model_wake.txt")
    return read_model_record(path.read_text())


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        values[key] = os.environ[key]
    values["SIGNOFF_VDD"] = number(values["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return values


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
    vdd = env["SIGNOFF_VDD"]
    results = {}

    def deck(name):
        return ngspice(name, render((HERE / f"{name}.sp").read_text(), header, netlist), folder)

    # Dead time from the bias with the buffer attached
    deck("startup")
    table = read_output(folder, "startup.txt", "startup")
    results.update(start_figures(table["time"], table["v(out)"], table["v(enable)"], vdd / 2, table["time"][-1]))

    # Slew and tail from pin steps through the core
    deck("step")
    table = read_output(folder, "step.txt", "step")
    results.update(step_figures(table["time"], table["v(out)"]))

    # Gain and offset from the running operating point at two pin levels
    figures = read_figures(deck("op"), "op")
    levels = figures.get("op_level", [])
    if levels != list(OP_LEVELS):
        raise BenchError(f"op: levels {levels}, expected {list(OP_LEVELS)}")
    for key in ("op_pin_v", "op_out_v", "op_running"):
        if len(figures.get(key, [])) != len(OP_LEVELS):
            raise BenchError(f"op: {key} printed {len(figures.get(key, []))} times")
    if figures["op_running"] != [1.0] * len(OP_LEVELS):
        raise BenchError(f"op: not the running state at every level: {figures['op_running']}")
    results.update(transfer(figures["op_pin_v"], figures["op_out_v"]))

    # White output density
    figures = read_figures(deck("noise"), "noise")
    if figure(figures, "noise_running", "noise") != 1:
        raise BenchError("noise: not the running state")
    if figure(figures, "noise_triode_devices", "noise") < 0:
        raise BenchError("noise: triode devices not found")
    if figure(figures, "noise_nan_contributions", "noise") != 0:
        raise BenchError("noise: NaN contributions")
    table = read_output(folder, "noise.txt", "noise")
    results["noise_nv_per_rthz"] = density_at(table["frequency"], table["onoise_spectrum"], NOISE_HZ) * 1e9
    results["noise_density_10k_nv"] = density_at(table["frequency"], table["onoise_spectrum"], NOISE_REFERENCE_HZ) * 1e9

    # Transistor wake-up, the wake deck itself
    figures = read_figures(ngspice("wake", wake_deck(header, netlist), folder), "wake")
    printed_wake = figure(figures, "wake_us", "wake") * 1e-6
    printed_release = figure(figures, "release", "wake")
    table = read_output(folder, "wake.txt", "wake")
    final, release, transistor = wake(table["time"], table["v(out)"], table["v(enable)"], vdd / 2)
    if abs(transistor - printed_wake) > 0.5e-9 or abs(release - printed_release) > 0.5e-9:
        raise BenchError(f"wake: measured {transistor * 1e6:.6f} us from the record against "
                         f"{printed_wake * 1e6:.6f} us printed by the deck")

    # The model with the same stimulus, its noise off
    parameters = {name: results[name] for name in PARAMETERS}
    run_parameters = dict(parameters, noise_nv_per_rthz=0.0)
    times, out, enable = simulate_model(run_parameters, printed_release * 1e9, folder)
    model_final, model_release, model = wake(times, out, enable, 0.5)

    # Keep the derived parameters
    (folder / "scaler_model.plusargs").write_text("".join(f"+{name}={value:.6f}\n" for name, value in parameters.items()))
    (folder / "scaler_model.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters,
         "noise_frequency_hz": NOISE_HZ}, indent=2) + "\n")

    results.update({
        "wake_error_pct": error_pct(model, transistor),
        "wake_difference_pct": (model - transistor) / transistor * 100,
        "wake_us": model * 1e6,
        "transistor_wake_us": transistor * 1e6,
        "model_final_v": model_final,
        "transistor_final_v": final,
        "release_us": release * 1e6,
    })
    for name in ("wake_error_pct", "wake_difference_pct", "wake_us", "transistor_wake_us", "start_ns",
                 "startup_slew_v_per_us", "slew_rise_v_per_us", "slew_fall_v_per_us", "tau_ns", "tau_rise_ns",
                 "tau_fall_ns", "gain_error_pct", "offset_mv", "noise_nv_per_rthz", "noise_density_10k_nv",
                 "model_final_v", "transistor_final_v", "release_us"):
        print(f"{name} = {results[name]:.6g}", flush=True)
    print("noise_nv_per_rthz is the white output density at 100 kHz; the wake run sets it to 0", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"Error: model bench: {error}", flush=True)
        sys.exit(1)
