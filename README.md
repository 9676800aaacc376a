# hubpinscaler

hubpinscaler is a SKY130 hard macro that scales a 5 V analog pin by one third into the input range of a 1.8 V ADC. A pin voltage of 0.45 to 4.2 V, driven from a 50 ohm source, appears at the output as 0.15 to 1.4 V, buffered into the 2 pF sampling capacitor of the ADC, and the pin may run over the full range of 0 to 5.0 V (0 to 1.667 V at the output). The buffer's class-AB output stage absorbs the charge that the ADC's sampling capacitor throws back at each acquisition. The macro powers down to leakage, and a wake-up sequencer raises a ready flag 1.5 us after power-down is released.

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

The divider is a row of 12 equal res_high_po units (w = 2.85 um, l = 100 um) in the order D A B A A B A A B A A B A D. Both legs have their centroid at the middle of the row, so a linear gradient cancels, and a quadratic one moves the ratio by only 1.0 slot2 times its curvature. The end dummies are tied to the potential of their neighbours. A 1 pF MIM capacitor sits from the tap to the string's foot, which follows the pin in power-down. A 5 V NMOS foot switch opens the string in power-down, driven through a cross-coupled level shifter from the 1.8 V enable. The buffer is a two-stage Miller amplifier in unity gain with a 5 V PMOS input pair, biased from a beta multiplier with start-up. Its output stage is class AB: a floating control between the first stage and the PMOS output device's gate sets a quiescent current of six times the bias current through two diode pairs. A 2.7 pF capacitor from that gate to a node tied to AVDD through about 4 kOhm holds the gate to AVDD above the loop's unity gain, so that supply ripple does not reach OUT, while the resistor lets a kick-back pull the gate down within nanoseconds. The input pair sits in an n-well of its own, fed from AVDD through a low-pass of about 30 kHz, which keeps the ripple out of the first stage. In power-down both plates of every capacitor sit at the same supply or follow the pin, so none carries more than the 5.0 V that the PDK allows.

The macro is drawn. Each block has its own short Magic script built on the PDK's device generators, and a fourth script places the three blocks and wires them:

| Block | Script | Size | Contents |
|---|---|---|---|
| Core | `layout/scaler_core.tcl` | 82 um by 125 um | the divider row in its ring, the tap capacitor beside it, the foot switch under slot 3 and the level shifter, with a VSS tap strip between its 1.8 V and 5 V n-wells |
| Bias | `layout/scaler_bias.tcl` | 96.5 um by 32 um | the eight NMOS units with XMN1 at the centre, the PMOS mirror as ABBA with dummies, the resistor as four segments with dummies, the start-up in one AVDD n-well |
| Buffer | `layout/scaler_buffer.tcl` | 124 um by 126 um | the input pair as a common centroid in its own filtered n-well, the interdigitated mirror load, the current-source row with the diode at the centre, the output stage and the Miller and coupling capacitors |
| Macro | `layout/scaler_top.tcl` | 254 um by 135 um | the core on the left, the bias turned a quarter in the channel, the buffer on the right, VSS along the bottom edge and AVDD along the top edge on metal4 |

The shared drawing procedures are in `layout/draw.tcl`. Every supply, ground and capacitor-plate connection has at least four cuts at each via level, and every guard ring is strapped on all four sides. `make layout` writes each block's Magic view and GDS into `build/layout/`, and the macro's GDS and its LEF abstract (`build/layout/scaler_top.lef`). Every testbench that places the macro simulates the macro's flat extraction (Magic, capacitance only), and the testbenches that place blocks (stability, startup, tap) simulate the blocks' own extractions.

![The drawn macro](doc/scaler_top.png)

The picture is rendered by `layout/plot_layout.py` from the GDS that `make layout` writes, here from the scripts of commit 67af05a.

A real-number SystemVerilog model of the analog path, `model/scaler_model.sv`, covers gain, offset, the start-up dead time and overshoot, the wait for the output PMOS's gate at a low pin, slewing, settling, white and flicker noise and power-down for simulations too long for transistors. Its command testbench takes the model's parameters from block simulations at each corner at a pin of 2.325 V and compares its wake-up time with the transistors' at pins of 0.45, 2.325 and 4.2 V. The sequencer is checked by a self-checking testbench around the model and a reset test in Icarus, and goes through the PDK's stock OpenROAD flow on sky130hd, timed at a slow and two fast corners. The user guide is the [datasheet](doc/datasheet.md).

