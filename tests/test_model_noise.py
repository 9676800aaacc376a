#!/usr/bin/env python3
"""Model noise against its time step and against the transistors' output density"""

import cmath
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "scaler_model.sv"
RMS_TESTBENCH = ROOT / "tests" / "cases" / "model" / "noise_tb.sv"
RECORD_TESTBENCH = ROOT / "tests" / "cases" / "model" / "noise_record_tb.sv"
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model_bench as bench  # noqa: E402

# 40 nV/rtHz through a 40 ns pole gives 40e-9 / (2 sqrt(40e-9)) = 100 uVrms
EXPECTED_UV = 100.0
STEPS_NS = (0.2, 1.0, 5.0)

# Output density of the transistors at tt, typed in from the noise deck of the model bench
# (signoff sim signoff/hubpinscaler.toml model --corner tt, extracted core, buffer and bias
# on their schematics, class-AB buffer of commit 9c5dab8)
DENSITY_10K_NV = 40.248
DENSITY_100K_NV = 30.392

# Record of the model's noise: window means of 200 ns over 3 ms, cut into 1 ms segments
WINDOW_NS = 200.0
POINTS = 15000
SEGMENT = 5000
STEP_NS = 10.0
FIT_BAND_HZ = (5e3, 200e3)
DENSITY_TOLERANCE = 0.1


def compile_bench(testbench, work):
    binary = Path(work) / f"{testbench.stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(testbench)], check=True)
    return binary


def rms_at(step_ns, binary):
    result = subprocess.run(["vvp", "-n", str(binary), f"+step_ns={step_ns}"],
                            capture_output=True, text=True, check=True)
    match = re.search(r"^noise_rms_uv = (\S+)$", result.stdout, re.M)
    if not match:
        raise RuntimeError(f"no rms at a step of {step_ns} ns")
    return float(match[1])


def densities(samples, interval_s, segment):
    """One-sided density (V/rtHz) at each bin of a Hann-windowed periodogram, averaged over segments."""
    window = [0.5 - 0.5 * math.cos(2 * math.pi * index / segment) for index in range(segment)]
    power = sum(weight * weight for weight in window)
    count = len(samples) // segment
    if count < 1:
        raise RuntimeError("record shorter than one segment")
    bins = range(1, segment // 2)
    totals = {index: 0.0 for index in bins}
    for part in range(count):
        chunk = samples[part * segment:(part + 1) * segment]
        mean = sum(chunk) / segment
        weighted = [(value - mean) * weight for value, weight in zip(chunk, window)]
        for index in bins:
            if not FIT_BAND_HZ[0] <= index / (segment * interval_s) <= FIT_BAND_HZ[1]:
                continue
            turn = cmath.exp(-2j * math.pi * index / segment)
            phase, total = 1.0, 0.0
            for value in weighted:
                total += value * phase
                phase *= turn
            totals[index] += 2 * abs(total) ** 2 * interval_s / power
    return {index / (segment * interval_s): math.sqrt(total / count)
            for index, total in totals.items() if total > 0}


def fit_white_and_flicker(spectrum):
    """Least squares of S(f) = white^2 + k / f over the spectrum, weighted by the square of an
    unweighted first fit, since weights taken from the noisy points themselves bias the fit low."""
    def solve(weights):
        sums = [[0.0, 0.0], [0.0, 0.0]]
        right = [0.0, 0.0]
        for (frequency, density), weight in zip(spectrum.items(), weights):
            basis = (1.0, 1.0 / frequency)
            for row in range(2):
                right[row] += weight * basis[row] * density ** 2
                for column in range(2):
                    sums[row][column] += weight * basis[row] * basis[column]
        determinant = sums[0][0] * sums[1][1] - sums[0][1] * sums[1][0]
        return ((right[0] * sums[1][1] - right[1] * sums[0][1]) / determinant,
                (sums[0][0] * right[1] - sums[1][0] * right[0]) / determinant)

    white, k = solve([1.0] * len(spectrum))
    return solve([1.0 / (white + k / frequency) ** 2 for frequency in spectrum])


def main():
    failures = 0
    checks = 0
    with tempfile.TemporaryDirectory() as work:
        # White noise rms whatever the step
        binary = compile_bench(RMS_TESTBENCH, work)
        for step_ns in STEPS_NS:
            rms = rms_at(step_ns, binary)
            # A factor of 2 or sqrt(2) in the density or the bandwidth lands far outside 10 %
            good = abs(rms - EXPECTED_UV) <= 0.1 * EXPECTED_UV
            failures += not good
            checks += 1
            print(f"{'ok  ' if good else 'FAIL'} step {step_ns} ns: {rms:.1f} uVrms "
                  f"against {EXPECTED_UV:.0f}", flush=True)

        # Density at 10 kHz and 100 kHz with the parameters that the bench fits to them
        parameters = bench.noise_figures(DENSITY_10K_NV * 1e-9, DENSITY_100K_NV * 1e-9)
        print(f"Fitted white {parameters['noise_nv_per_rthz']:.2f} nV/rtHz and flicker "
              f"{parameters['flicker_nv_per_rthz_1khz']:.2f} nV/rtHz at 1 kHz; recording 3 ms", flush=True)
        binary = compile_bench(RECORD_TESTBENCH, work)
        record = Path(work) / "noise_record.txt"
        subprocess.run(["vvp", "-n", str(binary), f"+record={record}", f"+window_ns={WINDOW_NS}",
                        f"+points={POINTS}", f"+step_ns={STEP_NS}",
                        *(f"+{name}={value}" for name, value in parameters.items())],
                       capture_output=True, text=True, check=True)
        samples = [float(line) for line in record.read_text().split()]
        if len(samples) != POINTS:
            raise RuntimeError(f"noise record holds {len(samples)} points, not {POINTS}")
        print("Taking the spectrum", flush=True)
        white, k = fit_white_and_flicker(densities(samples, WINDOW_NS * 1e-9, SEGMENT))
        for frequency, expected in ((10e3, DENSITY_10K_NV), (100e3, DENSITY_100K_NV)):
            measured = math.sqrt(white + k / frequency) * 1e9
            good = abs(measured - expected) <= DENSITY_TOLERANCE * expected
            failures += not good
            checks += 1
            print(f"{'ok  ' if good else 'FAIL'} density at {frequency / 1e3:g} kHz: {measured:.2f} nV/rtHz "
                  f"against {expected:.2f} from .noise", flush=True)

    print(f"{checks - failures} of {checks} passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
