#!/usr/bin/env python3
"""Model bench measurements against synthetic records with known answers"""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model" / "model_bench.py"
sys.path.insert(0, str(SCRIPT.parent))
import model_bench as bench  # noqa: E402

US = 1e-6
NS = 1e-9


def edge(t, begin, initial, final, slew, tau):
    """The model's own edge: slew until the error is slew * tau, then decay as exp(-t/tau)."""
    if t <= begin:
        return initial
    step = final - initial
    sign = 1 if step > 0 else -1
    switch = begin + (abs(step) - slew * tau) / slew
    if t <= switch:
        return initial + sign * slew * (t - begin)
    return final - sign * slew * tau * math.exp(-(t - switch) / tau)


def grid(stop, spacing):
    return [index * spacing for index in range(int(round(stop / spacing)) + 1)]


def step_record(rise, fall):
    """Step deck record: 0.15 V, up to 1.4 V at 3 us, down at 6 us; rise and fall are (V/us, ns)."""
    times = grid(9 * US, 0.5 * NS)
    out = []
    for t in times:
        if t < 6 * US:
            out.append(edge(t, 3 * US + 5 * NS, 0.15, 1.4, rise[0] / US, rise[1] * NS))
        else:
            out.append(edge(t, 6 * US + 5 * NS, 1.4, 0.15, fall[0] / US, fall[1] * NS))
    return times, out


def enable_ramp(times, at, vdd):
    return [min(max((t - at) / (2 * NS), 0.0), 1.0) * vdd for t in times]


def check(results, name, measured, expected, tolerance):
    passed = measured is not None and abs(measured - expected) <= tolerance
    results.append(passed)
    shown = "nothing" if measured is None else f"{measured:.6g}"
    print(f"{'pass' if passed else 'FAIL'}  {name}: {shown} against {expected:.6g} +- {tolerance:g}", flush=True)


def check_raises(results, name, action):
    try:
        action()
    except bench.BenchError as error:
        passed, detail = True, f"raised: {error}"
    else:
        passed, detail = False, "did not raise"
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}", flush=True)


def test_steps(results):
    # Unequal edges in both orders: slews stay with their edges, the longer tail is the worst
    for rise, fall in (((5.0, 40.0), (8.0, 20.0)), ((8.0, 20.0), (5.0, 40.0))):
        times, out = step_record(rise, fall)
        figures = bench.step_figures(times, out)
        title = f"steps rise {rise}, fall {fall}"
        check(results, f"{title}: slew_rise", figures["slew_rise_v_per_us"], rise[0], 0.01 * rise[0])
        check(results, f"{title}: slew_fall", figures["slew_fall_v_per_us"], fall[0], 0.01 * fall[0])
        check(results, f"{title}: tau_rise", figures["tau_rise_ns"], rise[1], 0.01 * rise[1])
        check(results, f"{title}: tau_fall", figures["tau_fall_ns"], fall[1], 0.01 * fall[1])
        check(results, f"{title}: tau (worst)", figures["tau_ns"], max(rise[1], fall[1]), 0.01 * max(rise[1], fall[1]))

    # A step that still moves inside the window of its final value gives no figure
    times, out = step_record((5.0, 40.0), (8.0, 20.0))
    out = [value + (0.01 if 5.45 * US < t < 5.7 * US else 0.0) for t, value in zip(times, out)]
    check_raises(results, "step moving in the window of its final value", lambda: bench.step_figures(times, out))


def test_tail(results):
    slew, tau = 6 / US, 30 * NS
    tail = tau * (math.log(slew * tau / bench.BAND_V) - 1)
    check(results, "tail of the model's own equation", bench.tail_tau(tail, slew) / NS, 30.0, 1e-3)
    check_raises(results, "settled before the slew line met final", lambda: bench.tail_tau(-5 * NS, slew))


def test_startup(results):
    # OUT held at 0 V, a head start at 15 V/us from 1.35 us, then the Miller slew at 6 V/us
    # along a line whose intercept with 0 V is 1.3 us; ENABLE crosses half VDD at 1.001 us.
    times = grid(4 * US, 0.5 * NS)
    out = [0.0 if t < 1.35 * US else min(15 / US * (t - 1.35 * US), edge(t, 1.3 * US, 0.0, 1.4, 6 / US, 10 * NS))
           for t in times]
    enable = enable_ramp(times, 1.0 * US, 1.8)
    figures = bench.start_figures(times, out, enable, 0.9, times[-1])
    check(results, "start-up intercept of the Miller slew line", figures["start_ns"], 299.0, 0.5)
    check(results, "start-up slew of that line", figures["startup_slew_v_per_us"], 6.0, 0.06)

    # No release, no start
    check_raises(results, "start-up without a release", lambda: bench.start_figures(times, out, [0.0] * len(times), 0.9, times[-1]))


