#!/usr/bin/env python3
"""Noise device script tests"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_devices.py"

NFET = "msky130_fd_pr__nfet_g5v0d10v5"


def device(name, kind, model, vgs, vds, vdsat, vth):
    return (f"m.{name}.{kind}:\n    model              = {model}\n        vgs  {vgs:>20}\n"
            f"        vds  {vds:>20}\n      vdsat  {vdsat:>20}\n        vth  {vth:>20}\n")


# Operating points around the edges of triode, forward and reversed
DEVICES = "".join([
    device("xswitch", NFET, "xswitch:nhv_model.21", 5.0, 0.0004, 1.33, 0.84),
    device("xnear", NFET, "xnear:nhv_model.17", 0.95, 0.076, 0.127, 0.8),
    device("xsaturated", NFET, "xsaturated:nhv_model.17", 0.95, 0.15, 0.127, 0.8),
    device("xweak", NFET, "xweak:nhv_model.42", 0.5, 0.01, 0.04, 0.84),
    device("xreversed", NFET, "xreversed:nhv_model.42", 0.5, -0.5, 0.6, 0.84),
    device("xreversed_saturated", NFET, "xreversed_saturated:nhv_model.42", 0.0, -3.0, 0.5, 0.84),
    device("xpmos", "msky130_fd_pr__pfet_g5v0d10v5", "xpmos:phv_model.4", 5.0, 0.001, 1.2, 1.0),
    device("xlogic", "msky130_fd_pr__nfet_01v8", "xlogic:nshort_model.3", 1.8, 0.001, 0.6, 0.5),
])
TRIODE_SCRIPT = ("*ng_script\naltermod xswitch:nhv_model.21 tnoimod=0\naltermod xnear:nhv_model.17 tnoimod=0\n"
                 "altermod xreversed:nhv_model.42 tnoimod=0\nset triode_devices = 3\n")

# Totals with NaN in a device's own line, in a generator alone, and in a resistor
CONTRIBUTIONS = f"""inoise_total = 9.2e-05
inoise_total.m.x1.{NFET} = -nan
onoise_total = 3.04e-05
onoise_total.m.x1.{NFET} = -nan
onoise_total.m.x1.{NFET}.1overf = 1.7e-09
onoise_total.m.x1.{NFET}.id = -nan
onoise_total.m.x10.{NFET} = 2.0e-09
onoise_total.m.x10.{NFET}.id = 2.0e-09
onoise_total.m.x2.{NFET} = 1.0e-09
onoise_total.m.x2.{NFET}.id = nan
onoise_total_r.xdut.xr1.rbody = -nan
onoise_total_r.xdut.xr1.rbody_1overf = 0.0e+00
onoise_total_r.xdut.xr1.rbody_thermal = -nan
onoise_total_rsource = 3.0e-07
onoise_total_rsource_thermal = 3.0e-07
"""
NAN_SCRIPT = "*ng_script\nset nan_contributions = 3\n"

# Inputs that must stop the script, each a title, a task and a listing (None for no file)
BROKEN = [
    ("no listing", "triode", None),
    ("empty device listing", "triode", ""),
    ("device value that is not a number", "triode", DEVICES.replace("0.0004", "abc")),
    ("device without vdsat", "triode", device("xswitch", NFET, "m", 5.0, 0.0004, 1.33, 0.84).replace("vdsat", "other")),
    ("device without a model", "triode", "".join(DEVICES.split("    model              = xswitch:nhv_model.21\n"))),
    ("no nfet_g5v0d10v5", "triode", device("xlogic", "msky130_fd_pr__nfet_01v8", "m", 1.8, 0.001, 0.6, 0.5)),
    ("noise print cut short", "nan", CONTRIBUTIONS.replace("= 2.0e-09\n", "\n", 1)),
    ("noise value that is not a number", "nan", CONTRIBUTIONS.replace("1.0e-09", "many")),
    ("no output noise totals", "nan", "inoise_total = 9.2e-05\nonoise_total = 3.04e-05\n"),
    ("unknown task", "count", CONTRIBUTIONS),
]


def run(folder, task, text):
    listing, script = folder / "listing.txt", folder / "script.cir"
    listing.unlink(missing_ok=True)
    script.unlink(missing_ok=True)
    if text is not None:
        listing.write_text(text)
    done = subprocess.run([sys.executable, SCRIPT, task, listing, script], capture_output=True, text=True)
    return done, script.read_text() if script.exists() else None


def main():
    failures, count = 0, 0
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)

        # Check the known answers
        for task, text, expected in (("triode", DEVICES, TRIODE_SCRIPT), ("nan", CONTRIBUTIONS, NAN_SCRIPT)):
            done, written = run(folder, task, text)
            passed = done.returncode == 0 and written == expected
            detail = "script as expected" if passed else f"exit {done.returncode}, wrote {written!r}"
            failures += not passed
            count += 1
            print(f"{'pass' if passed else 'FAIL'}  {task} known answer: {detail}", flush=True)

        # Check that broken input stops the script with no script written
        for title, task, text in BROKEN:
            done, written = run(folder, task, text)
            passed = done.returncode != 0 and written is None and "Error:" in done.stdout
            detail = done.stdout.strip().splitlines()[-1] if done.stdout.strip() else f"exit {done.returncode}"
            failures += not passed
            count += 1
            print(f"{'pass' if passed else 'FAIL'}  {title}: {detail}", flush=True)

    print(f"{failures} of {count} noise device script tests failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
