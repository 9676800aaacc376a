#!/usr/bin/env python3
"""Model bench fits and comparisons against synthetic records with known answers"""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from test_model_waveform import NS, US, check, check_raises, enable_ramp, grid

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model" / "model_bench.py"
sys.path.insert(0, str(SCRIPT.parent))
import model_bench as bench  # noqa: E402
import waveform  # noqa: E402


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

    # A step that still moves inside the window of its final value gives no figure
    times, out = step_record((5.0, 40.0), (8.0, 20.0))
    out = [value + (0.01 if 5.45 * US < t < 5.7 * US else 0.0) for t, value in zip(times, out)]
    check_raises(results, "step moving in the window of its final value", lambda: bench.step_figures(times, out))


def test_tail(results):
    slew, tau = 6 / US, 30 * NS
    tail = tau * (math.log(slew * tau / bench.BAND_V) - 1)
    check(results, "tail of the model's own equation", bench.tail_tau(tail, slew) / NS, 30.0, 1e-3)
    check_raises(results, "settled before the slew line met final", lambda: bench.tail_tau(-5 * NS, slew))


def test_head_start(results):
    # OUT held at 0 V, a head start at 14 V/us from 1.335 us to a peak of 0.875 V, then an
    # exponential return to 0.775 V; ENABLE crosses half VDD at 1.001 us
    times = grid(4 * US, 0.5 * NS)
    peak_at = 1.335 * US + 0.875 / (14 / US)
    out = [0.0 if t < 1.335 * US else 14 / US * (t - 1.335 * US) if t < peak_at
           else 0.775 + 0.1 * math.exp(-(t - peak_at) / (30 * NS)) for t in times]
    enable = enable_ramp(times, 1.0 * US, 1.8)
    figures = bench.head_start_figures(times, out, enable, 0.9, times[-1])
    check(results, "head start dead time", figures["start_ns"], 334.0, 0.5)
    check(results, "head start slew", figures["wake_slew_v_per_us"], 14.0, 0.14)
    check(results, "wake-up peak", figures["wake_peak_v"], 0.875, 1e-3)
    check(results, "head start line meets 0 V", figures["head_start_at"] / US, 1.335, 0.5e-3)

    # No overshoot: a ramp at 6 V/us from 1.3 us, then an exponential approach from below, so
    # the line runs through the same fractions of final and the model gets no peak
    switch = 1.3 * US + (0.775 - 0.06) / (6 / US)
    out = [0.0 if t < 1.3 * US else 6 / US * (t - 1.3 * US) if t < switch
           else 0.775 - 0.06 * math.exp(-(t - switch) / (10 * NS)) for t in times]
    figures = bench.head_start_figures(times, out, enable, 0.9, times[-1])
    check(results, "rise without overshoot: dead time", figures["start_ns"], 299.0, 0.5)
    check(results, "rise without overshoot: slew", figures["wake_slew_v_per_us"], 6.0, 0.06)
    check(results, "rise without overshoot: no peak", figures["wake_peak_v"], 0.0, 0.0)

    # No release, no start; an output that never rises gives no fit
    check_raises(results, "head start without a release",
                 lambda: bench.head_start_figures(times, out, [0.0] * len(times), 0.9, times[-1]))
    check_raises(results, "head start of an output that stays at 0 V",
                 lambda: bench.head_start_figures(times, [0.0] * len(times), enable, 0.9, times[-1]))


def test_peak_line(results):
    # Peaks of 1.0 V at 0.775 V and 0.8 V at 0.4 V give a slope of 0.5333 and 0.5867 V at 0 V,
    # whichever pin is named first
    fit = {"wake_peak_v": 1.0, "final_v": 0.775}
    low = {"wake_peak_v": 0.8, "final_v": 0.4}
    figures = bench.peak_line(fit, low)
    check(results, "peak slope with the target", figures["wake_peak_v_per_v"], 0.2 / 0.375, 1e-9)
    check(results, "peak at a 0 V target", figures["wake_low_peak_v"], 1.0 - 0.2 / 0.375 * 0.775, 1e-9)
    check_raises(results, "lower fit pin that settles above the fit pin", lambda: bench.peak_line(low, fit))

    # A peak that rises as the target falls, or a run without an overshoot, keeps the fixed peak
    figures = bench.peak_line(fit, {"wake_peak_v": 1.1, "final_v": 0.4})
    check(results, "peak that rises as the target falls: no slope", figures["wake_peak_v_per_v"], 0.0, 0.0)
    figures = bench.peak_line(fit, {"wake_peak_v": 0.0, "final_v": 0.4})
    check(results, "lower pin without an overshoot: no slope", figures["wake_peak_v_per_v"], 0.0, 0.0)
    check(results, "lower pin without an overshoot: fixed peak", figures["wake_low_peak_v"], 1.0, 0.0)


