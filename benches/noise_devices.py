#!/usr/bin/env python3
"""Noise testbench device fixes"""

import math
import re
import sys
from pathlib import Path

DEVICE = "nfet_g5v0d10v5"
PARAMETERS = ("vgs", "vds", "vdsat", "vth")
CONTRIBUTION = re.compile(r"onoise_total[._](\S+)\s*=\s*(\S+)")


# Read ngspice's show listing with altshow set
def read_devices(text):
    devices = []
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if not line[0].isspace():
            if len(words) != 1 or not words[0].endswith(":"):
                raise ValueError(f"not a device line: {line.strip()!r}")
            devices.append({"name": words[0][:-1]})
        elif not devices:
            raise ValueError(f"a value before any device: {line.strip()!r}")
        elif words[0] == "model" and len(words) == 3 and words[1] == "=":
            devices[-1]["model"] = words[2]
        elif len(words) == 2:
            devices[-1][words[0]] = float(words[1])
        else:
            raise ValueError(f"not a value line: {line.strip()!r}")
    if not devices:
        raise ValueError("no devices")
    for device in devices:
        missing = [key for key in ("model", *PARAMETERS) if key not in device]
        if missing:
            raise ValueError(f"{device['name']} has no {', '.join(missing)}")
        if not all(math.isfinite(device[key]) for key in PARAMETERS):
            raise ValueError(f"{device['name']} has a value that is not a number")
    return devices


def is_triode(device):
    # A reversed channel has its drain at the source terminal, so swap them first
    gate, drain = device["vgs"], device["vds"]
    if drain < 0:
        gate, drain = gate - drain, -drain
    return gate > device["vth"] and drain < device["vdsat"]


# Pick the nfet_g5v0d10v5 models on in triode
def triode_models(devices):
    kit = [device for device in devices if device["name"].lower().endswith(DEVICE)]
    if not kit:
        raise ValueError(f"no {DEVICE} among {len(devices)} devices")
    chosen = [device for device in kit if is_triode(device)]
    return list(dict.fromkeys(device["model"] for device in chosen)), chosen, kit


# Read ngspice's print of the integrated noise plot
def read_contributions(text):
    contributions = {}
    for line in text.splitlines():
        if not line.startswith(("onoise_total.", "onoise_total_")):
            continue
        match = CONTRIBUTION.fullmatch(line.strip())
        if not match:
            raise ValueError(f"not a contribution line: {line.strip()!r}")
        contributions[match[1]] = float(match[2])
    if not contributions:
        raise ValueError("no output noise contributions")
    return contributions


def nan_devices(contributions):
    # A generator's total carries its device's name and a suffix after a dot (MOS) or an
    # underscore (resistors), so each NaN is charged to the shortest name that it extends.
    names = sorted(contributions, key=len)
    found = set()
    for name, value in contributions.items():
        if math.isnan(value):
            owner = next(other for other in names if name == other or name.startswith((other + ".", other + "_")))
            found.add(owner)
    return sorted(found)


def write_script(path, lines):
    Path(path).write_text("\n".join(["*ng_script", *lines]) + "\n")


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("triode", "nan"):
        raise ValueError("usage: noise_devices.py triode|nan LISTING SCRIPT")
    task, listing, script = arguments
    text = Path(listing).read_text()

    # Give triode devices plain thermal channel noise
    if task == "triode":
        models, chosen, kit = triode_models(read_devices(text))
        print(f"noise_devices: {len(chosen)} of {len(kit)} {DEVICE} on in triode", flush=True)
        for device in chosen:
            print(f"noise_devices: tnoimod 0 for {device['name']} ({device['model']})", flush=True)
        write_script(script, [*(f"altermod {model} tnoimod=0" for model in models), f"set triode_devices = {len(chosen)}"])

    # Count devices whose noise is NaN
    else:
        contributions = read_contributions(text)
        devices = nan_devices(contributions)
        print(f"noise_devices: {len(devices)} devices with NaN noise among {len(contributions)} output totals", flush=True)
        for name in devices:
            print(f"noise_devices: NaN noise from {name}", flush=True)
        write_script(script, [f"set nan_contributions = {len(devices)}"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"Error: noise_devices: {error}", flush=True)
        sys.exit(1)
