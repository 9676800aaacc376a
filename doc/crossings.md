# Crossings

This file is written by `make crossings` (crossings/run_crossings.py), which ran
`signoff sim crossings/crossings.toml wake settle stability startup system powerdown error kickback supply -j 4 --out build/crossings` on commit 2828b01. The core came from its Magic extraction,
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
| Output error against a third of the pin voltage, nominal devices | at least -8, at most 8 | 2.5088 | mV | fs_hot vin=0 | -0.24726 | 2.5088 | met on the schematic |
| Settling to 1 mV after a 3 V pin step, worse of rising and falling | at most 1 | 0.41185 | us | ff_hot_passives_high | 0.23372 | 0.41185 | met on the schematic |
| Settling to 1 mV after a pin step of 0 to 5.0 V, worse of rising and falling | at most 1 | 1.343 | us | ff_hot_passives_high | 0.49699 | 1.343 | missed on the schematic |
| Wake-up to within 2 mV of final after power-down is released | at most 5 | 1.0188 | us | ss_hot | 0.5371 | 1.0188 | met on the schematic |
| Power-down current from both supplies, excluding the pin | at most 0.5 | 0.0030521 | uA | ff_hot_passives_high | 0.000365 | 0.0030521 | met on the schematic |
| Whole circuit after ready: worst tracking error against a third of the pin | at most 8 | 0.90547 | mV | ss_hot | 0.15494 | 0.90547 | met on the schematic |
| Ready rises after the output is within 2 mV of final | at least 0 | 0.50789 | us | ss_hot | 0.50789 | 0.99624 | met on the schematic |
| Buffer loop phase margin with the 2 pF load, worst output level | at least 45 | 51.108 | deg | ss_cold_passives_low | 51.108 | 59.185 | met on the schematic |
| Bias current after power-down release and supply ramp, over its intended value | at least 0.9, at most 1.1 | 1.0002 |  | ff_cold | 0.99999 | 1.0002 | met on the schematic |
| Acquisition of the ADC's 2 pF from 0 V to within 1 mV of its own end value | at most 250 | 103.89 | ns | ss_hot vin=2.325 | 46.587 | 103.89 | met on the schematic |
| Highest excursion of OUT above a third of the pin during an acquisition from 0 V | at most 100 | 91.059 | mV | fs_hot vin=4.2 | 37.693 | 91.059 | met on the schematic |
| Rejection of AVDD ripple at OUT at 1 MHz, enabled, 2 pF load | at least 30 | 45.64 | dB | ff_hot_passives_high vin=0.45 | 45.64 | 51.86 | met on the schematic |
| Lowest rejection of AVDD ripple at OUT from 1 kHz to 100 MHz, enabled, 2 pF load | at least 20 | 22.617 | dB | ff_hot_low_supply vin=4.2 | 22.617 | 25.36 | met on the schematic |

## Figures at each crossing

| Row | Limit | ff_hot_low_supply | ss_hot | ff_cold | ss_cold_passives_low | ff_hot_passives_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| avdd_rejection_1mhz vin=0.45 | at least 30 dB | 49.94 | 47.63 | 50.3 | 51.75 | 45.64 | 48.02 | 49.02 |
| avdd_rejection_1mhz vin=2.325 | at least 30 dB | 50.35 | 47.91 | 51.11 | 51.86 | 46.66 | 48.25 | 50.11 |
| avdd_rejection_1mhz vin=4.2 | at least 30 dB | 50.38 | 47.84 | 51.3 | 51.7 | 46.93 | 48.2 | 50.43 |
| avdd_rejection_worst vin=0.45 | at least 20 dB | 23.61 | 24.97 | 23.54 | 24.44 | 24.36 | 25.36 | 23.62 |
| avdd_rejection_worst vin=2.325 | at least 20 dB | 22.82 | 24.38 | 23.52 | 23.93 | 24.11 | 24.94 | 23.22 |
| avdd_rejection_worst vin=4.2 | at least 20 dB | 22.62 | 24.19 | 23.76 | 23.75 | 24.13 | 24.77 | 23.23 |
| bias_startup | at least 0.9, at most 1.1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| buffer_stability | at least 45 deg | 51.93 | 51.34 | 59.19 | 51.11 | 58.89 | 54.28 | 55.91 |
| function | at most 8 mV | 0.2616 | 0.9055 | 0.3091 | 0.7568 | 0.2928 | 0.1549 | 0.6455 |
| kickback_acquisition vin=2.325 | at most 250 ns | 76.63 | 103.9 | 49.06 | 49.25 | 71.94 | 77.06 | 70.33 |
| kickback_acquisition vin=4.2 | at most 250 ns | 69.09 | 74.85 | 54.06 | 53.64 | 74.02 | 77.31 | 46.59 |
| kickback_acquisition vin=5.0 | at most 250 ns | 64.92 | 75.61 | 55.22 | 55.65 | 74.45 | 77.72 | 47.15 |
| kickback_peak vin=2.325 | at most 100 mV | 90.8 | 73.83 | 52.46 | 57.51 | 66.26 | 37.69 | 90.56 |
| kickback_peak vin=4.2 | at most 100 mV | 88.61 | 64.42 | 52.08 | 51.64 | 58.25 | 39.47 | 91.06 |
| kickback_peak vin=5.0 | at most 100 mV | 86.49 | 61.7 | 65.02 | 54.42 | 58.36 | 62.48 | 89.42 |
| output_error vin=0 | at least -8, at most 8 mV | 1.934 | 1.374 | 1.644 | 0.926 | 2.254 | 0.5686 | 2.509 |
| output_error vin=0.45 | at least -8, at most 8 mV | -0.2473 | 0.2907 | -0.0253 | 0.2066 | -0.01282 | -0.2002 | 0.1647 |
| output_error vin=4.2 | at least -8, at most 8 mV | 0.26 | 0.9042 | 0.3056 | 0.7564 | 0.2879 | 0.06079 | 0.6433 |
| output_error vin=5.0 | at least -8, at most 8 mV | 0.326 | 1.003 | 0.3424 | 0.8637 | 0.2898 | 0.08893 | 0.7227 |
| powerdown_current | at most 0.5 uA | 0.001427 | 0.0004731 | 0.001369 | 0.0003744 | 0.003052 | 0.000365 | 0.001725 |
| ready_order | at least 0 us | 0.784 | 0.5079 | 0.9962 | 0.7848 | 0.7732 | 0.6245 | 0.8639 |
| settling | at most 1 us | 0.2508 | 0.4108 | 0.2337 | 0.2396 | 0.4119 | 0.3914 | 0.2468 |
| settling_full_range | at most 1 us | 0.8245 | 1.201 | 0.7275 | 0.497 | 1.343 | 0.9105 | 0.8305 |
| wake_up | at most 5 us | 0.7309 | 1.019 | 0.5371 | 0.777 | 0.7508 | 0.9192 | 0.6487 |
