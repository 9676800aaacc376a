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

The table below is spec/table.md of the CI run of `signoff run signoff/hubpinscaler.toml` on the commit that added it. Every figure comes from the schematic (transistors with estimated wire loads), since the core is not drawn yet. Noise comes from .noise, with the foot switch's channel noise model set to tnoimod = 0 (see the noise testbench).

RESULTS_TABLE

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

`make check` first runs the testbenches on stand-in circuits with known answers (`tests/test_benches.py`), so that a wrong measurement is caught before it judges the design. It then prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. Each run writes its reports to `build/signoff/NAME/`.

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
