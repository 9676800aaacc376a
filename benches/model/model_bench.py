#!/usr/bin/env python3
"""Command bench of the analog path model"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from waveform import (SMALLEST_EDGE_V, BenchError, average, check_log, crossing, density_at, figure, number, peak,
                      read_figures, read_model_record, read_table, settled_at, slew_line, value_at, wake)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
MODEL = ROOT / "model" / "scaler_model.sv"
TESTBENCH = HERE / "model_tb.sv"
WAKE_DECK = ROOT / "benches" / "wake.sp"
SETTLE_DECK = ROOT / "benches" / "settle.sp"

# Wake measurement of benches/wake.sp: band around final, and the window of final
BAND_V = 2e-3
WAKE_FINAL = (9.5e-6, 10e-6)

# Step deck timing: release at 0.5 us, steps at 3 us and 6 us, end at 9 us
STEP_TIMES = (3e-6, 6e-6, 9e-6)
SETTLED_WINDOW = 0.5e-6

# The slew line of a step runs through its 20 % and 80 % points
LINE = (0.2, 0.8)

# At release the Miller capacitor starts discharged, with the first stage and OUT both
# clamped to VSS, so OUT first rises at the output stage's own rate until the first stage
# reaches the sink's threshold. At a low pin that head start carries OUT past its final
# value. The head start's line runs through 20 % and 60 % of its peak.
HEAD_START_LINE = (0.2, 0.6)

# Pins of the wake-up comparison, the pin the wake-up is fitted at, and the lower pin that
# gives the fall of the peak with the target
WAKE_PINS = (0.45, 2.325, 4.2)
FIT_PIN = 2.325
LOW_FIT_PIN = 1.2

# Gate of the output PMOS and the gates of the floating control in the start-up record, and
# the fractions of their swings that mark a gate line's start and pgate's arrival
PGATE = "v(xdut.xbuffer.pgate)"
CONTROL_N = "v(xdut.xbuffer.control_n)"
CONTROL_P = "v(xdut.xbuffer.control_p)"
GATE_START = 0.1
PGATE_DOWN = 0.9

# The tap's recovery time constant is taken between 30 % and 5 % of its kick, the late part
# that sets when OUT enters the 2 mV band
TAP_LINE = (0.3, 0.05)

# Settle deck: steps at these times, each held 3 us, settled to 1 mV against the mean of
# its last 0.2 us, as benches/settle.sp measures them
SETTLE_STEPS = ((6e-6, "rise_0v45_3v45"), (9e-6, "fall_3v45_0v45"), (15e-6, "rise_1v2_4v2"),
                (18e-6, "fall_4v2_1v2"))
SETTLE_HOLD = 3e-6
SETTLE_FINAL = 0.2e-6
SETTLE_BAND_V = 1e-3

# Pin levels of the static transfer, and the noise frequencies of the white and flicker fit
OP_LEVELS = (0.45, 4.2)
NOISE_HZ = 100e3
NOISE_REFERENCE_HZ = 10e3

PARAMETERS = ("gain_error_pct", "offset_mv", "start_ns", "wake_slew_v_per_us", "wake_peak_v", "wake_low_peak_v",
              "wake_peak_v_per_v", "wake_tau_ns", "wake_kick_mv", "pgate_release_ns", "wake_overshoot_mv",
              "tap_tau_ns", "slew_rise_v_per_us", "slew_fall_v_per_us", "tau_rise_ns", "tau_fall_ns",
              "noise_nv_per_rthz", "flicker_nv_per_rthz_1khz")


def tail_tau(tail_s, slew_v_per_s):
    """Time constant of the model's tail that reaches the band tail_s after its slew line meets final.

    The model slews until the error is slew * tau, then decays as exp(-t/tau), so it enters
    the band tau * (ln(slew * tau / band) - 1) after its slew line reaches the final value.
    """
    slew = abs(slew_v_per_s)
    if tail_s <= 0:
        raise BenchError(f"settled {-tail_s * 1e9:.3g} ns before the slew line met final; no tail")

    def tail(x):
        return BAND_V / slew * x * (math.log(x) - 1)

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
    return (low + high) / 2 * BAND_V / slew


def step_edge(times, values, begin, end, initial):
    """Slew (V/s) and tail tau (s) of one edge from initial, settling in the window before end."""
    final = average(times, values, end - SETTLED_WINDOW, end)
    slope, line_end = slew_line(times, values, begin, initial, final, LINE)
    settled = settled_at(times, values, final, BAND_V, start=begin, stop=end)
    if settled >= end - SETTLED_WINDOW:
        raise BenchError(f"edge after {begin:.4g} s does not settle before its final window")
    return slope, tail_tau(settled - line_end, slope), final


def step_figures(times, out):
    """Rise and fall of the step deck: slews in V/us and each edge's own tail in ns."""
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
    }