def test_wake_tail(results):
    # A start-up record drawn by the model itself with a 25 ns tail, a peak and the tap's kick on
    parameters = {"start_ns": 300.0, "wake_slew_v_per_us": 14.0, "wake_peak_v": 0.85, "wake_low_peak_v": 0.85,
                  "wake_peak_v_per_v": 0.0, "wake_tau_ns": 25.0, "wake_kick_mv": 40.0, "tap_tau_ns": 30.0,
                  "pgate_release_ns": 0.0, "wake_overshoot_mv": 0.0,
                  "slew_rise_v_per_us": 5.0, "slew_fall_v_per_us": 8.0, "tau_rise_ns": 40.0, "tau_fall_ns": 20.0,
                  "gain_error_pct": 0.0, "offset_mv": 0.0, "noise_nv_per_rthz": 0.0, "flicker_nv_per_rthz_1khz": 0.0}
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        times, out, enable = bench.simulate_model(parameters, "0 0.45 0\n1001.3 0.45 1\n", 4000, folder, "drawn")
        record = {"time": times, "v(out)": out, "v(enable)": [value * 1.8 for value in enable],
                  "v(pin)": [0.45] * len(times)}
        fitting = dict(parameters, wake_tau_ns=0.0)
        check(results, "wake-up tail refitted with the kick on (ns)",
              bench.model_tail(fitting, record, 0.9, folder, "fit"), 25.0, 0.3)

        # A record drawn with a 35 ns tail
        slow = bench.simulate_model(dict(parameters, wake_tau_ns=35.0), "0 0.45 0\n1001.3 0.45 1\n", 4000,
                                    folder, "drawn_slow")
        slow_record = {"time": slow[0], "v(out)": slow[1], "v(enable)": [value * 1.8 for value in slow[2]],
                       "v(pin)": [0.45] * len(slow[0])}
        check(results, "wake-up tail of a slower record (ns)", bench.model_tail(fitting, slow_record, 0.9, folder, "slow"),
              35.0, 0.3)

        # A record that settles before the model could, a record without PIN, one never released
        early = [0.15 if time > 1.35 * US else value for time, value in zip(times, out)]
        check_raises(results, "wake-up tail beyond reach",
                     lambda: bench.model_tail(fitting, dict(record, **{"v(out)": early}), 0.9, folder, "early"))
        check_raises(results, "wake-up tail from a record without PIN",
                     lambda: bench.model_tail(fitting, {key: record[key] for key in ("time", "v(out)", "v(enable)")},
                                              0.9, folder, "no_pin"))
        check_raises(results, "wake-up of a start-up record that never releases",
                     lambda: bench.record_wake(times, out, [0.0] * len(times), 0.9))


def test_tap_kick(results):
    # The tap settles at 0.775 V, rises by 60 mV over 20 ns from 1.38 us, and recovers with 40 ns
    times = grid(4 * US, 0.5 * NS)
    top = 1.4 * US
    tap = [0.775 + (0.06 * (t - 1.38 * US) / (20 * NS) if 1.38 * US <= t < top else
                    0.06 * math.exp(-(t - top) / (40 * NS)) if t >= top else 0.0) for t in times]
    figures = bench.tap_kick_figures(times, tap, 1.3 * US, times[-1])
    check(results, "tap kick", figures["wake_kick_mv"], 60.0, 0.1)
    check(results, "tap recovery time constant", figures["tap_tau_ns"], 40.0, 0.4)

    # A tap that only falls back from the pin before the head start has no kick after it
    falling = [0.775 + 3.0 * math.exp(-t / (40 * NS)) for t in times]
    figures = bench.tap_kick_figures(times, falling, 1.3 * US, times[-1])
    check(results, "tap without a kick", figures["wake_kick_mv"], 0.0, 0.0)
    check_raises(results, "tap record that ends before the head start",
                 lambda: bench.tap_kick_figures(times, tap, 5 * US, times[-1]))