## Results

The tables below are `spec/table.md` of the configurations from the CI run (`bash .ci/run` on a clean clone of commit 37dc8c4 with an empty HOME, 9.1 minutes on 8 cores, whose tables equal those of the earlier run on commit 67af05a that the datasheet names). `signoff/hubpinscaler.toml` ends in SIGNOFF OPEN, where the only open item is the listed fault miss, and `signoff/core.toml`, `signoff/buffer.toml`, `signoff/bias.toml` and `signoff/macro.toml` end in SIGNOFF PASS. Every analog figure comes from Magic's extraction (capacitance only): the testbenches that place the macro simulate the macro's flat extraction, and the stability, startup and tap testbenches, which place blocks, the blocks' own extractions. Noise comes from .noise, with tnoimod = 0 on every nfet_g5v0d10v5 that is on in triode (see the noise testbench). The model's row compares the model in Icarus with the transistors at each corner, the logic rows come from Icarus, and the flow rows from the PDK's stock OpenROAD flow at its slow and two fast corners. The rows after the flow's are the project's own: the wake-up with 5.5 V on the latch, the noise analysis's NaN count, the ADC's kick-back, the full pin range of 0 to 5.0 V, the active power at the slow and fast corners (a stretch row that is printed beside the typical row and gates nothing), the rejection of AVDD ripple at OUT, the largest voltage across any MIM capacitor, and the margin of the input pair's filtered n-well over the pair's sources. The rejection rows run the pin at 0.45, 2.325 and 4.2 V with AVDD ripple from 1 kHz to 100 MHz, and the last two come from one transient at ff_hot with AVDD at 5.5 V and the pin at 5.0 V, which ramps the supplies from 0 V and goes through power-down, wake-up, a kick-back from 0 V and the full-range steps.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error against a third of the pin voltage, 3 sigma of mismatch, across the input range | at least -8, at most 8 | 4.4824 | mV | ss_cold vin=4.2, 3sigma of 30 samples | -3.4627 | 4.4824 | met |
| Output noise density at 10 kHz | at most 60 | 40.243 | nV/rtHz | tt | 40.243 | 40.243 | met |
| Output noise density at 10 kHz, stretch | at most 45 | 40.243 | nV/rtHz | tt | 40.243 | 40.243 | met (stretch) |
| Output noise from 1 Hz to 1 MHz | at most 100 | 30.179 | uVrms | tt | 30.179 | 30.179 | met |
| Settling to 1 mV after a 3 V pin step, worse of rising and falling | at most 1 | 0.40881 | us | ss_cold | 0.24994 | 0.40881 | met |
| Wake-up to within 2 mV of final after power-down is released | at most 5 | 1.099 | us | ss_cold | 0.65206 | 1.099 | met |
| Power-down current from both supplies at their maximum, excluding the pin | at most 0.5 | 0.0033827 | uA | ff_hot | 0.0033827 | 0.0033827 | met |
| Active power from both supplies, excluding the pin | at most 0.6 | 0.48443 | mW | tt | 0.48443 | 0.48443 | met |
| Whole circuit after ready: worst tracking error against a third of the pin, typical corner | at most 8 | 0.27371 | mV | tt | 0.27371 | 0.27371 | met |
| Whole circuit after ready: worst tracking error against a third of the pin, every corner | at most 8 | 0.65443 | mV | ss_cold | 0.27371 | 0.65443 | met |
| Ready rises after the output is within 2 mV of final | at least 0 | 0.51551 | us | ss_cold | 0.51551 | 0.86128 | met |
| Buffer loop phase margin with the 2 pF load, worst output level | at least 45 | 47.955 | deg | ss_cold | 47.955 | 51.827 | met |
| Bias current after power-down release and supply ramp, over its intended value | at least 0.9, at most 1.1 | 0.99989 |  | tt | 0.99989 | 1 | met |
| Wake-up time of the behavioural model against the transistors | at most 10 | 7.4303 | % | ss_cold | 0.88542 | 7.4303 | met |
| Self-checking bench of the sequencer around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the sequencer in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with 5 percent derate | at least 0 | 77.76 | ns | tt | 77.76 | 77.76 | met |
| Worst hold slack at the slow and fast corners with 5 percent derate | at least 0 | 0.1734 | ns | tt | 0.1734 | 0.1734 | met |
| Wake-up to within 2 mV of final at ss, -40 C and 1.62 V logic with 5.5 V on the latch | at most 5 | 0.90442 | us | ss_cold avdd=5.5 | 0.90442 | 0.90442 | met |
| Devices whose output noise is NaN in the noise analysis, which ngspice leaves out of the total | at most 0 | 0 |  | tt | 0 | 0 | met |
| Acquisition of the ADC's 2 pF from 0 V to within 1 mV of its own end value, worse of the first after ready and a later one | at most 250 | 92.007 | ns | tt vin=2.325 | 62.449 | 92.007 | met |
| Highest excursion of OUT above a third of the pin during an acquisition from 0 V | at most 100 | 94.66 | mV | ff_hot vin=4.2 | 43.091 | 94.66 | met |
| Output error against a third of the pin voltage at the ends of the full pin range, 3 sigma of mismatch | at least -8, at most 8 | 4.7473 | mV | ss_cold vin=5.0, 3sigma of 30 samples | -3.6685 | 4.7473 | met |
| Settling to 1 mV after a pin step of 0 to 5.0 V, worse of rising and falling | at most 1 | 0.97812 | us | tt | 0.79617 | 0.97812 | met |
| Active power from both supplies at the slow and fast corners, excluding the pin | at most 0.6 | 0.82154 | mW | ff_hot | 0.27901 | 0.82154 | missed (stretch) |
| Rejection of AVDD ripple at OUT at 1 MHz, enabled, 2 pF load | at least 30 | 46.142 | dB | ss_cold vin=0.45 | 46.142 | 47.702 | met |
| Lowest rejection of AVDD ripple at OUT from 1 kHz to 100 MHz, enabled, 2 pF load | at least 20 | 20.533 | dB | ff_hot vin=4.2 | 20.533 | 22.518 | met |
| Rejection of AVDD ripple at OUT at 1 MHz, stretch | at least 40 | 46.142 | dB | ss_cold vin=0.45 | 46.142 | 47.702 | met (stretch) |
| Largest voltage across any MIM capacitor of the macro through supply ramp, power-down, wake-up, kick-back and full-range steps | at most 5 | 1.7334 | V | ff_hot vin=5.0 | 1.7334 | 1.7334 | met |
| Lowest voltage of the input pair's filtered n-well above the pair's sources, through supply ramp, power-down, wake-up, kick-back and full-range steps | at least -0.3 | -0.096119 | V | ff_hot vin=5.0 | -0.096119 | -0.096119 | met |

