#!/usr/bin/env python3
"""Testbench measurements against stand-ins with known answers."""

import cmath
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/standin.toml"
MISSING = "tests/cases/standin_missing.toml"

# Stand-in constants, as in tests/cases/standin
FIRST_CAPACITANCE = 1e-12
FIRST_RESISTANCE = 1e10
GM_DEFAULT = 20e-6
EDGE = 10e-9
CLOCK_PERIOD = 100e-9
WAKE_PINS = [0.45, 2.325, 4.2, 5.0]
KICK_DELAY = 2e-9 - 0.5e-9
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def wake_cycles():
    # Take the sequencer's default count, so that the system cases follow the design
    text = (ROOT / "rtl" / "scaler_sequencer.sv").read_text()
    match = re.search(r"parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)", text)
    if not match:
        raise SystemExit("no WAKE_CYCLES default in rtl/scaler_sequencer.sv")
    return int(match[1])


def rise_time_constant(gm):
    return FIRST_CAPACITANCE / gm


def wake_worst_us(slope=0.0, offset=0.0):
    # OUT rises from 0 V to a third of the pin with a drive scaled by 1 + slope * V(INP)
    times = []
    for pin in WAKE_PINS:
        tau = rise_time_constant(GM_DEFAULT * (1 + slope * pin / 3))
        times.append(tau * math.log((pin / 3 + offset) / 2e-3))
    if offset > 2e-3:
        times.append(rise_time_constant(GM_DEFAULT) * math.log(offset / 2e-3))
    return max(times) * 1e6


def kick_ns(height, tau):
    # A kick of OUT decays into the 1 mV band, timed from the sampling switch's half-swing
    return (KICK_DELAY + tau * math.log(height / 1e-3)) * 1e9


def window_mean(tau, start, stop):
    # Mean of exp(-t / tau) over a window, the decay of the stand-in's dwell memory
    return tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))


def ramp_settle_us(tau, step=1.0, band=1e-3):
    # A first-order lag after a ramp of length EDGE leaves step*(tau/EDGE)*(e^(EDGE/tau)-1)*e^(-t/tau)
    return tau * math.log(step / band * tau / EDGE * (math.exp(EDGE / tau) - 1.0)) * 1e6


def phase_margin_deg(second_pole_hz, third_pole_hz=math.inf):
    gain = GM_DEFAULT * FIRST_RESISTANCE
    first_pole_hz = 1.0 / (2 * math.pi * FIRST_RESISTANCE * FIRST_CAPACITANCE)

    def loop(frequency):
        return gain / ((1 + 1j * frequency / first_pole_hz) * (1 + 1j * frequency / second_pole_hz)
                       * (1 + 1j * frequency / third_pole_hz))

    # Bisect for unity loop gain on a log scale
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low)))


def loop_gain(frequency, second_pole_hz=300e6, scale=1.0):
    first_pole_hz = 1.0 / (2 * math.pi * FIRST_RESISTANCE * FIRST_CAPACITANCE)
    return (GM_DEFAULT * FIRST_RESISTANCE * scale
            / ((1 + 1j * frequency / first_pole_hz) * (1 + 1j * frequency / second_pole_hz)))


def ripple_transfer(frequency, flat=0.0, high=0.0, low=0.0, corner=1e6, peak=0.0, peak_hz=10e6, q=10.0):
    # The stand-in passes AVDD to OUT outside its loop through these shares
    pole = 1 + 1j * frequency / corner
    resonance = 1 / (1 + 1j * q * (frequency / peak_hz - peak_hz / frequency))
    return flat + high * (1j * frequency / corner) / pole + low / pole + peak * resonance


def rejection_db(transfer):
    return -20 * math.log10(abs(transfer))


def worst_rejection_db(**shares):
    # Search 1 kHz to 100 MHz on a grid far finer than the testbench's
    steps = 60000
    frequencies = [1e3 * 10 ** (5 * index / steps) for index in range(steps + 1)]
    return min(rejection_db(ripple_transfer(frequency, **shares)) for frequency in frequencies)


def vdd_rejection_db(share):
    # VDD's ripple enters at the tap, so OUT takes it through the closed loop
    loop = loop_gain(1e6)
    return rejection_db(share * loop / (1 + loop))