def ramp(times, begin, end, initial, final):
    return [initial if t < begin else final if t >= end else initial + (final - initial) * (t - begin) / (end - begin)
            for t in times]


def test_pgate_release(results):
    # ENABLE crosses half VDD at 1.001 us. control_n rises 0 to 1.9 V from 1.38 us to 1.48 us
    # (10 % at 1.39 us), pgate falls 5.0 to 4.1 V from 1.44 us to 1.48 us (90 % at 1.476 us)
    # and control_p falls 5.0 to 2.6 V from 1.50 us to 1.54 us (10 % at 1.504 us), so pgate
    # is released 503 ns plus a descent of 86 ns after ENABLE
    times = grid(4 * US, 0.5 * NS)
    record = {"time": times, "v(enable)": enable_ramp(times, 1.0 * US, 1.8),
              bench.CONTROL_N: ramp(times, 1.38 * US, 1.48 * US, 0.0, 1.9),
              bench.PGATE: ramp(times, 1.44 * US, 1.48 * US, 5.0, 4.1),
              bench.CONTROL_P: ramp(times, 1.50 * US, 1.54 * US, 5.0, 2.6)}
    figures = bench.pgate_release_figures(record, 0.9)
    check(results, "start of the PMOS diode pair (ns)", figures["pair_start_ns"], 503.0, 0.5)
    check(results, "descent of pgate (ns)", figures["pgate_descent_ns"], 86.0, 0.5)
    check(results, "release of pgate (ns)", figures["pgate_release_ns"], 589.0, 0.5)

    # Swapped gate lines, a pgate that stays at AVDD, one that arrives before the NMOS pair
    # starts, and a record without pgate give no figure
    swapped = dict(record, **{bench.CONTROL_N: record[bench.CONTROL_P], bench.CONTROL_P: record[bench.CONTROL_N]})
    check_raises(results, "release with the diode pairs swapped", lambda: bench.pgate_release_figures(swapped, 0.9))
    stuck = dict(record, **{bench.PGATE: [5.0] * len(times)})
    check_raises(results, "release of a pgate held at AVDD", lambda: bench.pgate_release_figures(stuck, 0.9))
    early = dict(record, **{bench.PGATE: ramp(times, 1.20 * US, 1.30 * US, 5.0, 4.1)})
    check_raises(results, "pgate down before the NMOS pair", lambda: bench.pgate_release_figures(early, 0.9))
    missing = {key: value for key, value in record.items() if key != bench.PGATE}
    check_raises(results, "release from a record without pgate", lambda: bench.pgate_release_figures(missing, 0.9))


def test_transfer(results):
    pins = (0.449838, 4.19848)
    outs = [pin * 1.005 / 3 - 1.2e-3 for pin in pins]
    figures = bench.transfer(pins, outs)
    check(results, "gain error", figures["gain_error_pct"], 0.5, 1e-9)
    check(results, "offset", figures["offset_mv"], -1.2, 1e-9)
    check(results, "error against the transistors, model slower", bench.difference_pct(0.66, 0.6), 10.0, 1e-9)
    check(results, "error against the transistors, model faster", bench.difference_pct(0.54, 0.6), -10.0, 1e-9)


def test_noise_fit(results):
    # Densities of 30 nV/rtHz white and 80 nV/rtHz of flicker at 1 kHz give back both parts
    def density(frequency):
        return math.sqrt((30e-9) ** 2 + (80e-9) ** 2 * 1e3 / frequency)
    figures = bench.noise_figures(density(10e3), density(100e3))
    check(results, "white part of the noise", figures["noise_nv_per_rthz"], 30.0, 1e-6)
    check(results, "flicker part at 1 kHz", figures["flicker_nv_per_rthz_1khz"], 80.0, 1e-6)

    # The two points swapped: a spectrum rising with frequency has no flicker
    figures = bench.noise_figures(density(100e3), density(10e3))
    check(results, "rising spectrum: white part", figures["noise_nv_per_rthz"], density(10e3) * 1e9, 1e-6)
    check(results, "rising spectrum: no flicker", figures["flicker_nv_per_rthz_1khz"], 0.0, 0.0)
    check_raises(results, "noise with no white part", lambda: bench.noise_figures(100e-9, 20e-9))
    check_raises(results, "noise density of NaN", lambda: bench.noise_figures(math.nan, 30e-9))