Each drawn block and the macro have their own configuration, which runs DRC (the PDK's KLayout deck and Magic's full rules), LVS, extraction and, for the macro, the LEF abstract, and holds one row on that block alone. The core's row takes the tap's error with the buffer's input on it, the buffer's its input offset in unity gain with an ideal 5 uA reference, the bias's its start-up with the core's level shifter from its schematic, and the macro's the whole circuit with the sequencer.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tap error of the drawn core against a third of the pin, 3 sigma of mismatch | at least -3.5, at most 3.5 | 2.9346 | mV | ff_hot vin=4.2, 3sigma of 30 samples | -1.8782 | 2.9346 | met |
| Input offset of the drawn buffer in unity gain, 3 sigma of mismatch | at least -4.8, at most 4.8 | 3.9546 | mV | ss_cold vin=1.4, 3sigma of 30 samples | -3.0396 | 3.9546 | met |
| Bias current of the drawn bias after power-down release and supply ramp, over its intended value | at least 0.9, at most 1.1 | 0.99989 |  | tt | 0.99989 | 1 | met |
| Whole circuit with the sequencer on the fully extracted macro: worst tracking error against a third of the pin after ready | at most 8 | 0.65443 | mV | ss_cold | 0.27371 | 0.65443 | met |

Rows that are not met, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints. The shortest testbench of each block, the supply testbench among them, was also run on the extracted macro and blocks at seven crossings of the specification's ranges, outside CI (`make crossings`), and `doc/crossings.md` gives the figures. The run on commit 0c673dc, whose circuits are those of the CI run, met every row at the crossings except four. The falling full-range step takes 1.40 us at ff, 85 C, 5.5 V with high passives and 1.25 us at ss, 85 C, 4.5 V. The worst AVDD rejection is 19.9 dB at ff, 85 C, 1.62 V and 4.5 V with low passives and a 4.2 V pin. The worst wake-up, 1.10 us at ss, 85 C, leaves 0.40 us before ready, against the 0.5 us that the plan keeps between them. The buffer's phase margin falls below 45 degrees at ss, -40 C and at ff, 85 C, both at 1.62 V and 4.5 V with low passives, although the stability testbench's series voltage injection, which reads high near the unity-gain frequency, puts it above 45 degrees there. All four are listed in `signoff/pending`.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must fail a row or a check that passes without it. A fault in a drawn block changes its script and its schematic together, so that the copy still passes LVS and the row sees what the slip does, and the copy's layout is rebuilt before it is judged. The layout faults of the blocks and the macro are slips in the scripts alone, which LVS catches. The figures are from the same CI run, except where a run is named.

