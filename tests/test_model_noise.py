#!/usr/bin/env python3
"""Model noise rms against its time step"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "scaler_model.sv"
TESTBENCH = ROOT / "tests" / "cases" / "model" / "noise_tb.sv"

# 40 nV/rtHz through a 40 ns pole gives 40e-9 / (2 sqrt(40e-9)) = 100 uVrms
EXPECTED_UV = 100.0
STEPS_NS = (0.2, 1.0, 5.0)


def rms_at(step_ns, work):
    binary = Path(work) / "noise_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+step_ns={step_ns}"],
                            capture_output=True, text=True, check=True)
    match = re.search(r"^noise_rms_uv = (\S+)$", result.stdout, re.M)
    if not match:
        raise RuntimeError(f"no rms at a step of {step_ns} ns")
    return float(match[1])


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as work:
        for step_ns in STEPS_NS:
            rms = rms_at(step_ns, work)
            # A factor of 2 or sqrt(2) in the density or the bandwidth lands far outside 10 %
            good = abs(rms - EXPECTED_UV) <= 0.1 * EXPECTED_UV
            failures += not good
            print(f"{'ok  ' if good else 'FAIL'} step {step_ns} ns: {rms:.1f} uVrms "
                  f"against {EXPECTED_UV:.0f}", flush=True)
    print(f"{len(STEPS_NS) - failures} of {len(STEPS_NS)} passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
