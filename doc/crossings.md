# Crossings

This file is written by `make crossings` (crossings/run_crossings.py), which ran
`signoff sim crossings/crossings.toml wake settle stability startup system powerdown error -j 8 --out build/crossings` on commit 21e8f06. The core came from its Magic extraction,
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
| Output error against a third of the pin voltage, nominal devices | at least -8, at most 8 | 0.77169 | mV | fs_hot vin=4.2 | -0.04533 | 0.77169 | met on the schematic |
| Settling to 1 mV after a 3 V pin step, worse of rising and falling | at most 1 | 0.42546 | us | sf_cold | 0.23283 | 0.42546 | met on the schematic |
| Wake-up to within 2 mV of final after power-down is released | at most 5 | 0.89152 | us | ss_hot | 0.4147 | 0.89152 | met on the schematic |
| Power-down current from both supplies, excluding the pin | at most 0.5 | 0.001899 | uA | ff_hot_passives_high | 0.00029745 | 0.001899 | met on the schematic |
| Whole circuit after ready: worst tracking error against a third of the pin | at most 8 | 0.7717 | mV | fs_hot | 0.24558 | 0.7717 | met on the schematic |
| Ready rises after the output is within 2 mV of final | at least 0 | 3.6076 | us | ss_hot | 3.6076 | 4.0844 | met on the schematic |
| Buffer loop phase margin with the 2 pF load, worst output level | at least 45 | 71.951 | deg | ss_cold_passives_low | 71.951 | 77.153 | met on the schematic |
| Bias current after power-down release and supply ramp, over its intended value | at least 0.9, at most 1.1 | 1.0002 |  | ff_cold | 0.99999 | 1.0002 | met on the schematic |

## Figures at each crossing

| Row | Limit | ff_hot_low_supply | ss_hot | ff_cold | ss_cold_passives_low | ff_hot_passives_high | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| bias_startup | at least 0.9, at most 1.1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| buffer_stability | at least 45 deg | 72.16 | 75.01 | 74.15 | 71.95 | 77.15 | 75.08 | 73.9 |
| function | at most 8 mV | 0.5907 | 0.591 | 0.398 | 0.5632 | 0.3904 | 0.2456 | 0.7717 |
| output_error vin=0.45 | at least -8, at most 8 mV | 0.07405 | 0.1877 | 0.03223 | 0.1438 | 0.06035 | -0.04533 | 0.2902 |
| output_error vin=4.2 | at least -8, at most 8 mV | 0.5907 | 0.591 | 0.398 | 0.5631 | 0.3904 | 0.2455 | 0.7717 |
| powerdown_current | at most 0.5 uA | 0.001219 | 0.00043 | 0.0004056 | 0.0002975 | 0.001899 | 0.0003005 | 0.0006884 |
| ready_order | at least 0 us | 3.846 | 3.608 | 4.084 | 3.9 | 3.848 | 3.795 | 3.924 |
| settling | at most 1 us | 0.2501 | 0.4136 | 0.2328 | 0.2463 | 0.4131 | 0.4255 | 0.2458 |
| wake_up | at most 5 us | 0.6529 | 0.8915 | 0.4147 | 0.5979 | 0.6519 | 0.7047 | 0.5758 |