| Fault | Configuration | Slip | Caught by | Figure with the fault |
|---|---|---|---|---|
| pullup_on_enable | hubpinscaler | the bias start-up's sense pull-up gated by ENABLE5 instead of ENABLE5_B | bias_startup | current ratio 1.65e-6 at tt, and at most 2.08e-6 at every corner |
| tail_one_finger | hubpinscaler | the buffer's tail source drawn with one unit instead of seven | settling | 1.868 us at ss_cold |
| control_gate_swapped | hubpinscaler | the gate of the floating control's NMOS device dropped to control_p instead of control_n | kickback_peak | no peak at ss_cold with a 2.325 V pin, and 133 mV at tt with a 5.0 V pin (signoff sim of the kickback bench on a patched copy of commit 67af05a) |
| coupling_plate_on_first_stage | hubpinscaler | the coupling capacitor's top plate on first_stage, as in the earlier output stage, instead of the node tied to AVDD | avdd_rejection_worst | 2.79 to 3.72 dB at every corner and pin, against at least 20.5 dB without it |
| count_without_restart | hubpinscaler | the wake counter cleared on power_down only while ready is high | logic_bench | 25 failures |
| startup_without_enable | hubpinscaler | the series device on ENABLE5 left out of the bias start-up row | not caught, listed as a miss | 0.0033833 uA of power-down current at ff_hot, against 0.0033827 uA without it |
| strap_off_by_one | core | a divider strap starting one slot early | LVS | 15 nets in the layout against 13 in the schematic |
| miller_out_on_top_plate | buffer | the metal4 strip that hangs the Miller capacitor's bottom plate on OUT drawn 2.3 um to the left, over its top plate | LVS | OUT on the miller plate, the bottom plate open |
| bias_dummy_gate_on_vn | bias | the NMOS row's gate vias dropped on every unit, the grounded dummy included, which shorts VN to VSS | LVS | 7 NMOS and 14 nets in the layout against 8 and 15 |
| bias_enable_on_complement | macro | the bias's ENABLE5 stub run one track too far in the channel, onto the ENABLE5_B riser | LVS | ENABLE5 and ENABLE5_B joined |
| divider_slot_swap | `tests/test_divider_order.py` | the straps of slots 5 and 6 exchanged, which LVS passes | the order test | order D A B A B A A A B A A B A D |

The start-up fault is not caught because the sense node, held low by ENABLE5_B, keeps the start-up device off in power-down by itself. Both guards stay in the design. The tail fault also moves the model's figures: `make model-fault` on commit 67af05a gives a rising slew of 1.40 V/us and a rising tail of 78.8 ns at tt, against 9.89 V/us and 28.5 ns without it. The target then ends in an error, because on the faulty circuit no wake-up tail lets the model wake when the transistors do at the 2.325 V fit pin: the model wakes in 1539 to 1730 ns against the transistors' 1453 ns, so model_agreement is not measured.

## Tools

You need the sign-off command `signoff`, which judges every row of the specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. You also need ngspice 45 with XSPICE and the Icarus bridge of d_cosim, Icarus Verilog 13, Magic 8.3, GNU make and the SKY130 PDK under `$PDK_ROOT`. The sequencer's flow needs OpenROAD-flow-scripts under `$FLOW_HOME`, with its Yosys (read_slang built in), OpenROAD and KLayout. The picture of the core needs KLayout's Python module, which `$PYTHON_EXE` has. `make datasheet` installs matplotlib from PyPI into a virtual environment under `build/`.