def head_start_figures(times, out, enable, half_vdd, stop):
    """Dead time, head start and peak of OUT after release, as the model draws them.

    With an overshoot (a peak more than the band above final), the head start's line runs
    through HEAD_START_LINE of the peak, start_ns is its intercept with 0 V after ENABLE
    crosses half VDD, and wake_peak_v is the peak. Without one, the line runs through the
    same fractions of final and wake_peak_v is 0, which leaves the model no head start.
    wake_overshoot_mv is the peak's height above final, 0 without an overshoot.
    """
    release = crossing(times, enable, half_vdd, 1)
    final = average(times, out, stop - SETTLED_WINDOW, stop)
    if final < 10 * BAND_V:
        raise BenchError(f"OUT settles at {final:.4g} V after release, too low to fit a wake-up")
    _, top = peak(times, out, release)
    overshoot = top - final > BAND_V
    target = top if overshoot else final
    slope, line_end = slew_line(times, out, release, 0.0, target, HEAD_START_LINE)
    intercept = line_end - target / slope
    return {"start_ns": (intercept - release) * 1e9, "wake_slew_v_per_us": slope * 1e-6,
            "wake_peak_v": top if overshoot else 0.0, "wake_overshoot_mv": (top - final) * 1e3 if overshoot else 0.0,
            "head_start_at": intercept, "final_v": final}


def peak_line(fit, low):
    """Peak of the wake-up against the target below the fit pin, from the head starts at the fit
    pin and a lower pin: wake_low_peak_v + wake_peak_v_per_v * target, capped at the fit pin's
    peak. Without an overshoot at both pins, or with a peak that does not fall with the target,
    the peak stays at the fit pin's."""
    if fit["wake_peak_v"] <= 0 or low["wake_peak_v"] <= 0:
        return {"wake_low_peak_v": fit["wake_peak_v"], "wake_peak_v_per_v": 0.0}
    if fit["final_v"] - low["final_v"] < 10 * BAND_V:
        raise BenchError(f"the lower fit pin settles at {low['final_v']:.4g} V, not below {fit['final_v']:.4g} V")
    slope = (fit["wake_peak_v"] - low["wake_peak_v"]) / (fit["final_v"] - low["final_v"])
    if slope <= 0:
        return {"wake_low_peak_v": fit["wake_peak_v"], "wake_peak_v_per_v": 0.0}
    return {"wake_low_peak_v": fit["wake_peak_v"] - slope * fit["final_v"], "wake_peak_v_per_v": slope}


def swing_time(times, values, begin, stop, fraction):
    """First time after begin that values cover fraction of their swing from their value at
    begin to their mean over the last SETTLED_WINDOW before stop."""
    initial = value_at(times, values, begin)
    final = average(times, values, stop - SETTLED_WINDOW, stop)
    if abs(final - initial) < 10 * SMALLEST_EDGE_V:
        raise BenchError(f"a gate swing of {final - initial:.4g} V after {begin:.4g} s is too small to time")
    return crossing(times, values, initial + fraction * (final - initial), 1 if final > initial else -1, start=begin)