def settle_record(rise, fall):
    """Settle deck record: 0.15 V, up at 6 us, down at 9 us, to 0.4 V at 12 us, up at 15 us and
    down at 18 us, each edge the model's own with rise and fall as (V/us, ns)."""
    levels = [(6 * US, 0.15, 1.15), (9 * US, 1.15, 0.15), (12 * US, 0.15, 0.4), (15 * US, 0.4, 1.4),
              (18 * US, 1.4, 0.4)]
    times = grid(21 * US, 1 * NS)
    out = []
    for t in times:
        value = 0.15
        for begin, initial, final in levels:
            if t >= begin:
                slew, tau = rise if final > initial else fall
                value = edge(t, begin, initial, final, slew / US, tau * NS)
        out.append(value)
    return times, out


def settled_after(step, slew, tau, band=1e-3):
    """Time for the model's own edge of size step to enter the band."""
    slew, tau = slew / US, tau * NS
    return (abs(step) - slew * tau) / slew + tau * math.log(slew * tau / band)


def test_settle(results):
    # Unequal edges in both orders keep each step with its own time
    for rise, fall in (((5.0, 40.0), (8.0, 20.0)), ((8.0, 20.0), (5.0, 40.0))):
        times, out = settle_record(rise, fall)
        figures = bench.settle_times(times, out)
        for name, step, (slew, tau) in (("rise_0v45_3v45", 1.0, rise), ("fall_3v45_0v45", -1.0, fall),
                                        ("rise_1v2_4v2", 1.0, rise), ("fall_4v2_1v2", -1.0, fall)):
            expected = settled_after(step, slew, tau) / US
            check(results, f"settle {name} with rise {rise}, fall {fall}", figures[name] / US, expected, 2e-3)

    # A step that never moves gives no time
    times, out = settle_record((5.0, 40.0), (8.0, 20.0))
    out = [1.15 if 9 * US <= t < 12 * US else value for t, value in zip(times, out)]
    check_raises(results, "settle step that never moves", lambda: bench.settle_times(times, out))
    check_raises(results, "settle record cut short", lambda: bench.settle_times(times[:15000], out[:15000]))


def test_worst(results):
    for errors, expected in (({"pin0v45": -9.5, "pin4v2": 3.0}, (9.5, "pin0v45")),
                             ({"pin0v45": 3.0, "pin4v2": -9.5}, (9.5, "pin4v2")),
                             ({"pin0v45": 2.0, "pin2v325": 2.5, "pin4v2": -2.4}, (2.5, "pin2v325"))):
        worst, key = bench.worst_error(errors)
        passed = abs(worst - expected[0]) < 1e-12 and key == expected[1]
        results.append(passed)
        print(f"{'pass' if passed else 'FAIL'}  worst of {errors}: {worst} at {key}", flush=True)
    check_raises(results, "worst of no wake-up", lambda: bench.worst_error({}))


def test_stimulus(results):
    # Every change of enable and every move of the pin by 10 uV makes a line, nothing else
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    pin = [4.2, 4.2, 4.199995, 4.19998, 4.19998]
    enable = [0.0, 0.0, 1.8, 1.8, 0.0]
    text = bench.stimulus(times, pin, enable, 0.9)
    expected = "0.000000 4.200000000 0\n2.000000 4.199995000 1\n3.000000 4.199980000 1\n4.000000 4.199980000 0\n"
    passed = text == expected
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  model stimulus lines: {text.splitlines()}", flush=True)


FLAT_TOP = """* scaler_top, extracted by Magic
.subckt scaler_top PIN OUT ENABLE VDD AVDD VSS
X1 OUT xbuffer_pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=0.5
.ends
"""