def test_wake(results):
    times = grid(10 * US, 1 * NS)
    enable = enable_ramp(times, 1.0 * US, 1.8)

    # Exponential approach from below: the last 2 mV crossing is tau ln(1.4 / 2 mV) after 1.3 us
    out = [0.0 if t < 1.3 * US else 1.4 * (1 - math.exp(-(t - 1.3 * US) / (50 * NS))) for t in times]
    final, release, wake = bench.wake(times, out, enable, 0.9)
    check(results, "wake release at half VDD", release / US, 1.001, 1e-6)
    check(results, "wake from below", wake / US, 1.3 - 1.001 + 0.05 * math.log(1.4 / 2e-3), 0.2e-3)

    # Overshoot: the ramp passes the band on its way up, the last crossing is on the way down
    out = [0.0 if t < 1.3 * US else 1.45 * (t - 1.3 * US) / (0.15 * US) if t < 1.45 * US
           else 1.4 + 0.05 * math.exp(-(t - 1.45 * US) / (40 * NS)) for t in times]
    final, release, wake = bench.wake(times, out, enable, 0.9)
    check(results, "wake from an overshoot", wake / US, 1.45 - 1.001 + 0.04 * math.log(0.05 / 2e-3), 0.2e-3)
    check(results, "wake final", final, 1.4, 1e-6)

    # A model record holds each value until the next change, so the last entry into the band
    # is the change at 400 ns, not a line drawn from the value at 300 ns
    record = "time_ns out_v enable\n0.000000 0.0 0\n100.000000 0.0 1\n200.000000 1.0 1\n300.000000 1.39 1\n" \
             "400.000000 1.399 1\n10000.000000 1.399 1\n"
    times, out, enable = bench.read_model_record(record)
    final, release, wake = bench.wake(times, out, enable, 0.5)
    check(results, "wake of a held model record", wake / NS, 300.0, 1e-6)

    # Never in the band
    check_raises(results, "wake that never crosses the band",
                 lambda: bench.wake(times, [0.0] * len(times), enable, 0.5))


def test_transfer(results):
    pins = (0.449838, 4.19848)
    outs = [pin * 1.005 / 3 - 1.2e-3 for pin in pins]
    figures = bench.transfer(pins, outs)
    check(results, "gain error", figures["gain_error_pct"], 0.5, 1e-9)
    check(results, "offset", figures["offset_mv"], -1.2, 1e-9)
    check(results, "error against the transistors, model slower", bench.error_pct(0.66, 0.6), 10.0, 1e-9)
    check(results, "error against the transistors, model faster", bench.error_pct(0.54, 0.6), 10.0, 1e-9)


def test_noise_point(results):
    frequencies = [1e3 * 10 ** (index / 10) for index in range(31)]
    densities = [30e-9 + 1e-3 / frequency for frequency in frequencies]
    check(results, "density at 100 kHz", bench.density_at(frequencies, densities, 100e3) * 1e9, 40.0, 1e-6)
    check_raises(results, "density at a frequency not swept", lambda: bench.density_at(frequencies, densities, 150e3))
    check_raises(results, "density of NaN", lambda: bench.density_at([100e3], [math.nan], 100e3))