def pgate_release_figures(table, half_vdd):
    """Release of pgate at a low pin, in ns after ENABLE crosses half VDD.

    At the fit pin XMCONTROL_N brings pgate down from AVDD, and pgate arrives (PGATE_DOWN of
    its swing) a descent time after the NMOS diode pair starts (GATE_START of its swing). At a
    low pin the first stage is high and XMCONTROL_P does it instead, so pgate is released the
    same descent time after the PMOS diode pair starts.
    """
    missing = [key for key in ("time", "v(enable)", PGATE, CONTROL_N, CONTROL_P) if key not in table]
    if missing:
        raise BenchError(f"the start-up record has no {', '.join(missing)}")
    if not table[CONTROL_N][-1] > table[CONTROL_N][0] or not table[CONTROL_P][-1] < table[CONTROL_P][0]:
        raise BenchError("the diode pairs of the floating control start the wrong way")
    if not table[PGATE][-1] < table[PGATE][0]:
        raise BenchError("pgate does not come down from AVDD")
    times, stop = table["time"], table["time"][-1]
    release = crossing(times, table["v(enable)"], half_vdd, 1)
    pair_n = swing_time(times, table[CONTROL_N], release, stop, GATE_START)
    pair_p = swing_time(times, table[CONTROL_P], release, stop, GATE_START)
    arrival = swing_time(times, table[PGATE], release, stop, PGATE_DOWN)
    if arrival <= pair_n:
        raise BenchError("pgate comes down before the NMOS diode pair starts")
    return {"pgate_release_ns": (pair_p - release + arrival - pair_n) * 1e9,
            "pair_start_ns": (pair_p - release) * 1e9, "pgate_descent_ns": (arrival - pair_n) * 1e9}


def record_wake(times, out, enable, half):
    """Wake-up (s) of a start-up record, against OUT's mean over the record's last SETTLED_WINDOW."""
    return wake(times, out, enable, half, times[-1] - SETTLED_WINDOW, times[-1], BAND_V)[2]


def model_tail(parameters, table, half_vdd, folder, name, low_ns=3.0, high_ns=200.0):
    """wake_tau_ns with which the model, every other term on and the tap's kick among them,
    wakes when the transistors do in a start-up record of OUT, ENABLE and PIN."""
    missing = [key for key in ("time", "v(out)", "v(enable)", "v(pin)") if key not in table]
    if missing:
        raise BenchError(f"{name}: the start-up record has no {', '.join(missing)}")
    transistor = record_wake(table["time"], table["v(out)"], table["v(enable)"], half_vdd)
    text = stimulus(table["time"], table["v(pin)"], table["v(enable)"], half_vdd)
    stop_ns = table["time"][-1] * 1e9

    def model(tau_ns):
        times, out, enable = simulate_model(dict(parameters, wake_tau_ns=tau_ns), text, stop_ns, folder, name)
        return record_wake(times, out, enable, 0.5)

    # Bisect on the wake-up, which grows with the tail above a few model steps
    # At a tail of one step the kick alone keeps OUT out of the band longer, so the search
    # starts at 3 ns.
    shortest, longest = model(low_ns), model(high_ns)
    if not shortest <= transistor <= longest:
        raise BenchError(f"{name}: no wake-up tail from {low_ns:g} to {high_ns:g} ns gives the transistors' "
                         f"{transistor * 1e9:.4g} ns, the model wakes in {shortest * 1e9:.4g} to {longest * 1e9:.4g} ns")
    low, high = low_ns, high_ns
    while high - low > 0.01:
        middle = (low + high) / 2
        if model(middle) < transistor:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def tap_kick_figures(times, tap, begin, stop):
    """Kick of the tap after begin (the head start) above its final value, in mV, and the time
    constant of its recovery in ns, from the falling crossings of TAP_LINE of the kick."""
    final = average(times, tap, stop - SETTLED_WINDOW, stop)
    top_at, top = peak(times, tap, begin)
    kick = top - final
    if kick <= BAND_V:
        return {"wake_kick_mv": 0.0, "tap_tau_ns": 0.0}
    upper = crossing(times, tap, final + TAP_LINE[0] * kick, -1, start=top_at)
    lower = crossing(times, tap, final + TAP_LINE[1] * kick, -1, start=upper)
    if lower <= upper:
        raise BenchError("the tap's recovery has no length")
    return {"wake_kick_mv": kick * 1e3, "tap_tau_ns": (lower - upper) / math.log(TAP_LINE[0] / TAP_LINE[1]) * 1e9}


