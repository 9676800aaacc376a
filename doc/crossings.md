# Crossings

This file is written by `make crossings` (crossings/run_crossings.py), which ran
`signoff sim crossings/crossings.toml wake settle stability startup system powerdown error kickback -j 6 --out build/crossings` on commit 8432b0c. The core came from its Magic extraction,
with the buffer and bias on transistors from their schematics. The error rows are nominal runs with no mismatch.

The crossings pair the ends of the specification's ranges that no sign-off corner holds.

| Crossing | Process, temperature, VDD, AVDD, resistors and capacitors |
|---|---|
| ff_hot_low_supply | ff, 85 C, 1.62 V, 4.5 V, resistors and capacitors low |
| ss_hot | ss, 85 C, 1.62 V, 4.5 V, high |
| ff_cold | ff, -40 C, 1.98 V, 5.5 V, low |
| ss_cold_passives_low | ss, -40 C, 1.62 V, 4.5 V, low |
| ff_hot_passives_high | ff, 85 C, 1.98 V, 5.5 V, high |
| sf_cold | sf, -40 C, 1.62 V, 4.5 V, high |
| fs_hot | fs, 85 C, 1.98 V, 5.5 V, low |

## Rows against their limits

The table is signoff's own. Its status reads "on the schematic" whenever any block of a run is a
schematic, which the buffer and bias are.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error against a third of the pin voltage, nominal devices | at least -8, at most 8 | 2.9038 | mV | fs_hot vin=0 | -0.25788 | 2.9038 | met on the schematic |
| Settling to 1 mV after a 3 V pin step, worse of rising and falling | at most 1 | 0.41763 | us | ss_hot | 0.23146 | 0.41763 | met on the schematic |
| Settling to 1 mV after a pin step of 0 to 5.0 V, worse of rising and falling | at most 1 | 1.3908 | us | ff_hot_passives_high | 0.46412 | 1.3908 | missed on the schematic |
| Wake-up to within 2 mV of final after power-down is released | at most 5 | 0.95848 | us | ss_hot | 0.48911 | 0.95848 | met on the schematic |
| Power-down current from both supplies, excluding the pin | at most 0.5 | 0.003077 | uA | ff_hot_passives_high | 0.00035045 | 0.003077 | met on the schematic |
| Whole circuit after ready: worst tracking error against a third of the pin | at most 8 | 1.0166 | mV | ss_hot | 0.20713 | 1.0166 | met on the schematic |
| Ready rises after the output is within 2 mV of final | at least 0 | 0.56142 | us | ss_hot | 0.56142 | 1.0155 | met on the schematic |
| Buffer loop phase margin with the 2 pF load, worst output level | at least 45 | 54.627 | deg | ss_cold_passives_low | 54.627 | 63.324 | met on the schematic |
| Bias current after power-down release and supply ramp, over its intended value | at least 0.9, at most 1.1 | 1.0002 |  | ff_cold | 0.99999 | 1.0002 | met on the schematic |
| Acquisition of the ADC's 2 pF from 0 V to within 1 mV of its own end value | at most 250 | 226.14 | ns | sf_cold vin=5.0 | 75.109 | 226.14 | met on the schematic |
| Highest excursion of OUT above a third of the pin during an acquisition from 0 V | at most 100 | 82.578 | mV | ff_hot_low_supply vin=5.0 | 39.498 | 82.578 | met on the schematic |

## Figures at each crossing

| Row | Limit | ff_hot_low_supply | ss_hot | ff_cold | ss_cold_passives_low | ff_hot_passives_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| bias_startup | at least 0.9, at most 1.1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| buffer_stability | at least 45 deg | 56.39 | 56.07 | 62.46 | 54.63 | 63.32 | 58.44 | 59.88 |
| function | at most 8 mV | 0.2579 | 1.017 | 0.3095 | 0.8133 | 0.2993 | 0.2071 | 0.6416 |
| kickback_acquisition vin=2.325 | at most 250 ns | 79.01 | 127.5 | 77.31 | 86.09 | 119.6 | 157 | 75.11 |
| kickback_acquisition vin=4.2 | at most 250 ns | 105.9 | 183.9 | 107.5 | 122.8 | 162.9 | 208.6 | 96.12 |
| kickback_acquisition vin=5.0 | at most 250 ns | 117.2 | 197.4 | 117.4 | 132.6 | 177.1 | 226.1 | 106.2 |
| kickback_peak vin=2.325 | at most 100 mV | 54.9 | 54.62 | 39.5 | 50.75 | 43.19 | 41.57 | 51.39 |
| kickback_peak vin=4.2 | at most 100 mV | 74.97 | 71.11 | 60.72 | 71.76 | 59.71 | 62.88 | 72.27 |
| kickback_peak vin=5.0 | at most 100 mV | 82.58 | 78.7 | 71.78 | 82.32 | 67.15 | 75.31 | 80.46 |
| output_error vin=0 | at least -8, at most 8 mV | 2.287 | 1.826 | 1.911 | 1.206 | 2.647 | 1.124 | 2.904 |
| output_error vin=0.45 | at least -8, at most 8 mV | -0.2579 | 0.3557 | -0.02343 | 0.2363 | -0.01315 | -0.2071 | 0.1629 |
| output_error vin=4.2 | at least -8, at most 8 mV | 0.2402 | 1.017 | 0.3094 | 0.8133 | 0.2993 | 0.05417 | 0.6416 |
| output_error vin=5.0 | at least -8, at most 8 mV | 0.3086 | 1.126 | 0.3591 | 0.9216 | 0.3264 | 0.08155 | 0.7317 |
| powerdown_current | at most 0.5 uA | 0.001439 | 0.000481 | 0.001393 | 0.0003894 | 0.003077 | 0.0003504 | 0.001751 |
| ready_order | at least 0 us | 0.8038 | 0.5614 | 1.016 | 0.8084 | 0.8116 | 0.7298 | 0.8748 |
| settling | at most 1 us | 0.2526 | 0.4176 | 0.2315 | 0.2353 | 0.4118 | 0.387 | 0.2469 |
| settling_full_range | at most 1 us | 0.8653 | 1.159 | 0.7528 | 0.4641 | 1.391 | 0.877 | 0.897 |
| wake_up | at most 5 us | 0.706 | 0.9585 | 0.4891 | 0.7082 | 0.951 | 0.7851 | 0.631 |
