#!/usr/bin/env python3
"""Write the sign-off configurations of the stand-in circuits for the testbench tests."""

import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
PRODUCT = HERE.parent.parent / "signoff" / "hubpinscaler.toml"

# Cases, each a corner whose parameters set the stand-ins' known behaviour
CASES = [
    ("base", {}),
    ("offset_positive", {"test_offset": 3e-3}),
    ("offset_negative", {"test_offset": -3e-3}),
    ("fall_slow", {"test_gm_rise": 20e-6, "test_gm_fall": 10e-6}),
    ("rise_slow", {"test_gm_rise": 12.5e-6, "test_gm_fall": 25e-6}),
    ("power_high_pin", {"test_supply_base": 20e-6, "test_supply_slope": 10e-6}),
    ("power_low_pin", {"test_supply_base": 40e-6, "test_supply_slope": -10e-6}),
    ("track_high_pin", {"test_offset_slope": 3e-3}),
    ("track_low_pin", {"test_offset": 5e-3, "test_offset_slope": -3e-3}),
    ("ready_late", {"test_gm_rise": 1e-12 / 0.9e-6, "test_gm_fall": 1e-12 / 0.9e-6}),
    ("margin_low_out", {"test_second_pole": 3e6, "test_pole_slope": 1.0}),
    ("margin_high_out", {"test_second_pole": 3e6, "test_pole_slope": -0.5}),
    ("startup_release", {"test_release_step": 0.2, "test_ramp_step": -0.05}),
    ("startup_ramp", {"test_release_step": 0.05, "test_ramp_step": -0.2}),
    ("dead_output", {"test_gm_rise": 0, "test_gm_fall": 0}),
    ("dead_second_step", {"test_dead_start": 9e-6, "test_dead_stop": 12e-6}),
    ("bias_low", {"test_reference": 2e-6}),
    ("dead_full_step", {"test_dead_start": 29e-6, "test_dead_stop": 35e-6}),
    ("wake_low_pin_slow", {"test_gm_slope": 3}),
    ("wake_high_pin_slow", {"test_gm_slope": -0.3}),
    ("wake_zero_pin_slow", {"test_gm_slope": 30, "test_offset": 10e-3}),
    ("dead_probe", {"test_dead_start": 10e-6, "test_dead_stop": 12e-6}),
    ("dwell", {"test_offset": -1e-3, "test_dwell_offset": 20e-3, "test_dwell_current": 10e-6,
               "test_dwell_tau": 5e-6}),
    ("kick_first_slow", {"test_kick1_start": 3.002e-6, "test_kick1_height": 0.3, "test_kick1_tau": 40e-9,
                         "test_kick2_start": 9.002e-6, "test_kick2_height": 0.1, "test_kick2_tau": 20e-9,
                         "test_kick3_start": 12.002e-6, "test_kick3_height": 0.05, "test_kick3_tau": 30e-9}),
    ("kick_offset", {"test_offset": 3e-3, "test_kick1_start": 3.002e-6, "test_kick1_height": 0.3,
                     "test_kick1_tau": 40e-9}),
    ("kick_later_slow", {"test_kick1_start": 3.002e-6, "test_kick1_height": 0.1, "test_kick1_tau": 20e-9,
                         "test_kick2_start": 9.002e-6, "test_kick2_height": 0.2, "test_kick2_tau": 40e-9,
                         "test_kick3_start": 6.5e-6, "test_kick3_height": 0.5, "test_kick3_tau": 20e-9}),
    ("ripple_high", {"test_ripple_flat": 0.01, "test_ripple_high": 0.1, "test_ripple_corner": 10e6,
                     "test_vdd_ripple": 0.05}),
    ("ripple_low", {"test_ripple_flat": 1e-3, "test_ripple_low": 0.1, "test_ripple_corner": 10e3}),
    ("ripple_peak", {"test_ripple_flat": 0.01, "test_ripple_peak": 0.5, "test_ripple_peak_hz": 11.5e6,
                     "test_ripple_q": 10}),
    ("bias_off", {"test_reference": 0}),
    ("shifter_off", {"test_shifter_off": 1}),
    ("low_pin_below_unity", {"test_low_pin_gain": 1e-6}),
    ("low_pin_above_unity", {"test_low_pin_gain": 1e4}),
    ("load_pole", {"test_out_resistance": 7.9e3}),
    ("stress_coupling", {"avdd": 5.5, "test_pgate_off": 1}),
    ("stress_miller", {"avdd": 5.5, "test_miller_on": -3, "test_coupling_on": 1}),
    ("stress_tap", {"avdd": 5.5, "test_tap_open": 1}),
    ("stress_dead", {"avdd": 5.5, "test_gm_rise": 0, "test_gm_fall": 0}),
    ("stress_well", {"avdd": 5.5, "test_well_drop": 1.4}),
]