def noise_figures(density_10k, density_100k):
    """White density and flicker density at 1 kHz (both V/rtHz) of S(f) = white^2 + k / f through
    the two .noise points. A spectrum that does not fall from 10 kHz to 100 kHz has no flicker."""
    for density in (density_10k, density_100k):
        if not (density > 0 and math.isfinite(density)):
            raise BenchError(f"noise density {density!r}")
    k = max(density_10k ** 2 - density_100k ** 2, 0.0) / (1 / NOISE_REFERENCE_HZ - 1 / NOISE_HZ)
    if density_100k ** 2 <= k / NOISE_HZ:
        raise BenchError(f"noise of {density_10k:.4g} and {density_100k:.4g} V/rtHz leaves no white part")
    return {"noise_nv_per_rthz": math.sqrt(density_100k ** 2 - k / NOISE_HZ) * 1e9,
            "flicker_nv_per_rthz_1khz": math.sqrt(k / 1e3) * 1e9}


def transfer(pins, outs):
    """Gain error (%) and offset (mV) of OUT = pin (1 + gain_error) / 3 + offset from two points."""
    (p1, p2), (o1, o2) = pins, outs
    if abs(p2 - p1) < 0.1:
        raise BenchError("the two pin levels are too close for a gain")
    gain = 3 * (o2 - o1) / (p2 - p1)
    return {"gain_error_pct": (gain - 1) * 100, "offset_mv": (o1 - p1 * gain / 3) * 1e3}


def settle_times(times, out):
    """Settling time (s) of each step of the settle deck, as benches/settle.sp takes it."""
    results = {}
    for begin, name in SETTLE_STEPS:
        finish = begin + SETTLE_HOLD
        final = average(times, out, finish - SETTLE_FINAL, finish)
        before = average(times, out, begin - SETTLE_FINAL, begin)
        if abs(final - before) < 100 * SETTLE_BAND_V:
            raise BenchError(f"step {name} moves OUT by {(final - before) * 1e3:.3g} mV only")
        results[name] = settled_at(times, out, final, SETTLE_BAND_V, start=begin, stop=finish) - begin
    return results


def difference_pct(model, transistor):
    """Signed difference of the model from the transistors in % of the transistors' time."""
    if not transistor > 0:
        raise BenchError(f"transistor time {transistor!r} is not positive")
    return (model - transistor) / transistor * 100


def worst_error(errors):
    """The largest magnitude of a set of signed differences in %, and its key."""
    if not errors:
        raise BenchError("no wake-up to compare")
    key = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[key]), key


def pin_name(pin):
    return f"pin{pin:g}".replace(".", "v")


# Running the simulators

BLOCKS = ("xcore", "xbias", "xbuffer")


def top_is_flat(netlist):
    """Whether the netlist holds the macro's flat extraction, where a block's inner net n is xblock_n."""
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt scaler_top\b", text):
        raise BenchError(f"{Path(netlist).name}: no scaler_top, which the bench's cell list must name")
    return bool(re.search(r"(?i)\bxbuffer_pgate\b", text))


def flat_names(text):
    """Inner nets of the blocks named as the flat extraction of the macro names them."""
    for block in BLOCKS:
        text = text.replace(f"xdut.{block}.", f"xdut.{block}_")
    return text


def hierarchical_names(columns):
    """Record columns named back as the schematic names them."""
    renamed = {}
    for name, values in columns.items():
        for block in BLOCKS:
            name = name.replace(f"xdut.{block}_", f"xdut.{block}.")
        renamed[name] = values
    return renamed


def render(template, header, netlist):
    text = template.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(ROOT))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"deck keeps {left}")
    return flat_names(text) if top_is_flat(netlist) else text


def include_netlist(text, name, header, netlist):
    """A bench deck with the signoff netlist, which holds the macro, in place of the top cell's include."""
    include = ".include $ROOT/cells/scaler_top.spice"
    if text.count(include) != 1:
        raise BenchError(f"{name}: expected one line {include!r}")
    text = text.replace(include, f".include {header}\n.include {netlist}")
    text = flat_names(text) if top_is_flat(netlist) else text
    return text.replace("$ROOT", str(ROOT))