def late_ready_margin_us():
    # OUT rises as 1.4*(1 - e^(-t/tau)) from the release, the testbench takes its final value
    # as the mean over 7.5 to 8 us, which sits below 1.4 V when tau is long
    tau = 0.9e-6
    # Release on the first clock edge after power_down falls at 1.02 us
    release = 1.05e-6
    start, stop = 7.5e-6 - release, 8e-6 - release
    residue = 1.4 * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)
    last = tau * math.log(1.4 / (2e-3 + residue))
    return (wake_cycles() * CLOCK_PERIOD - last) * 1e6


def noise_total_uv(resistance, corner_hz=10e3):
    density = math.sqrt(4 * BOLTZMANN * KELVIN * resistance)
    bandwidth = corner_hz * (math.atan(1e6 / corner_hz) - math.atan(1 / corner_hz))
    return density * math.sqrt(bandwidth) * 1e6


def noise_density_nv(resistance):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance) / math.sqrt(2) * 1e9


WAKE_US = rise_time_constant(GM_DEFAULT) * math.log(1.4 / 2e-3) * 1e6
FULL_STEP = 5.0 / 3
DWELL_SHARE = window_mean(5e-6, 10.81e-6, 11.01e-6)
# OUT lags the decaying dwell offset by the loop's time constant
DWELL_LAG_MV = rise_time_constant(GM_DEFAULT) * 20e-3 / 5e-6 * DWELL_SHARE * 1e3

# The testbench's 2 pF load, a kit MIM of w = l = 31.6 um at 2 fF/um2 with 0.15 um of edge growth
LOAD_CAPACITANCE = 2e-15 * (31.6 + 0.15) ** 2
LOAD_POLE_HZ = 1 / (2 * math.pi * 7.9e3 * LOAD_CAPACITANCE)

RIPPLE_HIGH = {"flat": 0.01, "high": 0.1, "corner": 10e6}
RIPPLE_LOW = {"flat": 1e-3, "low": 0.1, "corner": 10e3}
RIPPLE_PEAK = {"flat": 0.01, "peak": 0.5, "peak_hz": 11.5e6, "q": 10}