BENCHES = ["error", "noise", "settle", "wake", "powerdown", "power", "system", "stability", "startup", "kickback",
           "supply", "stress"]

FIGURES = [
    ("error", "error_mv"), ("noise", "density_nv"), ("noise", "total_uv"), ("noise", "triode_devices"),
    ("noise", "nan_contributions"), ("settle", "settle_us"), ("settle", "settle_full_us"),
    ("settle", "dwell_error_mv"), ("wake", "wake_us"), ("powerdown", "current_ua"), ("power", "active_mw"),
    ("power", "dwell_avdd_ua"), ("system", "track_error_mv"), ("system", "ready_margin_us"),
    ("stability", "phase_margin_deg"), ("startup", "current_ratio"), ("kickback", "acquisition_ns"),
    ("kickback", "peak_mv"), ("kickback", "acquisition_high_ns"), ("stability", "peak_loop_db"),
    ("supply", "avdd_rejection_1mhz_db"), ("supply", "avdd_rejection_worst_db"), ("supply", "vdd_rejection_1mhz_db"),
    ("stress", "stress_v"), ("stress", "peak_v_xcmiller"), ("stress", "peak_v_xccouple"), ("stress", "peak_v_xc1"),
    ("stress", "well_margin_v"),
]


def product_benches():
    # Run each bench with the deck and settings of the product configuration
    with PRODUCT.open("rb") as handle:
        listed = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    missing = [name for name in BENCHES if name not in listed or "deck" not in listed[name]]
    if missing:
        raise SystemExit(f"no deck for {', '.join(missing)} in {PRODUCT}")
    return [listed[name] for name in BENCHES]


def configuration(cell_folder):
    lines = [
        "# Stand-in circuits with known answers for the testbench tests",
        "# Generated by tests/cases/write_standin_config.py; edit that script, not this file.",
        'kind = "models"',
        'kit = "sky130"',
        "",
        "[models]",
        'no_liberty = "stand-in circuits for the testbenches, with no timing arcs"',
        "",
        "[library]",
        'cells = ["scaler_core", "scaler_buffer", "scaler_bias"]',
        f'schematic = "{cell_folder}/{{cell}}.spice"',
        "",
    ]

    # Add a corner for each case
    for name, overrides in CASES:
        params = {"avdd": 5.0, **overrides}
        text = ", ".join(f"{key} = {value:.6g}" for key, value in params.items())
        lines += ["[[corner]]", f'name = "{name}"', 'process = "tt"', "vdd = 1.8", "temp = 27",
                  f"params = {{ {text} }}", ""]

    # Run the product testbenches
    for bench in product_benches():
        lines += ["[[bench]]", f'name = "{bench["name"]}"', f'deck = "{bench["deck"]}"']
        if "may_fail" in bench:
            lines.append("may_fail = [" + ", ".join(f'"{name}"' for name in bench["may_fail"]) + "]")
        lines.append("")

    # Record every figure with bounds that never bind
    for bench, figure in FIGURES:
        lines += ["[[spec]]", f'name = "{bench}_{figure}"', f'figure = "{bench}.{figure}"',
                  "min = -1e6", "max = 1e6", ""]
    return "\n".join(lines)


# Write the working configuration and one whose cells are missing
(HERE / "standin.toml").write_text(configuration("tests/cases/standin"))
(HERE / "standin_missing.toml").write_text(configuration("tests/cases/missing"))
print("wrote standin.toml and standin_missing.toml")