HIERARCHICAL_TOP = """* scaler_top
.subckt scaler_top PIN OUT ENABLE VDD AVDD VSS
XBUFFER TAP OUT OUT IREF ENABLE5 ENABLE5_B AVDD VSS scaler_buffer
.ends
"""


def test_decks(results):
    folder = Path(tempfile.mkdtemp())
    flat, hierarchical, empty = folder / "flat.spice", folder / "hierarchical.spice", folder / "empty.spice"
    flat.write_text(FLAT_TOP)
    hierarchical.write_text(HIERARCHICAL_TOP)
    empty.write_text("* no cells\n")

    # The wake deck at another pin, with its record and the macro from the netlist alone
    text = bench.wake_deck(Path("header.spice"), flat, 0.45)
    passed = ("set pins = ( 0.45 )\n" in text and text.count("set pins =") == 1
              and "wrdata wake_pin0v45.txt v(out) v(enable) v(pin)" in text
              and f".include {flat}" in text and "cells/scaler_top.spice" not in text)
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  wake deck at a pin of 0.45 V", flush=True)

    # Inner nets follow the netlist's naming, and a netlist without the macro fails
    template = "save v(xdut.xbuffer.pgate) v(xdut.tap)\n.include @NETLIST@\n"
    text = bench.render(template, Path("header.spice"), flat)
    passed = "v(xdut.xbuffer_pgate) v(xdut.tap)" in text
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  inner nets named flat for the extracted macro", flush=True)
    text = bench.render(template, Path("header.spice"), hierarchical)
    passed = "v(xdut.xbuffer.pgate) v(xdut.tap)" in text
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  inner nets named by instance for the schematic macro", flush=True)
    check_raises(results, "netlist without the macro", lambda: bench.render(template, Path("header.spice"), empty))
    columns = bench.hierarchical_names({"time": [0.0], "v(xdut.xbuffer_pgate)": [5.0]})
    passed = list(columns) == ["time", "v(xdut.xbuffer.pgate)"]
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  record columns named back by instance", flush=True)

    text = bench.settle_deck(Path("header.spice"), flat)
    first = text.index("\ntran ")
    passed = ("save v(out) v(enable) v(pin)\n" in text
              and text.index("wrdata settle.txt v(out) v(enable) v(pin)") < text.index("\ntran ", first + 1))
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  settle deck with its record", flush=True)
    saved = bench.WAKE_DECK
    with tempfile.TemporaryDirectory() as name:
        bench.WAKE_DECK = Path(name) / "wake.sp"
        bench.WAKE_DECK.write_text(saved.read_text().replace("set pins = (", "set levels = ("))
        check_raises(results, "wake deck without its list of pins",
                     lambda: bench.wake_deck(Path("header.spice"), flat, 0.45))
    bench.WAKE_DECK = saved
    saved = bench.SETTLE_DECK
    with tempfile.TemporaryDirectory() as name:
        bench.SETTLE_DECK = Path(name) / "settle.sp"
        text = saved.read_text()
        last = text.rindex("\ntran ")
        bench.SETTLE_DECK.write_text(text[:last] + "\n* tran " + text[last + 6:])
        check_raises(results, "settle deck without its dwell transient",
                     lambda: bench.settle_deck(Path("header.spice"), flat))
    bench.SETTLE_DECK = saved


FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
mode = os.environ["FAKE_NGSPICE"]
if mode == "fail":
    print("Error: fake simulator failure")
    sys.exit(1)