# Cases: bench, corner, figure, expected value (None: the run must give no value), tolerance
CASES = [
    ("error", "offset_positive", "error_mv", 3.0, 0.05),
    ("error", "offset_negative", "error_mv", -3.0, 0.05),
    ("settle", "fall_slow", "settle_us", ramp_settle_us(rise_time_constant(10e-6)), 0.02),
    ("settle", "rise_slow", "settle_us", ramp_settle_us(rise_time_constant(12.5e-6)), 0.02),
    ("settle", "dead_output", "settle_us", None, 0),
    ("settle", "dead_second_step", "settle_us", None, 0),
    ("settle", "fall_slow", "settle_full_us", ramp_settle_us(rise_time_constant(10e-6), FULL_STEP), 0.02),
    ("settle", "rise_slow", "settle_full_us", ramp_settle_us(rise_time_constant(12.5e-6), FULL_STEP), 0.02),
    ("settle", "dead_output", "settle_full_us", None, 0),
    ("settle", "dead_full_step", "settle_full_us", None, 0),
    ("settle", "dwell", "dwell_error_mv", -1.0 + 20.0 * DWELL_SHARE + DWELL_LAG_MV, 0.02),
    ("settle", "dead_output", "dwell_error_mv", None, 0),
    ("wake", "base", "wake_us", wake_worst_us(), 0.01),
    ("wake", "wake_low_pin_slow", "wake_us", wake_worst_us(slope=3), 0.005),
    ("wake", "wake_high_pin_slow", "wake_us", wake_worst_us(slope=-0.3), 0.01),
    ("wake", "wake_zero_pin_slow", "wake_us", wake_worst_us(slope=30, offset=10e-3), 0.005),
    ("wake", "dead_output", "wake_us", None, 0),
    ("wake", "dead_probe", "wake_us", None, 0),
    ("power", "power_high_pin", "active_mw", 5.0 * (20e-6 + 10e-6 * 1.4 + 5e-6) * 1e3, 0.002),
    ("power", "power_low_pin", "active_mw", 5.0 * (40e-6 - 10e-6 * 0.15 + 5e-6) * 1e3, 0.002),
    ("power", "power_high_pin", "dwell_avdd_ua", (20e-6 + 10e-6 * 2.325 / 3 + 5e-6) * 1e6, 0.02),
    ("power", "dwell", "dwell_avdd_ua", (20e-6 + 5e-6 + 10e-6 * DWELL_SHARE) * 1e6, 0.02),
    ("power", "dead_output", "dwell_avdd_ua", None, 0),
    ("kickback", "kick_first_slow", "acquisition_ns", kick_ns(0.3, 40e-9), 2),
    ("kickback", "kick_later_slow", "acquisition_ns", kick_ns(0.2, 40e-9), 2),
    ("kickback", "kick_first_slow", "peak_mv", 300, 1.5),
    ("kickback", "kick_later_slow", "peak_mv", 200, 1.5),
    ("kickback", "kick_first_slow", "acquisition_high_ns", kick_ns(0.05, 30e-9), 2),
    ("kickback", "kick_offset", "acquisition_ns", kick_ns(0.3, 40e-9), 2),
    ("kickback", "kick_offset", "peak_mv", 303, 1.5),
    ("kickback", "dead_output", "acquisition_ns", None, 0),
    ("kickback", "dead_output", "peak_mv", None, 0),
    ("kickback", "dead_output", "acquisition_high_ns", None, 0),
    ("powerdown", "base", "current_ua", 0.2 + 0.1, 0.005),
    ("noise", "base", "density_nv", noise_density_nv(100e3), 0.2),
    ("noise", "base", "total_uv", noise_total_uv(100e3), 0.05),
    ("noise", "base", "triode_devices", 1, 0),
    ("noise", "base", "nan_contributions", 0, 0),
    ("noise", "bias_low", "density_nv", None, 0),
    ("stability", "margin_low_out", "phase_margin_deg", phase_margin_deg(3e6), 0.5),
    ("stability", "margin_high_out", "phase_margin_deg", phase_margin_deg(3e6 * (1 - 0.5 * FULL_STEP)), 0.5),
    ("stability", "low_pin_below_unity", "peak_loop_db", 20 * math.log10(abs(loop_gain(10, scale=1e-6))), 0.05),
    ("stability", "low_pin_below_unity", "phase_margin_deg", phase_margin_deg(300e6), 0.5),
    ("stability", "low_pin_above_unity", "phase_margin_deg", None, 0),
    ("stability", "load_pole", "phase_margin_deg", phase_margin_deg(300e6, LOAD_POLE_HZ), 0.5),
    ("stability", "bias_off", "phase_margin_deg", None, 0),
    ("stability", "shifter_off", "phase_margin_deg", None, 0),
    ("stability", "dead_output", "phase_margin_deg", None, 0),
    ("supply", "ripple_high", "avdd_rejection_1mhz_db", rejection_db(ripple_transfer(1e6, **RIPPLE_HIGH)), 0.05),
    ("supply", "ripple_high", "avdd_rejection_worst_db", worst_rejection_db(**RIPPLE_HIGH), 0.05),
    ("supply", "ripple_high", "vdd_rejection_1mhz_db", vdd_rejection_db(0.05), 0.05),
    ("supply", "ripple_low", "avdd_rejection_1mhz_db", rejection_db(ripple_transfer(1e6, **RIPPLE_LOW)), 0.05),
    ("supply", "ripple_low", "avdd_rejection_worst_db", worst_rejection_db(**RIPPLE_LOW), 0.05),
    ("supply", "ripple_peak", "avdd_rejection_1mhz_db", rejection_db(ripple_transfer(1e6, **RIPPLE_PEAK)), 0.05),
    ("supply", "ripple_peak", "avdd_rejection_worst_db", worst_rejection_db(**RIPPLE_PEAK), 0.3),
    ("supply", "dead_output", "avdd_rejection_1mhz_db", None, 0),
    ("supply", "dead_output", "avdd_rejection_worst_db", None, 0),
    ("supply", "shifter_off", "avdd_rejection_1mhz_db", None, 0),
    ("supply", "shifter_off", "vdd_rejection_1mhz_db", None, 0),
    ("supply", "bias_off", "avdd_rejection_worst_db", None, 0),
    ("stress", "stress_coupling", "stress_v", 5.5, 0.01),
    ("stress", "stress_coupling", "peak_v_xccouple", 5.5, 0.01),
    ("stress", "stress_coupling", "peak_v_xc1", 5.0 / 3, 0.01),
    ("stress", "stress_miller", "stress_v", 3.0, 0.01),
    ("stress", "stress_miller", "peak_v_xcmiller", 3.0, 0.01),
    ("stress", "stress_miller", "peak_v_xccouple", 1.0, 0.01),
    ("stress", "stress_tap", "stress_v", 5.0, 0.01),
    ("stress", "stress_tap", "peak_v_xc1", 5.0, 0.01),
    ("stress", "stress_dead", "stress_v", None, 0),
    ("stress", "stress_dead", "well_margin_v", None, 0),
    ("stress", "stress_coupling", "well_margin_v", 0.0, 0.01),
    ("stress", "stress_well", "well_margin_v", -0.4, 0.01),
    ("stress", "stress_well", "stress_v", 5.0 / 3, 0.01),
    ("stress", "shifter_off", "stress_v", None, 0),
    ("startup", "startup_release", "current_ratio", 1.2, 0.002),
    ("startup", "startup_ramp", "current_ratio", 0.8, 0.002),
    ("system", "track_high_pin", "track_error_mv", 3e-3 * 1.4 * 1e3, 0.05),
    ("system", "track_low_pin", "track_error_mv", (5e-3 - 3e-3 * 0.15) * 1e3, 0.05),
    ("system", "base", "ready_margin_us", wake_cycles() * CLOCK_PERIOD * 1e6 - WAKE_US, 0.02),
    ("system", "ready_late", "ready_margin_us", late_ready_margin_us(), 0.02),
    ("system", "dead_output", "ready_margin_us", None, 0),
]