def test_broken_output(results):
    table = " time            v(out)\n 0.0e+00  1.0e-03\n 1.0e-09  2.0e-03\n"
    for title, text in (
        ("table with a header only", " time v(out)\n"),
        ("table cut short in a row", table + " 2.0e-09\n"),
        ("table value that is not a number", table.replace("2.0e-03", "2.0e-0x")),
        ("table value of NaN", table.replace("2.0e-03", "nan")),
        ("table running backwards", table + " 0.5e-09  3.0e-03\n"),
        ("empty table", ""),
    ):
        check_raises(results, title, lambda text=text: bench.read_table(text, "test"))
    for title, text in (
        ("model record without its header", "0.0 0.0 0\n1.0 1.0 1\n"),
        ("model record with an unknown enable", "time_ns out_v enable\n0.0 0.0 0\n1.0 1.0 x\n"),
        ("model record with a garbled value", "time_ns out_v enable\n0.0 0.0 0\n1.0 1.0.0 1\n"),
    ):
        check_raises(results, title, lambda text=text: bench.read_model_record(text))
    check_raises(results, "log with an ngspice error", lambda: bench.check_log("Error: no such vector v(xdut.tap)\n", "test"))
    check_raises(results, "log with a failed measure", lambda: bench.check_log("meas tran settled failed!\n", "test"))
    check_raises(results, "figure not printed", lambda: bench.figure(bench.read_figures("final = 1.4\n", "t"), "wake_us", "t"))
    check_raises(results, "figure printed twice",
                 lambda: bench.figure(bench.read_figures("wake_us = 1\nwake_us = 2\n", "t"), "wake_us", "t"))
    check(results, "figure with meas's trailing words", bench.figure(
        bench.read_figures("release             =  1.001328e-06\n", "t"), "release", "t"), 1.001328e-06, 0)


FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
mode = os.environ["FAKE_NGSPICE"]
if mode == "fail":
    print("Error: fake simulator failure")
    sys.exit(1)
if mode == "garbled":
    open("startup.txt", "w").write(" time v(out) v(enable)\\n 0.0 0.0 0.0\\n 1e-9 0.x 1.8\\n")
print("fake run of", sys.argv[-1])
"""


def test_command(results):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / "bin").mkdir()
        fake = folder / "bin" / "ngspice"
        fake.write_text(FAKE_NGSPICE)
        fake.chmod(0o755)
        (folder / "header.spice").write_text("* header\n")
        (folder / "cells.spice").write_text("* cells\n")
        base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        signoff = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
        fake_path = {"PATH": f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}"}
        for title, extra in (
            ("bench outside signoff", {}),
            ("simulator that fails", {**signoff, **fake_path, "FAKE_NGSPICE": "fail"}),
            ("simulator that writes nothing", {**signoff, **fake_path, "FAKE_NGSPICE": "nothing"}),
            ("simulator that writes a garbled record", {**signoff, **fake_path, "FAKE_NGSPICE": "garbled"}),
        ):
            done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env={**base, **extra}, capture_output=True, text=True)
            passed = done.returncode != 0 and "Error:" in done.stdout and " = " not in done.stdout
            last = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else f"exit {done.returncode}"
            results.append(passed)
            print(f"{'pass' if passed else 'FAIL'}  {title}: exit {done.returncode}, {last}", flush=True)


def test_model(results):
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)

        # The model's wake: slew to slew * tau from final, then the exponential down to 2 mV
        parameters = {"start_ns": 300.0, "slew_rise_v_per_us": 5.0, "slew_fall_v_per_us": 8.0, "tau_ns": 40.0,
                      "gain_error_pct": 0.0, "offset_mv": 0.0, "noise_nv_per_rthz": 0.0}
        times, out, enable = bench.simulate_model(parameters, 1001.3, folder)
        _, _, wake = bench.wake(times, out, enable, 0.5)
        expected = 300 + (1.4 - 0.2) / 5e-3 + 40 * math.log(0.2 / 2e-3)
        check(results, "model wake in Icarus", wake / NS, expected, 2.0)

        # R12: the output noise has the rms of its pole whatever the step
        expected = 30e-9 / (2 * math.sqrt(40e-9))
        for step in (0.25, 2.0):
            noisy = dict(parameters, noise_nv_per_rthz=30.0, step_ns=step, stop_ns=40000.0)
            times, out, enable = bench.simulate_model(noisy, 1000.0, folder)
            mean = bench.average(times, out, 4 * US, 40 * US)
            square = [(value - mean) ** 2 for value in out]
            rms = math.sqrt(bench.average(times, square, 4 * US, 40 * US))
            check(results, f"model noise rms at a {step} ns step (uV)", rms * 1e6, expected * 1e6, 0.1 * expected * 1e6)


def main():
    results = []
    for test in (test_steps, test_tail, test_startup, test_wake, test_transfer, test_noise_point,
                 test_broken_output, test_command, test_model):
        test(results)
    failures = results.count(False)
    print(f"{failures} of {len(results)} model bench tests failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
