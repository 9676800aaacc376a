# hubpinscaler

hubpinscaler is a SKY130 hard macro that scales a 5 V analog pin by one third into the input range of a 1.8 V ADC. A pin voltage of 0.45 to 4.2 V, driven from a 50 ohm source, appears at the output as 0.15 to 1.4 V, buffered into the 2 pF sampling capacitor of the ADC. The macro powers down to leakage, and a wake-up sequencer raises a ready flag a counted time after power-down is released.

```
                AVDD 4.5 to 5.5 V                                VDD 1.62 to 1.98 V
                      |                                                |
 source 50R -- PIN --[8 units]-- TAP --(+) buffer -- OUT --> ADC 2 pF  |
                      |            +-->(-)   ^                         |
                   [4 units]                 | IREF      clk -> sequencer -> READY
                      |                    bias                        | ENABLE
                    FOOT                     ^                         v
                      |             ENABLE5, ENABLE5_B <--- level shifter
                   switch <-------------------'
                      |
                     VSS
```

The divider is a row of 12 equal res_high_po units (w = 2.85 um, l = 100 um) in the order D A A B A A B B A A B A A D. Both legs have their centroid at the middle of the row, so a linear gradient cancels, and the end dummies are tied to the potential of their neighbours. A 1 pF MIM capacitor sits on the tap. A 5 V NMOS foot switch opens the string in power-down, driven through a cross-coupled level shifter from the 1.8 V enable. The buffer is a two-stage Miller amplifier in unity gain with a 5 V PMOS input pair, biased from a beta multiplier with start-up.

## Results

The table below is `spec/table.md` from the CI run (`bash .ci/run` on a clean clone of commit 44af671, `signoff run signoff/hubpinscaler.toml`, verdict SIGNOFF OPEN). Every figure comes from the schematic (transistors with estimated wire loads), since the core is not drawn yet. Noise comes from .noise, with the foot switch's channel noise model set to tnoimod = 0 (see the noise testbench).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error against a third of the pin voltage, 3 sigma of mismatch, across the input range | at least -8, at most 8 | 4.2162 | mV | ff_hot vin=4.2, 3sigma of 30 samples | -3.5856 | 4.2162 | met on the schematic |
| Output noise density at 10 kHz | at most 60 | 39.02 | nV/rtHz | tt | 39.02 | 39.02 | met on the schematic |
| Output noise density at 10 kHz, stretch | at most 45 | 39.02 | nV/rtHz | tt | 39.02 | 39.02 | met on the schematic (stretch) |
| Output noise from 1 Hz to 1 MHz | at most 100 | 30.413 | uVrms | tt | 30.413 | 30.413 | met on the schematic |
| Settling to 1 mV after a 3 V pin step, worse of rising and falling | at most 1 | 0.42163 | us | ss_cold | 0.23207 | 0.42163 | met on the schematic |
| Wake-up to within 2 mV of final after power-down is released | at most 5 | 0.73483 | us | ss_cold | 0.52778 | 0.73483 | met on the schematic |
| Power-down current from both supplies at their maximum, excluding the pin | at most 0.5 | 0.0018874 | uA | ff_hot | 0.0018874 | 0.0018874 | met on the schematic |
| Active power from both supplies, excluding the pin | at most 0.6 | 0.39458 | mW | tt | 0.39458 | 0.39458 | met on the schematic |
| Whole circuit after ready: worst tracking error against a third of the pin, typical corner | at most 8 | 0.48669 | mV | tt | 0.48669 | 0.48669 | met on the schematic |
| Whole circuit after ready: worst tracking error against a third of the pin, every corner | at most 8 | 0.5339 | mV | ff_hot | 0.43691 | 0.5339 | met on the schematic |
| Ready rises after the output is within 2 mV of final | at least 0 | 3.7658 | us | ss_cold | 3.7658 | 3.9718 | met on the schematic |
| Buffer loop phase margin with the 2 pF load, worst output level | at least 45 | 73.516 | deg | ff_hot | 73.516 | 74.965 | met on the schematic |
| Bias current after power-down release and supply ramp, over its intended value | at least 0.9, at most 1.1 | 0.99994 |  | tt | 0.99994 | 1 | met on the schematic |
| Wake-up time of the behavioural model against the transistors | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench of the sequencer around the model, failures | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the sequencer in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with 5 percent derate | at least 0 |  | ns |  |  |  | not measured |
| Wake-up to within 2 mV of final at ss, -40 C and 1.62 V logic with 5.5 V on the latch | at most 5 | 0.58998 | us | ss_cold avdd=5.5 | 0.58998 | 0.58998 | met on the schematic |

Rows that are not met, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Tools

You need the sign-off command `signoff`, which judges every row of the specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. You also need ngspice 45 with XSPICE and the Icarus bridge of d_cosim, Icarus Verilog 13, GNU make and the SKY130 PDK under `$PDK_ROOT`.

## Running

To run the whole circuit at the typical corner, with the sequencer in d_cosim, and print its figures:

```
make typical
```

To build everything and run the tests, which is what CI runs:

```
make check
```

`make check` first tests the noise testbench's script on listings with known answers (`tests/test_noise_devices.py`) and runs the testbenches on stand-in circuits with known answers (`tests/test_benches.py`), so that a wrong measurement is caught before it judges the design. It then prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. Each run writes its reports to `build/signoff/NAME/`.

## Files

| Folder | Contents |
|---|---|
| cells | one block a file, as hand-written SPICE subcircuits |
| benches | the ngspice testbenches |
| rtl | the wake-up sequencer in SystemVerilog |
| signoff | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests | the testbench tests, their stand-in circuits in `tests/cases`, and planted faults in `tests/faults` |
| doc | the design review table and the design failures |

## Ports

| Port | Domain | Function |
|---|---|---|
| PIN | pin | divider top, 0.45 to 4.2 V from a 50 ohm source |
| OUT | 5 V | a third of PIN into 2 pF, pulled to VSS in power-down |
| ENABLE | 1.8 V | high for active, low for power-down |
| VDD, AVDD, VSS | | 1.8 V logic supply, 5 V supply, ground |
| clk, reset_n | 1.8 V | sequencer clock (10 MHz), asynchronous reset |
| power_down | 1.8 V | power-down request, synchronous to clk |
| enable, ready | 1.8 V | sequencer outputs to ENABLE (through a buffer) and to the ADC |

The sequencer raises enable on the first clock after power_down falls and raises ready WAKE_CYCLES clocks later (45 by default, 4.5 us at 10 MHz). When power_down rises, ready falls on the next clock and enable one clock after that. A power_down pulse during the count restarts it, and reset_n low holds the power-down state with ready low.
