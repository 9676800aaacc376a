# Crossings

This file is written by `make crossings` (crossings/run_crossings.py), which ran
`signoff sim crossings/crossings.toml wake settle stability startup system powerdown error kickback supply -j 5 --out build/crossings` on commit 0c673dc, with scaler_top from its Magic extraction, scaler_core from its Magic extraction, scaler_buffer from its Magic extraction, scaler_bias from its Magic extraction.
Benches that place the macro simulate its flat extraction, and the stability, startup and tap
benches, which place blocks, the blocks' own. The error rows are nominal runs with no mismatch.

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

The table is signoff's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error against a third of the pin voltage, nominal devices | at least -8, at most 8 | 2.5086 | mV | fs_hot vin=0 | -0.24708 | 2.5086 | met |
| Settling to 1 mV after a 3 V pin step, worse of rising and falling | at most 1 | 0.41465 | us | ff_hot_passives_high | 0.23627 | 0.41465 | met |
| Settling to 1 mV after a pin step of 0 to 5.0 V, worse of rising and falling | at most 1 | 1.404 | us | ff_hot_passives_high | 0.44508 | 1.404 | missed |
| Wake-up to within 2 mV of final after power-down is released | at most 5 | 1.1015 | us | ss_hot | 0.58047 | 1.1015 | met |
| Power-down current from both supplies, excluding the pin | at most 0.5 | 0.0033834 | uA | ff_hot_passives_high | 0.00057158 | 0.0033834 | met |
| Whole circuit after ready: worst tracking error against a third of the pin | at most 8 | 0.90688 | mV | ss_hot | 0.14905 | 0.90688 | met |
| Ready rises after the output is within 2 mV of final | at least 0 | 0.43731 | us | ss_hot | 0.43731 | 0.95367 | met |
| Buffer loop phase margin with the 2 pF load, worst output level | at least 45 | 45.931 | deg | ss_hot | 45.931 | 54.524 | met |
| Bias current after power-down release and supply ramp, over its intended value | at least 0.9, at most 1.1 | 1.0001 |  | ff_cold | 0.99999 | 1.0001 | met |
| Acquisition of the ADC's 2 pF from 0 V to within 1 mV of its own end value | at most 250 | 155.6 | ns | ss_hot vin=2.325 | 48.857 | 155.6 | met |
| Highest excursion of OUT above a third of the pin during an acquisition from 0 V | at most 100 | 99.827 | mV | sf_cold vin=5.0 | 40.784 | 99.827 | met |
| Rejection of AVDD ripple at OUT at 1 MHz, enabled, 2 pF load | at least 30 | 43.717 | dB | ff_hot_passives_high vin=0.45 | 43.717 | 49.234 | met |
| Lowest rejection of AVDD ripple at OUT from 1 kHz to 100 MHz, enabled, 2 pF load | at least 20 | 19.917 | dB | ff_hot_low_supply vin=4.2 | 19.917 | 22.635 | missed |

## Figures at each crossing

| Row | Limit | ff_hot_low_supply | ss_hot | ff_cold | ss_cold_passives_low | ff_hot_passives_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| avdd_rejection_1mhz vin=0.45 | at least 30 dB | 47.44 | 45.32 | 47.98 | 49.07 | 43.72 | 45.67 | 46.83 |
| avdd_rejection_1mhz vin=2.325 | at least 30 dB | 47.79 | 45.59 | 48.66 | 49.23 | 44.61 | 45.86 | 47.78 |
| avdd_rejection_1mhz vin=4.2 | at least 30 dB | 47.82 | 45.55 | 48.82 | 49.1 | 44.84 | 45.81 | 48.05 |
| avdd_rejection_worst vin=0.45 | at least 20 dB | 21.11 | 21.95 | 22.06 | 21.76 | 21.98 | 22.64 | 21.32 |
| avdd_rejection_worst vin=2.325 | at least 20 dB | 20.17 | 21.23 | 21.64 | 21.13 | 21.5 | 22.09 | 20.72 |
| avdd_rejection_worst vin=4.2 | at least 20 dB | 19.92 | 21.01 | 21.5 | 20.91 | 21.4 | 21.84 | 20.64 |
| bias_startup | at least 0.9, at most 1.1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| buffer_stability | at least 45 deg | 46.75 | 45.93 | 54.52 | 46.47 | 53.53 | 49.28 | 51.01 |
| function | at most 8 mV | 0.2607 | 0.9069 | 0.3063 | 0.7572 | 0.2883 | 0.1491 | 0.6483 |
| kickback_acquisition vin=2.325 | at most 250 ns | 85.12 | 155.6 | 48.86 | 73.12 | 103 | 77.92 | 78 |
| kickback_acquisition vin=4.2 | at most 250 ns | 79.17 | 99.67 | 58.91 | 56.85 | 72.75 | 83.16 | 70.03 |
| kickback_acquisition vin=5.0 | at most 250 ns | 76.37 | 76.39 | 63.95 | 61.84 | 74.35 | 86.4 | 65.2 |
| kickback_peak vin=2.325 | at most 100 mV | 98 | 81.24 | 56.59 | 62.7 | 72.67 | 40.78 | 96.48 |
| kickback_peak vin=4.2 | at most 100 mV | 96.04 | 69.06 | 53.89 | 53.6 | 62.59 | 56.92 | 98.11 |
| kickback_peak vin=5.0 | at most 100 mV | 92.37 | 65.64 | 71.57 | 58.21 | 62.88 | 99.83 | 95.01 |
| output_error vin=0 | at least -8, at most 8 mV | 1.906 | 1.305 | 1.606 | 0.8605 | 2.228 | 0.5178 | 2.509 |
| output_error vin=0.45 | at least -8, at most 8 mV | -0.2471 | 0.2933 | -0.02714 | 0.2078 | -0.01508 | -0.2047 | 0.1695 |
| output_error vin=4.2 | at least -8, at most 8 mV | 0.258 | 0.9046 | 0.3019 | 0.7559 | 0.2822 | 0.05326 | 0.6453 |
| output_error vin=5.0 | at least -8, at most 8 mV | 0.3238 | 1.003 | 0.3378 | 0.863 | 0.2816 | 0.07983 | 0.7243 |
| powerdown_current | at most 0.5 uA | 0.001709 | 0.0007457 | 0.001646 | 0.0005806 | 0.003383 | 0.0005716 | 0.002068 |
| ready_order | at least 0 us | 0.7281 | 0.4373 | 0.9537 | 0.7287 | 0.7183 | 0.5494 | 0.8213 |
| settling | at most 1 us | 0.2529 | 0.4103 | 0.2363 | 0.2569 | 0.4147 | 0.4051 | 0.2486 |
| settling_full_range | at most 1 us | 0.872 | 1.245 | 0.7412 | 0.4451 | 1.404 | 0.8727 | 0.8852 |
| wake_up | at most 5 us | 0.7946 | 1.102 | 0.5805 | 0.8429 | 0.8064 | 1.014 | 0.6945 |