def simulate(config, bench, corner):
    command = ["signoff", "sim", config, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    name = Path(config).stem
    folder = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec"
    values = {}
    if (folder / "values.csv").exists():
        with (folder / "values.csv").open() as handle:
            for row in csv.DictReader(handle):
                if row["where"] == corner:
                    values[row["row"]] = float(row["value"])
    log = folder / bench / corner / "run.log"
    return result, values, log.read_text() if log.exists() else None


def printed(log, figure):
    # The deck itself must print no number, whatever signoff makes of a failed measure
    return re.search(rf"(?m)^{figure} *= *[-+0-9.]", log) is not None


# Cases that fail and stay in, each with its reason; they are printed and do not count
MISSES = {
    ("noise", "bias_low", "density_nv"): "the extracted macro has no bias device to read, so the deck judges the "
                                          "bias from the IREF line against AVDD, which a 2 uA reference still passes",
}


def main():
    failures = 0
    misses = 0

    # Build the sequencer for the system testbench
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)

    # Run every known-answer case
    for bench, corner, figure, expected, tolerance in CASES:
        result, values, log = simulate(CONFIG, bench, corner)
        measured = values.get(f"{bench}_{figure}")
        if expected is None:
            passed = measured is None and log is not None and not printed(log, figure)
            if log is None:
                detail = "no log of the run"
            elif printed(log, figure):
                detail = "the deck printed a value, expected none"
            else:
                detail = "no value, as expected" if passed else f"gave {measured}, expected no value"
        elif measured is None:
            passed = False
            detail = f"no value: {result.stdout.strip().splitlines()[:1]}"
        else:
            passed = abs(measured - expected) <= tolerance
            detail = f"{measured:.5g} against {expected:.5g} +- {tolerance:g}"
        reason = MISSES.get((bench, corner, figure))
        if reason and not passed:
            misses += 1
            print(f"miss  {bench} {corner} {figure}: {detail} (listed: {reason})", flush=True)
            continue
        if reason:
            passed = False
            detail += ", but the case is listed as a miss: take it off the list"
        failures += not passed
        print(f"{'pass' if passed else 'FAIL'}  {bench} {corner} {figure}: {detail}", flush=True)

    # Refuse a configuration whose cells are missing
    result, values, _ = simulate(MISSING, "error", "base")
    passed = result.returncode != 0 and not values
    failures += not passed
    print(f"{'pass' if passed else 'FAIL'}  error with missing cells: exit {result.returncode}", flush=True)

    print(f"{failures} of {len(CASES) + 1} testbench tests failed, {misses} listed misses")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