def write_after_tran(text, name, record, count=1):
    """The deck with its record written after its first tran line, where it has count of them."""
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(trans) != count:
        raise BenchError(f"{name}: expected {count} tran line{'s' if count > 1 else ''}, found {len(trans)}")
    lines[trans[0] + 1:trans[0] + 1] = ["set wr_singlescale", "set wr_vecnames", record]
    return "\n".join(lines) + "\n"


def wake_deck(header, netlist, pin):
    """benches/wake.sp narrowed to one pin voltage, with its record of OUT, ENABLE and PIN."""
    text = include_netlist(WAKE_DECK.read_text(), WAKE_DECK.name, header, netlist)
    pins = re.findall(r"(?m)^set pins = \(.*\)$", text)
    if len(pins) != 1:
        raise BenchError(f"{WAKE_DECK.name}: expected one line 'set pins = ( ... )'")
    text = re.sub(r"(?m)^set pins = \(.*\)$", f"set pins = ( {pin:g} )", text)
    return write_after_tran(text, WAKE_DECK.name, f"wrdata wake_{pin_name(pin)}.txt v(out) v(enable) v(pin)")


def settle_deck(header, netlist):
    """benches/settle.sp with its record of OUT, ENABLE and PIN, written after the steps' transient.
    The deck's second transient, the dwell at a pin of 0 V, is left to run unrecorded."""
    text = include_netlist(SETTLE_DECK.read_text(), SETTLE_DECK.name, header, netlist)
    if text.count("save v(out)\n") != 1:
        raise BenchError(f"{SETTLE_DECK.name}: expected one line 'save v(out)'")
    text = text.replace("save v(out)\n", "save v(out) v(enable) v(pin)\n")
    return write_after_tran(text, SETTLE_DECK.name, "wrdata settle.txt v(out) v(enable) v(pin)", count=2)


def stimulus(times, pin, enable, half_vdd, step_v=1e-5):
    """Lines of time in ns, pin voltage and enable for the model testbench: the first point, then
    every point where enable crosses half VDD or the pin has moved by step_v since the last line."""
    lines = []
    last_pin, last_enable = None, None
    for time, volts, logic in zip(times, pin, enable):
        state = 1 if logic > half_vdd else 0
        if last_pin is None or state != last_enable or abs(volts - last_pin) >= step_v:
            lines.append(f"{time * 1e9:.6f} {volts:.9f} {state}")
            last_pin, last_enable = volts, state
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
    return hierarchical_names(read_table(path.read_text(), what))