if mode == "garbled":
    open("step.txt", "w").write(" time v(out)\\n 0.0 0.0\\n 1e-9 0.x\\n")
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
        (folder / "cells.spice").write_text(HIERARCHICAL_TOP)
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
        release = "0 4.2 0\n1001.3 4.2 1\n"

        # No peak: the head start at 5 V/us to slew * tau from final, then the exponential down to 2 mV
        parameters = {"start_ns": 300.0, "wake_slew_v_per_us": 5.0, "wake_peak_v": 0.0, "wake_low_peak_v": 0.0,
                      "wake_peak_v_per_v": 0.0, "wake_tau_ns": 40.0, "wake_kick_mv": 0.0,
                      "pgate_release_ns": 0.0, "wake_overshoot_mv": 0.0,
                      "tap_tau_ns": 0.0, "slew_rise_v_per_us": 5.0, "slew_fall_v_per_us": 8.0, "tau_rise_ns": 40.0,
                      "tau_fall_ns": 20.0, "gain_error_pct": 0.0, "offset_mv": 0.0, "noise_nv_per_rthz": 0.0,
                      "flicker_nv_per_rthz_1khz": 0.0}
        times, out, enable = bench.simulate_model(parameters, release, 10000, folder, "rise")
        _, _, wake = waveform.wake(times, out, enable, 0.5, *bench.WAKE_FINAL, bench.BAND_V)
        expected = 300 + (1.4 - 0.2) / 5e-3 + 40 * math.log(0.2 / 2e-3)
        check(results, "model wake in Icarus", wake / NS, expected, 2.0)

        # A low pin: the head start to the peak, then the fall back at the fall's slew and the
        # wake-up's own tail of 25 ns, not the step tails
        low = dict(parameters, wake_peak_v=0.85, wake_slew_v_per_us=14.0, wake_tau_ns=25.0)
        times, out, enable = bench.simulate_model(low, release.replace("4.2", "0.45"), 10000, folder, "low")
        _, _, wake = waveform.wake(times, out, enable, 0.5, *bench.WAKE_FINAL, bench.BAND_V)
        expected = 300 + 0.85 / 14e-3 + (0.85 - 0.15 - 8e-3 * 25) / 8e-3 + 25 * math.log(8e-3 * 25 / 2e-3)
        check(results, "model wake with an overshoot in Icarus", wake / NS, expected, 2.0)
        check(results, "model wake-up peak in Icarus", max(out), 0.85, 1e-3)

        # The peak falls with the target below the cap: 0.5 + 1.2 * 0.15 = 0.68 V at a pin of 0.45 V,
        # and stays at the cap of 0.85 V at 2.325 V, where the line would give 1.43 V
        line = dict(low, wake_low_peak_v=0.5, wake_peak_v_per_v=1.2)
        times, out, enable = bench.simulate_model(line, release.replace("4.2", "0.45"), 10000, folder, "line_low")
        check(results, "model wake-up peak on the line in Icarus", max(out), 0.68, 1e-3)
        times, out, enable = bench.simulate_model(line, release.replace("4.2", "2.325"), 10000, folder, "line_high")
        check(results, "model wake-up peak at its cap in Icarus", max(out), 0.85, 1e-3)

        # With pgate held up until 600 ns, the peak of 0.85 V at a target of 0.15 V is followed by
        # the sink: 8 V/us to ground at 467 ns, a rise at 14 V/us from 600 ns to 0.15 V plus the
        # overshoot of 40 mV at 613.6 ns, and the wake-up's tail down to 2 mV in 25 ln(20) ns
        held = dict(low, pgate_release_ns=600.0, wake_overshoot_mv=40.0)
        times, out, enable = bench.simulate_model(held, release.replace("4.2", "0.45"), 10000, folder, "held")
        _, _, wake = waveform.wake(times, out, enable, 0.5, *bench.WAKE_FINAL, bench.BAND_V)
        expected = 300 + 0.85 / 14e-3 + 300 - 0.85 / 14e-3 + 0.19 / 14e-3 + 25 * math.log(0.04 / 2e-3)
        check(results, "model wake with pgate held up in Icarus", wake / NS, expected, 2.0)
        sunk = [waveform.value_at(times, out, (1001.3 + at) * NS) for at in range(470, 600, 5)]
        check(results, "model output while pgate is held up (V)", max(sunk), 0.0, 1e-6)
        check(results, "model peak after pgate's release (V)",
              max(value for time, value in zip(times, out) if time > (1001.3 + 600) * NS), 0.19, 1e-3)

        # pgate released before the peak, or a peak below twice the target, leaves no sink
        early = dict(held, pgate_release_ns=200.0)
        times, out, enable = bench.simulate_model(early, release.replace("4.2", "0.45"), 10000, folder, "early")
        _, _, wake = waveform.wake(times, out, enable, 0.5, *bench.WAKE_FINAL, bench.BAND_V)
        expected = 300 + 0.85 / 14e-3 + (0.85 - 0.15 - 8e-3 * 25) / 8e-3 + 25 * math.log(8e-3 * 25 / 2e-3)
        check(results, "model wake with pgate released before the peak", wake / NS, expected, 2.0)
        times, out, enable = bench.simulate_model(held, release.replace("4.2", "2.325"), 10000, folder, "held_high")
        _, _, wake = waveform.wake(times, out, enable, 0.5, *bench.WAKE_FINAL, bench.BAND_V)
        target = 2.325 / 3
        expected = 300 + 0.85 / 14e-3 + 25 * math.log((0.85 - target) / 2e-3)
        check(results, "model wake with a peak below twice the target", wake / NS, expected, 2.0)

        # A head start's kick scales with its peak: 50 mV at the 0.85 V cap gives 40 mV at a peak
        # of 0.68 V, kicked at the first step after the dead time and decaying with 1 us
        scaled = dict(line, wake_kick_mv=50.0, tap_tau_ns=1000.0)
        times, out, enable = bench.simulate_model(scaled, release.replace("4.2", "0.45"), 10000, folder, "scaled")
        check(results, "model output 2 us after a scaled kick (V)",
              waveform.value_at(times, out, (1001.3 + 2300) * NS), 0.15 + 0.04 * math.exp(-2.0), 2e-4)

        # A pin step after the wake-up falls with the step tail of 20 ns, not the wake-up's 25 ns:
        # 1.25 V at 8 V/us to 0.16 V from final, then 20 ln(160) ns to 1 mV
        stepped = release.replace("4.2", "0.45") + "5000 4.2 1\n8000 0.45 1\n"
        times, out, enable = bench.simulate_model(low, stepped, 11000, folder, "stepped")
        distance = [abs(value - 0.15) for value in out]
        settled = waveform.crossing(times, distance, 1e-3, start=8 * US, last=True) - 8 * US
        expected = (1.25 - 0.16) / 8e-3 + 20 * math.log(0.16 / 1e-3)
        check(results, "model pin step after the wake-up in Icarus", settled / NS, expected, 2.0)

        # A kick of the tap where the slew ends (540 ns after release) raises the target by 50 mV,
        # which decays with the tap's 1 us; OUT follows within its 40 ns tail
        kicked = dict(parameters, wake_kick_mv=50.0, tap_tau_ns=1000.0)
        times, out, enable = bench.simulate_model(kicked, release, 10000, folder, "kick")
        check(results, "model output 1 us after the tap's kick (V)",
              waveform.value_at(times, out, (1001.3 + 540 + 1000) * NS), 1.4 + 0.05 / math.e, 1e-3)
        check(results, "model output 3 us after the tap's kick (V)",
              waveform.value_at(times, out, (1001.3 + 540 + 3000) * NS), 1.4 + 0.05 * math.exp(-3), 1e-3)

        # R12: the output noise has the rms of its pole whatever the step
        expected = 30e-9 / (2 * math.sqrt(30e-9))
        quiet = dict(parameters, tau_rise_ns=30.0, tau_fall_ns=30.0)
        for step in (0.25, 2.0):
            noisy = dict(quiet, noise_nv_per_rthz=30.0, step_ns=step)
            times, out, enable = bench.simulate_model(noisy, "0 4.2 0\n1000 4.2 1\n", 40000, folder, f"noise_{step}")
            mean = waveform.average(times, out, 4 * US, 40 * US)
            square = [(value - mean) ** 2 for value in out]
            rms = math.sqrt(waveform.average(times, square, 4 * US, 40 * US))
            check(results, f"model noise rms at a {step} ns step (uV)", rms * 1e6, expected * 1e6, 0.1 * expected * 1e6)

        # A garbled stimulus stops the model
        check_raises(results, "model stimulus with a garbled line",
                     lambda: bench.simulate_model(parameters, "0 4.2 0\n1001.3 4.x 1\n", 10000, folder, "garbled"))


def main():
    results = []
    for test in (test_steps, test_tail, test_head_start, test_peak_line, test_wake_tail, test_tap_kick, test_pgate_release, test_transfer, test_noise_fit,
                 test_settle, test_worst, test_stimulus, test_decks,
                 test_command, test_model):
        test(results)
    failures = results.count(False)
    print(f"{failures} of {len(results)} model bench tests failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