## Running

To run the whole circuit at the typical corner, with the sequencer in d_cosim, and print its figures:

```
make typical
```

To draw the blocks and the macro into `build/layout/` (Magic views, GDS and the macro's LEF), and to render the pictures of the core and the macro into `doc/`:

```
make layout
make pictures
```

To run the shortest testbench of each block at the seven crossings of the specification's ranges and write `doc/crossings.md`, which takes about 3 minutes on 5 cores and is not part of CI (the target fails when a row is missed at a crossing, after writing the report):

```
make crossings
```

To show the output stage's quiescent current and its ratio to the bias current at the three corners, which only the schematic allows:

```
make quiescent
```

To run the sequencer through the OpenROAD flow (about 1.5 minutes on 2 cores) and print its violations and slack:

```
make flow
```

To make the datasheet's curves in `doc/plots/` from fresh simulations, which takes about 5 minutes on 4 cores and is not part of CI:

```
make datasheet
```

To run the model's testbench at tt on the design and on a copy with the planted fault of the buffer's tail, and print the model's figures of both:

```
make model-fault
```

To build everything and run the tests, which is what CI runs:

```
make check
```

`make check` first runs the tests of the project's own measurements, so that a wrong measurement is caught before it judges the design.

| Test | What it runs |
|---|---|
| tests/test_noise_devices.py | the noise testbench's script on listings with known answers |
| tests/test_benches.py | the testbenches on stand-in circuits with known answers |
| tests/test_divider_order.py | the drawn core's divider order and dummy ties, read from Magic's extraction, and the same on a copy with an A and a B slot swapped, which must be caught |
| tests/test_capacitor_list.py | the capacitor list of the stress testbench against the MIM capacitors of the cells, and on small decks and cells of its own |
| tests/test_logic_bench.py | the logic testbench and reset test on copies of the sequencer, each patched with a known fault, and its runner on broken logs |
| tests/test_model_waveform.py | the model testbench's waveform measurements and its reading of simulator output, on synthetic records with known answers and on missing or garbled output |
| tests/test_model_bench.py | the model testbench's fits and comparisons on synthetic records with known answers |
| tests/test_model_noise.py | the model's noise rms at three time steps, and its density at 10 and 100 kHz against .noise |
| tests/test_flow_reports.py | the flow script's reading of report excerpts with known answers, of missing or garbled reports, and of constraints without the 5 % derate |

It then prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. Each run writes its reports to `build/signoff/NAME/`.

## Files

| Folder | Contents |
|---|---|
| cells | one block a file, as hand-written SPICE subcircuits |
| benches | the ngspice testbenches, and the design configuration of the quiescent-current testbench |
| rtl | the wake-up sequencer in SystemVerilog |
| model | the real-number model of the analog path |
| flow | the sequencer's configuration and constraints for the OpenROAD flow, and the script that runs it |
| layout | the Magic scripts of the three blocks and of the macro, their shared drawing procedures, and the script of the pictures |
| signoff | the sign-off configurations of the whole circuit, of the macro and of each drawn block, the copy of the locked limits, and the pending list |
| crossings | the configuration and script of the crossings |
| tests | the testbench tests, their stand-in circuits in `tests/cases`, and planted faults in `tests/faults` |
| doc | the datasheet and its curves with their script, the design review table, the design failures, the crossings and the pictures of the core and the macro |

## Ports

| Port | Domain | Function |
|---|---|---|
| PIN | pin | divider top, 0.45 to 4.2 V from a 50 ohm source, 0 to 5.0 V over the full range |
| OUT | 5 V | a third of PIN into 2 pF, pulled to VSS in power-down |
| ENABLE | 1.8 V | high for active, low for power-down |
| VDD, AVDD, VSS | | 1.8 V logic supply, 5 V supply, ground |
| clk, reset_n | 1.8 V | sequencer clock (10 MHz), asynchronous reset |
| power_down | 1.8 V | power-down request, synchronous to clk |
| enable, ready | 1.8 V | sequencer outputs to ENABLE (through a buffer) and to the ADC |

The sequencer raises enable on the first clock after power_down falls and raises ready WAKE_CYCLES clocks later (15 by default, 1.5 us at 10 MHz). When power_down rises, ready falls on the next clock and enable one clock after that. A power_down pulse during the count restarts it, and reset_n low holds the power-down state with ready low.