def simulate_model(parameters, stimulus_text, stop_ns, folder, name):
    """The model in Icarus under a stimulus; returns its record as (times, out, enable)."""
    build = folder / "model_tb.vvp"
    if not build.exists():
        run(["iverilog", "-g2012", "-o", build.name, str(MODEL), str(TESTBENCH)], folder, "model_build.log", "iverilog")
    (folder / f"{name}_stimulus.txt").write_text(stimulus_text)
    plusargs = [f"+{key}={value:.6f}" for key, value in parameters.items()]
    run(["vvp", "-n", build.name, f"+stimulus={name}_stimulus.txt", f"+record={name}.txt", f"+stop_ns={stop_ns:.3f}",
         *plusargs], folder, f"{name}.log", f"vvp {name}")
    path = folder / f"{name}.txt"
    if not path.exists():
        raise BenchError(f"vvp: no {name}.txt")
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
    half_vdd = env["SIGNOFF_VDD"] / 2
    results = {}

    def deck(name, template=None):
        template = template or (HERE / f"{name}.sp").read_text()
        return ngspice(name, render(template, header, netlist), folder)

    # Slews and tails from pin steps through the core
    deck("step")
    table = read_output(folder, "step.txt", "step")
    results.update(step_figures(table["time"], table["v(out)"]))
    print(f"step: slew {results['slew_rise_v_per_us']:.4g} V/us rising and {results['slew_fall_v_per_us']:.4g} V/us falling, "
          f"tails {results['tau_rise_ns']:.4g} and {results['tau_fall_ns']:.4g} ns", flush=True)

    # Dead time, head start, tap kick and pgate's release from the top cell's wake-up at the
    # fit pin, and the peak's fall with the target from a lower pin
    template = (HERE / "startup.sp").read_text()
    if "@PIN@" not in template:
        raise BenchError("startup.sp has no @PIN@ for its pin level")
    starts, heads = {}, {}
    for pin in (FIT_PIN, LOW_FIT_PIN):
        name = f"startup_{pin_name(pin)}"
        deck(name, template.replace("@PIN@", f"{pin:g}").replace("@RUN@", pin_name(pin)))
        table = starts[pin] = read_output(folder, f"{name}.txt", name)
        heads[pin] = head_start_figures(table["time"], table["v(out)"], table["v(enable)"], half_vdd, table["time"][-1])
    head = heads[FIT_PIN]
    results.update(head)
    results.update(peak_line(head, heads[LOW_FIT_PIN]))
    table = starts[FIT_PIN]
    results.update(tap_kick_figures(table["time"], table["v(xdut.tap)"], head["head_start_at"], table["time"][-1]))
    results.update(pgate_release_figures(table, half_vdd))

    # Gain and offset from the running operating point at two pin levels, against V(PIN)
    figures = read_figures(deck("op"))
    if figures.get("op_level", []) != list(OP_LEVELS):
        raise BenchError(f"op: levels {figures.get('op_level', [])}, expected {list(OP_LEVELS)}")
    for key in ("op_pin_v", "op_out_v", "op_running"):
        if len(figures.get(key, [])) != len(OP_LEVELS):
            raise BenchError(f"op: {key} printed {len(figures.get(key, []))} times")
    if figures["op_running"] != [1.0] * len(OP_LEVELS):
        raise BenchError(f"op: not the running state at every level: {figures['op_running']}")
    results.update(transfer(figures["op_pin_v"], figures["op_out_v"]))

    # White and flicker density from the output noise at 100 kHz and 10 kHz
    figures = read_figures(deck("noise"))
    if figure(figures, "noise_running", "noise") != 1:
        raise BenchError("noise: not the running state")
    if figure(figures, "noise_triode_devices", "noise") < 0:
        raise BenchError("noise: triode devices not found")
    if figure(figures, "noise_nan_contributions", "noise") != 0:
        raise BenchError("noise: NaN contributions")
    table = read_output(folder, "noise.txt", "noise")
    results["noise_density_100k_nv"] = density_at(table["frequency"], table["onoise_spectrum"], NOISE_HZ) * 1e9
    results["noise_density_10k_nv"] = density_at(table["frequency"], table["onoise_spectrum"], NOISE_REFERENCE_HZ) * 1e9
    results.update(noise_figures(results["noise_density_10k_nv"] * 1e-9, results["noise_density_100k_nv"] * 1e-9))

    # Fit the wake-up tail by running the model with its kick on, at both start-up pins
    # The tail is the mean of the two fits, because the one tail must serve a peak that lands
    # far above final at a low pin and close to it at a high one.
    fitting = {name: results[name] for name in PARAMETERS if name != "wake_tau_ns"}
    fitting.update(wake_tau_ns=0.0, noise_nv_per_rthz=0.0, flicker_nv_per_rthz_1khz=0.0)
    for pin, key in ((FIT_PIN, "wake_tau_fit_ns"), (LOW_FIT_PIN, "wake_tau_low_ns")):
        results[key] = model_tail(fitting, starts[pin], half_vdd, folder, f"model_startup_{pin_name(pin)}")
    results["wake_tau_ns"] = (results["wake_tau_fit_ns"] + results["wake_tau_low_ns"]) / 2

    # Run the model silent, as the transistor transients are, with V(PIN) as its pin
    parameters = {name: results[name] for name in PARAMETERS}
    quiet = dict(parameters, noise_nv_per_rthz=0.0, flicker_nv_per_rthz_1khz=0.0)

    def model_run(table, stop_ns, name):
        text = stimulus(table["time"], table["v(pin)"], table["v(enable)"], half_vdd)
        return simulate_model(quiet, text, stop_ns, folder, name)

    # Wake-up of the transistors and the model at each pin
    errors = {}
    for pin in WAKE_PINS:
        name = pin_name(pin)
        figures = read_figures(ngspice(f"wake_{name}", wake_deck(header, netlist, pin), folder))
        printed_wake = figure(figures, "wake_us", f"wake {name}") * 1e-6
        printed_release = figure(figures, "release", f"wake {name}")
        table = read_output(folder, f"wake_{name}.txt", f"wake {name}")
        final, release, transistor = wake(table["time"], table["v(out)"], table["v(enable)"], half_vdd, *WAKE_FINAL,
                                          BAND_V)
        if abs(transistor - printed_wake) > 0.5e-9 or abs(release - printed_release) > 0.5e-9:
            raise BenchError(f"wake {name}: measured {transistor * 1e6:.6f} us from the record against "
                             f"{printed_wake * 1e6:.6f} us printed by the deck")
        times, out, enable = model_run(table, WAKE_FINAL[1] * 1e9, f"model_wake_{name}")
        model_final, _, model = wake(times, out, enable, 0.5, *WAKE_FINAL, BAND_V)
        errors[name] = difference_pct(model, transistor)
        results.update({f"wake_us_{name}": model * 1e6, f"transistor_wake_us_{name}": transistor * 1e6,
                        f"wake_difference_pct_{name}": errors[name], f"model_final_v_{name}": model_final,
                        f"transistor_final_v_{name}": final})
    results["wake_error_pct"], worst = worst_error(errors)

    # Settling of the locked steps, transistors and model
    printed = figure(read_figures(ngspice("settle", settle_deck(header, netlist), folder)), "settle_us", "settle")
    table = read_output(folder, "settle.txt", "settle")
    transistor_steps = settle_times(table["time"], table["v(out)"])
    if abs(max(transistor_steps.values()) * 1e6 - printed) > 0.5e-3:
        raise BenchError(f"settle: the record's worst step of {max(transistor_steps.values()) * 1e6:.6f} us "
                         f"differs from the deck's {printed:.6f} us")
    times, out, _ = model_run(table, table["time"][-1] * 1e9 + 10, "model_settle")
    model_steps = settle_times(times, out)
    for name, transistor in transistor_steps.items():
        results[f"settle_us_{name}"] = model_steps[name] * 1e6
        results[f"transistor_settle_us_{name}"] = transistor * 1e6
        results[f"settle_difference_pct_{name}"] = difference_pct(model_steps[name], transistor)

    # Keep the derived parameters
    (folder / "scaler_model.plusargs").write_text("".join(f"+{name}={value:.6f}\n" for name, value in parameters.items()))
    (folder / "scaler_model.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters, "fit_pin_v": FIT_PIN,
         "low_fit_pin_v": LOW_FIT_PIN}, indent=2) + "\n")

    # Print the parameters, then the comparisons
    for name in ("wake_error_pct", *PARAMETERS, "wake_tau_fit_ns", "wake_tau_low_ns",
                 "pair_start_ns", "pgate_descent_ns",
                 "noise_density_10k_nv", "noise_density_100k_nv"):
        print(f"{name} = {results[name]:.6g}", flush=True)
    for pin in WAKE_PINS:
        name = pin_name(pin)
        for key in ("wake_difference_pct", "wake_us", "transistor_wake_us", "model_final_v", "transistor_final_v"):
            print(f"{key}_{name} = {results[f'{key}_{name}']:.6g}", flush=True)
    for _, name in SETTLE_STEPS:
        for key in ("settle_difference_pct", "settle_us", "transistor_settle_us"):
            print(f"{key}_{name} = {results[f'{key}_{name}']:.6g}", flush=True)
    print(f"The worst wake-up difference is at {worst}; the model was fitted at a pin of {FIT_PIN} V, its peak "
          f"also at {LOW_FIT_PIN} V", flush=True)
    print("noise_nv_per_rthz is the white part and flicker_nv_per_rthz_1khz the flicker part at 1 kHz; "
          "the comparison runs set both to 0", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"Error: model bench: {error}", flush=True)
        sys.exit(1)
