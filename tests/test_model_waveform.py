#!/usr/bin/env python3
"""Model bench waveform measurements against synthetic records with known answers"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import waveform  # noqa: E402

US = 1e-6
NS = 1e-9


def grid(stop, spacing):
    return [index * spacing for index in range(int(round(stop / spacing)) + 1)]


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
    except waveform.BenchError as error:
        passed, detail = True, f"raised: {error}"
    else:
        passed, detail = False, "did not raise"
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}", flush=True)


def test_reading(results):
    # A table gives its columns by name, and a model record its held steps
    table = waveform.read_table(" time v(out) v(enable)\n 0.0 0.1 0.0\n 1e-9 0.2 1.8\n 2e-9 0.4 1.8\n", "test")
    check(results, "table time of the last row (ns)", table["time"][2] / NS, 2.0, 1e-12)
    check(results, "table OUT of the second row", table["v(out)"][1], 0.2, 0.0)
    check(results, "table ENABLE of the second row", table["v(enable)"][1], 1.8, 0.0)
    times, out, enable = waveform.read_model_record("time_ns out_v enable\n0 0.0 0\n100 0.5 1\n300 0.7 1\n")
    passed = (times == [0.0, 100 * NS, 100 * NS, 300 * NS, 300 * NS] and out == [0.0, 0.0, 0.5, 0.5, 0.7]
              and enable == [0.0, 0.0, 1.0, 1.0, 1.0])
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  model record as held points: {list(zip(times, out, enable))}", flush=True)

    # Every value of a figure in order
    figures = waveform.read_figures("op_level = 0.45\nop_level = 4.2\nstep at 6u: settled\nop_out_v = 0.15\n")
    passed = figures == {"op_level": [0.45, 4.2], "op_out_v": [0.15]}
    results.append(passed)
    print(f"{'pass' if passed else 'FAIL'}  figures of a log: {figures}", flush=True)

    # Broken output fails
    table = " time            v(out)\n 0.0e+00  1.0e-03\n 1.0e-09  2.0e-03\n"
    for title, text in (
        ("table with a header only", " time v(out)\n"),
        ("table cut short in a row", table + " 2.0e-09\n"),
        ("table value that is not a number", table.replace("2.0e-03", "2.0e-0x")),
        ("table value of NaN", table.replace("2.0e-03", "nan")),
        ("table running backwards", table + " 0.5e-09  3.0e-03\n"),
        ("empty table", ""),
    ):
        check_raises(results, title, lambda text=text: waveform.read_table(text, "test"))
    for title, text in (
        ("model record without its header", "0.0 0.0 0\n1.0 1.0 1\n"),
        ("model record with an unknown enable", "time_ns out_v enable\n0.0 0.0 0\n1.0 1.0 x\n"),
        ("model record with a garbled value", "time_ns out_v enable\n0.0 0.0 0\n1.0 1.0.0 1\n"),
    ):
        check_raises(results, title, lambda text=text: waveform.read_model_record(text))
    check_raises(results, "log with an ngspice error",
                 lambda: waveform.check_log("Error: no such vector v(xdut.tap)\n", "test"))
    check_raises(results, "log with a failed measure", lambda: waveform.check_log("meas tran settled failed!\n", "test"))
    check_raises(results, "figure not printed",
                 lambda: waveform.figure(waveform.read_figures("final = 1.4\n"), "wake_us", "t"))
    check_raises(results, "figure printed twice",
                 lambda: waveform.figure(waveform.read_figures("wake_us = 1\nwake_us = 2\n"), "wake_us", "t"))
    check_raises(results, "figure of NaN", lambda: waveform.figure(waveform.read_figures("wake_us = nan\n"), "wake_us", "t"))
    check(results, "figure with meas's trailing words", waveform.figure(
        waveform.read_figures("release             =  1.001328e-06\n"), "release", "t"), 1.001328e-06, 0)


def test_crossing(results):
    # A triangle of 0, 1, 0, 1 V at 0, 1, 2, 3 us crosses 0.25 V at 0.25, 1.75 and 2.25 us
    times = [0.0, 1 * US, 2 * US, 3 * US]
    values = [0.0, 1.0, 0.0, 1.0]
    for title, arguments, expected in (
        ("first crossing", {}, 0.25),
        ("first rising crossing", {"direction": 1}, 0.25),
        ("first falling crossing", {"direction": -1}, 1.75),
        ("last crossing", {"last": True}, 2.25),
        ("last falling crossing", {"direction": -1, "last": True}, 1.75),
        ("first crossing after 0.5 us", {"start": 0.5 * US}, 1.75),
        ("last crossing before 2 us", {"stop": 2 * US, "last": True}, 1.75),
    ):
        check(results, f"{title} of 0.25 V (us)", waveform.crossing(times, values, 0.25, **arguments) / US, expected, 1e-9)
    check(results, "first crossing of 0.75 V (us)", waveform.crossing(times, values, 0.75) / US, 0.75, 1e-9)
    check_raises(results, "crossing of a level above the record", lambda: waveform.crossing(times, values, 1.5))
    check_raises(results, "falling crossing before 1.5 us",
                 lambda: waveform.crossing(times, values, 0.25, -1, stop=1.5 * US))


def test_average(results):
    # A ramp of 1 V/us: the value at 0.3 us, and the mean over 0.2 to 1.2 us at its middle
    times = grid(2 * US, 0.5 * US)
    ramp = [t / US for t in times]
    check(results, "value of a ramp at 0.3 us", waveform.value_at(times, ramp, 0.3 * US), 0.3, 1e-12)
    check(results, "mean of a ramp over 0.2 to 1.2 us", waveform.average(times, ramp, 0.2 * US, 1.2 * US), 0.7, 1e-12)
    check_raises(results, "value after the record", lambda: waveform.value_at(times, ramp, 2.5 * US))
    check_raises(results, "mean beyond the record", lambda: waveform.average(times, ramp, 1.5 * US, 2.5 * US))
    check_raises(results, "mean over no time", lambda: waveform.average(times, ramp, 1 * US, 1 * US))

    # A held record of 0 V to 100 ns, 1 V to 300 ns and 3 V to 400 ns
    times, out, _ = waveform.read_model_record("time_ns out_v enable\n0 0 0\n100 1 0\n300 3 0\n400 3 0\n")
    check(results, "mean of a held record", waveform.average(times, out, 0, 400 * NS), 1.25, 1e-12)
    check(results, "mean of a held record between its changes", waveform.average(times, out, 150 * NS, 250 * NS),
          1.0, 1e-12)
    check(results, "mean of a held record from one change to the next", waveform.average(times, out, 100 * NS, 300 * NS),
          1.0, 1e-12)


def test_peak(results):
    # Two bumps of 0.8 and 1.1 V, in both orders: the higher one with its time
    times = grid(4 * US, 10 * NS)
    for first, second in ((0.8, 1.1), (1.1, 0.8)):
        values = [first * math.exp(-((t - 1 * US) / (0.2 * US)) ** 2) + second * math.exp(-((t - 3 * US) / (0.2 * US)) ** 2)
                  for t in times]
        at, top = waveform.peak(times, values, 0.0)
        expected_at = 1.0 if first > second else 3.0
        check(results, f"peak of bumps of {first} and {second} V", top, max(first, second), 1e-6)
        check(results, f"time of the peak of bumps of {first} and {second} V (us)", at / US, expected_at, 1e-9)
        at, top = waveform.peak(times, values, 2 * US)
        check(results, f"peak after 2 us of bumps of {first} and {second} V", top, second, 1e-6)
    check_raises(results, "peak after the record", lambda: waveform.peak(times, values, 5 * US))


def test_slew_line(results):
    # Ramps at 5 V/us up and 8 V/us down, and the reverse: the slope keeps its edge's sign and
    # rate, and the line meets final where the ramp ends
    times = grid(3 * US, 1 * NS)
    for rise, fall in ((5.0, 8.0), (8.0, 5.0)):
        up_end = 1 * US + 1.0 / rise * US
        down_end = 2 * US + 1.0 / fall * US
        values = [0.2 if t < 1 * US else min(0.2 + rise * (t - 1 * US) / US, 1.2) if t < 2 * US
                  else max(1.2 - fall * (t - 2 * US) / US, 0.2) for t in times]
        slope, line_end = waveform.slew_line(times, values, 0.9 * US, 0.2, 1.2, (0.2, 0.8))
        check(results, f"rising slope of a {rise} V/us ramp (V/us)", slope * US, rise, 1e-6)
        check(results, f"rising line of a {rise} V/us ramp meets final (us)", line_end / US, up_end / US, 1e-6)
        slope, line_end = waveform.slew_line(times, values, 1.9 * US, 1.2, 0.2, (0.2, 0.8))
        check(results, f"falling slope of a {fall} V/us ramp (V/us)", slope * US, -fall, 1e-6)
        check(results, f"falling line of a {fall} V/us ramp meets final (us)", line_end / US, down_end / US, 1e-6)
    check_raises(results, "slew line of a 10 mV edge",
                 lambda: waveform.slew_line(times, values, 0.9 * US, 0.2, 0.21, (0.2, 0.8)))
    check_raises(results, "slew line of an edge that never comes",
                 lambda: waveform.slew_line(times, [0.2] * len(times), 0.9 * US, 0.2, 1.2, (0.2, 0.8)))


def test_settled(results):
    # Approaches from above and below with 50 ns: the last entry into 2 mV is 50 ns ln(error / 2 mV)
    times = grid(2 * US, 1 * NS)
    for error in (0.3, -0.1):
        values = [1.0 + error * math.exp(-(t - 0.5 * US) / (50 * NS)) if t >= 0.5 * US else 0.0 for t in times]
        check(results, f"settled from an error of {error} V (ns)",
              (waveform.settled_at(times, values, 1.0, 2e-3, start=0.5 * US) - 0.5 * US) / NS,
              50 * math.log(abs(error) / 2e-3), 0.05)

    # Two excursions of 5 and 20 mV, in both orders: the later one ends the settling, not the larger
    for first, second in ((5e-3, 20e-3), (20e-3, 5e-3)):
        values = [1.0 + (first if 0.4995 * US < t < 0.7995 * US else second if 1.1995 * US < t < 1.3995 * US else 0.0)
                  for t in times]
        check(results, f"settled after excursions of {first * 1e3:g} and {second * 1e3:g} mV (us)",
              waveform.settled_at(times, values, 1.0, 2e-3) / US, 1.4 - 1e-3 * 2e-3 / second, 1e-9)
    check_raises(results, "settling of a record that stays out of the band",
                 lambda: waveform.settled_at(times, [0.0] * len(times), 1.0, 2e-3))


def test_wake(results):
    times = grid(10 * US, 1 * NS)
    enable = enable_ramp(times, 1.0 * US, 1.8)

    # Exponential approach from below: the last 2 mV crossing is tau ln(1.4 / 2 mV) after 1.3 us
    out = [0.0 if t < 1.3 * US else 1.4 * (1 - math.exp(-(t - 1.3 * US) / (50 * NS))) for t in times]
    final, release, wake = waveform.wake(times, out, enable, 0.9, 9.5 * US, 10 * US, 2e-3)
    check(results, "wake release at half VDD", release / US, 1.001, 1e-6)
    check(results, "wake from below", wake / US, 1.3 - 1.001 + 0.05 * math.log(1.4 / 2e-3), 0.2e-3)

    # Overshoot: the ramp passes the band on its way up, the last crossing is on the way down
    out = [0.0 if t < 1.3 * US else 1.45 * (t - 1.3 * US) / (0.15 * US) if t < 1.45 * US
           else 1.4 + 0.05 * math.exp(-(t - 1.45 * US) / (40 * NS)) for t in times]
    final, release, wake = waveform.wake(times, out, enable, 0.9, 9.5 * US, 10 * US, 2e-3)
    check(results, "wake from an overshoot", wake / US, 1.45 - 1.001 + 0.04 * math.log(0.05 / 2e-3), 0.2e-3)
    check(results, "wake final", final, 1.4, 1e-6)

    # A model record holds each value until the next change, so the last entry into the band
    # is the change at 400 ns, not a line drawn from the value at 300 ns
    record = "time_ns out_v enable\n0.000000 0.0 0\n100.000000 0.0 1\n200.000000 1.0 1\n300.000000 1.39 1\n" \
             "400.000000 1.399 1\n10000.000000 1.399 1\n"
    times, out, enable = waveform.read_model_record(record)
    final, release, wake = waveform.wake(times, out, enable, 0.5, 9.5 * US, 10 * US, 2e-3)
    check(results, "wake of a held model record", wake / NS, 300.0, 1e-6)

    # Never in the band
    check_raises(results, "wake that never crosses the band",
                 lambda: waveform.wake(times, [0.0] * len(times), enable, 0.5, 9.5 * US, 10 * US, 2e-3))


def test_noise_point(results):
    frequencies = [1e3 * 10 ** (index / 10) for index in range(31)]
    densities = [30e-9 + 1e-3 / frequency for frequency in frequencies]
    check(results, "density at 100 kHz", waveform.density_at(frequencies, densities, 100e3) * 1e9, 40.0, 1e-6)
    check_raises(results, "density at a frequency not swept",
                 lambda: waveform.density_at(frequencies, densities, 150e3))
    check_raises(results, "density of NaN", lambda: waveform.density_at([100e3], [math.nan], 100e3))


def main():
    results = []
    for test in (test_reading, test_crossing, test_average, test_peak, test_slew_line, test_settled, test_wake,
                 test_noise_point):
        test(results)
    failures = results.count(False)
    print(f"{failures} of {len(results)} waveform measurement tests failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
