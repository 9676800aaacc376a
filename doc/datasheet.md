# hubpinscaler datasheet

hubpinscaler is a SKY130 hard macro that lets a 1.8 V ADC read a 5 V analog pin. It divides the pin by three with a matched resistor string and buffers the tap into the ADC's 2 pF sampling capacitor, so a pin range of 0.45 to 4.2 V appears at OUT as 0.15 to 1.4 V. The total untrimmed error at OUT stays within 8 mV (3 sigma) over the input range, the process corners, the supplies and -40 to 85 C. In power-down the string is opened, the buffer and bias are clamped off, and the macro draws leakage only. A wake-up sequencer in the 1.8 V domain raises READY a counted number of clocks after you release power-down, once OUT is within 2 mV of its final value.

## Block diagram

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

| Block | Contents |
|---|---|
| Divider | 12 equal res_high_po units (w = 2.85 um, l = 100 um) and 2 dummies in one common-centroid row, 31 kOhm at the tap, with a 1 pF MIM capacitor from TAP to VSS |
| Foot switch | nfet_g5v0d10v5, 8 fingers of 9 um, opens the string in power-down |
| Level shifter | 1.8 V inverter, cross-coupled 5 V latch and 5 V drivers for ENABLE5, ENABLE5_B and the switch gate |
| Buffer | two-stage Miller amplifier in unity gain, pfet_g5v0d10v5 input pair, about 70 uA from AVDD |
| Bias | beta multiplier with start-up, 5 uA reference, clamped in power-down |
| Sequencer | wake counter and ready flag in SystemVerilog, 10 MHz clock |

The divider, tap capacitor, foot switch and level shifter form the drawn core (81 um by 125 um). The buffer and the bias are not drawn yet and are characterised from their schematics.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| PIN | input | pin | pin to be measured, 0.45 to 4.2 V |
| OUT | output | 5 V | a third of PIN into the ADC's 2 pF, pulled to VSS in power-down |
| ENABLE | input | 1.8 V | high for active, low for power-down, from the sequencer's enable through a buffer |
| AVDD | supply | | 4.5 to 5.5 V |
| VDD | supply | | 1.62 to 1.98 V |
| VSS | supply | | ground |
| clk | input | 1.8 V | sequencer clock, 10 MHz |
| reset_n | input | 1.8 V | asynchronous reset, low puts the sequencer in power-down |
| power_down | input | 1.8 V | power-down request, synchronous to clk |
| enable | output | 1.8 V | sequencer output to ENABLE |
| ready | output | 1.8 V | high while OUT may be sampled |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 4.5 | 5.0 | 5.5 | V |
| VDD | 1.62 | 1.8 | 1.98 | V |
| PIN | 0.45 | | 4.2 | V |
| Source resistance at PIN | | 50 | | ohm |
| Load on OUT | | 2 | | pF |
| Temperature | -40 | 27 | 85 | C |
| Sequencer clock | | 10 | | MHz |

The two supplies are independent. The divider draws PIN / 140 kOhm from the pin while the macro is enabled (30 uA at 4.2 V) and only leakage in power-down.

## Operation

While ENABLE is high, OUT follows a third of PIN. A 3 V step at the pin settles at OUT to 1 mV within 0.42 us at the slowest corner (extracted core, CI run of commit d8c0682), so you can sample at any time once READY is high and the pin has been still for 1 us.

To power down, raise power_down. The sequencer drops ready on the next clock and enable one clock later, so the ADC stops sampling before OUT is pulled to VSS. The string is then open and PIN sees only leakage.

To wake up, lower power_down. The sequencer raises enable on the next clock, counts WAKE_CYCLES clocks (45 by default, 4.5 us at 10 MHz) and raises ready. OUT reaches 2 mV of its final value within 0.74 us at the slowest corner, so ready rises with more than 3.7 us to spare (extracted core, CI run of commit d8c0682). A power_down pulse during the count restarts it, even one clock long. If you run the clock at another frequency, set WAKE_CYCLES so that the count lasts at least as long as the wake-up. The longest wake-up found over the corners and the crossings of the operating ranges is 0.89 us (ss, 85 C, 1.62 V and 4.5 V, extracted core, `make crossings` on commit 21e8f06).

| Event | ready | enable | OUT |
|---|---|---|---|
| reset_n low | low | low | at VSS |
| power_down falls | low | high on the next clock | rises after about 0.3 us |
| WAKE_CYCLES clocks later | high | high | within 2 mV of PIN / 3 |
| power_down rises | low on the next clock | low one clock later | pulled to VSS |

## Performance

The figures below come from the CI run on a clean clone of commit d8c0682 (`bash .ci/run`, `signoff run` on `signoff/hubpinscaler.toml`), and CI on commit 5b68f28 gave the same figures. Every analog figure was simulated in ngspice on the extracted core (Magic's extraction, capacitance only) with the buffer and the bias on transistors from their schematics, and is marked "extracted core" below. The corners are tt (27 C, VDD 1.8 V, AVDD 5.0 V), ss_cold (-40 C, 1.62 V, 4.5 V, resistors and capacitors high) and ff_hot (85 C, 1.98 V, 5.5 V, low). Error figures are untrimmed, with 30 fixed-seed mismatch samples.

| Parameter | Conditions | Limit | Worst | Unit | Source |
|---|---|---|---|---|---|
| Output error against PIN / 3, 3 sigma | PIN 0.45, 2.325 and 4.2 V, every corner | -8 to 8 | 4.40 (ff_hot, 4.2 V) | mV | extracted core |
| Output noise density at 10 kHz | tt | 60 | 39.0 | nV/rtHz | extracted core, .noise |
| Output noise, 1 Hz to 1 MHz | tt | 100 | 30.4 | uVrms | extracted core, .noise |
| Settling to 1 mV after a 3 V pin step | both ways, every corner | 1 | 0.419 (ss_cold) | us | extracted core |
| Wake-up to 2 mV of final | every corner | 5 | 0.739 (ss_cold) | us | extracted core |
| Wake-up to 2 mV of final | ss_cold with AVDD 5.5 V | 5 | 0.599 | us | extracted core |
| Power-down current, both supplies | ff_hot | 0.5 | 0.0019 | uA | extracted core |
| Active power, both supplies, pin excluded | tt | 0.6 | 0.395 | mW | extracted core |
| Tracking error after ready, whole circuit with the sequencer | every corner | 8 | 0.534 (ff_hot) | mV | extracted core |
| Time from OUT within 2 mV to ready | every corner | at least 0 | 3.76 (ss_cold) | us | extracted core |
| Buffer phase margin, 2 pF, OUT 0.15 to 1.4 V | every corner | at least 45 | 73.8 (ff_hot) | deg | extracted core |
| Bias current after release and supply ramp, over intended | every corner | 0.9 to 1.1 | 0.99994 (tt) | | extracted core |
| Model wake-up against the transistors | every corner | 10 | 5.23 (ss_cold) | % | model and extracted core |
| Sequencer testbench failures | Icarus | 0 | 0 | | logic |
| Unknown outputs after reset | Icarus | 0 | 0 | | logic |
| Flow violations (routing, DRC, antenna) | sky130hd | 0 | 0 | | flow |
| Setup slack at 10 MHz, 5 % derate | slow and fast corners | at least 0 | 78.19 | ns | flow |
| Hold slack, 5 % derate | slow and fast corners | at least 0 | 0.147 | ns | flow |

The drawn core has its own row. Its tap, with the buffer's input on it, stays within 2.51 mV of PIN / 3 (3 sigma of 30 samples, ff_hot at 4.2 V, limit 3.5 mV), and the core passes DRC and LVS (`signoff/core.toml` in the same run).

The shortest testbench of each block was also run outside CI at seven crossings of the operating ranges that no corner holds, such as fast and hot at the low supplies. Every row held there. The worst wake-up was 0.89 us and the worst error of the nominal devices 0.77 mV (`doc/crossings.md`, commit 21e8f06).

## Curves

Each curve was made by `make datasheet` (`doc/make_plots.py`), which runs the sign-off testbenches through `signoff sim` on the extracted core with the buffer and bias from their schematics, and writes the commit into each picture. The curves here are from commit 4920177, whose circuits and testbenches are those of the CI run above.

![Wake-up at three corners with READY](plots/wake.png)

![Settling after a 3 V pin step](plots/settle.png)

![Output noise density](plots/noise.png)

In this curve (extracted core, commit 4920177) the density flattens at about 30 nV/rtHz above 100 kHz, where the divider's thermal noise and the buffer's white noise remain. The buffer's flicker noise dominates below about 6 kHz. Every nfet_g5v0d10v5 that is on in triode is given tnoimod = 0 in the noise testbench, because the PDK's tnoimod = 1 gives such a device NaN channel noise, which ngspice leaves out of the total.

![Output error over the input range](plots/error.png)

The band is the mean plus and minus 3 sigma of 30 fixed-seed mismatch samples at each level. The error grows with the pin voltage, because the divider's ratio mismatch scales with the signal while the buffer's offset does not.

![The drawn core](scaler_core.png)

## Behavioural model

`model/scaler_model.sv` is a real-number SystemVerilog model of the analog path, for system simulations that are too long for transistors. It runs on a fixed time step in Icarus Verilog (`iverilog -g2012`).

| Port | Type | Function |
|---|---|---|
| pin_v | input real | pin voltage in V |
| enable | input logic | ENABLE |
| out_v | output real | OUT in V |

OUT moves towards its target PIN (1 + gain error) / 3 + offset. It is held at 0 V for start_ns after enable rises, then slews at the rising or falling slew rate while the error is larger than the slew rate times tau, and then decays as exp(-t / tau). White noise of the given density passes through the same pole, so its rms (density over 2 sqrt(tau)) does not depend on the time step. Flicker noise is omitted. OUT falls to 0 V within one step when enable falls. Each parameter can be overridden by a plusarg of the same name in lower case (for example `+start_ns=230.7`).

The model's testbench derives these parameters at each corner from block simulations on the extracted core, then runs the model in Icarus with the wake-up testbench's stimulus and compares its wake-up time with that of the transistors. The start-up dead time comes from the bias with the buffer attached, since the buffer's current sources load IREF. The figures below are from the same CI run (commit d8c0682). The module's defaults are the tt column.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| GAIN_ERROR_PCT | 0.030 | 0.025 | 0.036 | % |
| OFFSET_MV | 0.060 | 0.096 | 0.020 | mV |
| START_NS | 287.3 | 230.7 | 293.5 | ns |
| SLEW_RISE_V_PER_US | 6.83 | 4.09 | 11.27 | V/us |
| SLEW_FALL_V_PER_US | 7.40 | 4.43 | 11.94 | V/us |
| TAU_NS | 29.4 | 38.0 | 28.2 | ns |
| NOISE_NV_PER_RTHZ (white, at 100 kHz) | 30.4 | 28.2 | 31.3 | nV/rtHz |
| Model wake-up | 0.599 | 0.700 | 0.533 | us |
| Transistor wake-up | 0.627 | 0.739 | 0.534 | us |
| Difference | 4.45 | 5.23 | 0.18 | % |

The model wakes 4 to 5 % early at tt and ss_cold. In the transistor circuit the buffer's input pair disturbs the tap as the slew ends, and the tap recovers through the divider and the tap capacitor, a pole that the model does not contain. Set NOISE_NV_PER_RTHZ to 0 when you compare the model with a transistor transient, which has no noise.

A fault in the buffer moves the model's figures as it moves the circuit. With the tail current source drawn with one finger instead of five, the rising slew at tt falls from 6.83 to 1.51 V/us and TAU_NS rises from 29.4 to 91.7 ns (`make model-fault` on commit 2ec13d4).

## Sequencer

`rtl/scaler_sequencer.sv` has one parameter, WAKE_CYCLES. It is checked by a self-checking testbench that drives it and the model through a fixed-seed sequence of power_down pulses, short pulses during the count, pulses while ready is high and resets, and by a reset test that fails on any unknown output. It goes through the PDK's stock OpenROAD flow on sky130hd at 10 MHz, with the slow and fast corners and a 5 % derate.

| Result | Value |
|---|---|
| Cells after synthesis | 32, of which 8 flip-flops |
| Cell area after synthesis | 350 um2 |
| Die | 60 um by 60 um |
| Worst setup slack, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) | 78.19 and 79.43 ns |
| Worst hold slack, slow and fast | 0.350 and 0.147 ns |
| Routing DRC, final DRC and antenna violations | 0, 0 and 0 |

The figures come from `flow/run_flow.py` in the same CI run (commit d8c0682). The slow Liberty is at 1.60 V and the fast at 1.95 V, the nearest that the PDK provides to the ends of the logic supply, and both are at -40 C, where the flip-flop's clock-to-output delay is longest at the low supply and shortest at the high one.

## Known limitations

- Only PIN from 0.45 to 4.2 V is covered. The buffer's input range does not reach the rails.
- The buffer slews at 4.1 V/us at ss_cold against a design target of 5 V/us, because the bias current runs 34 % low there. Settling and wake-up still meet their limits.
- The bias current moves by -34 % at ss_cold and +48 % at ff_hot against tt (operating point of the model testbench in the CI run of commit d8c0682).
- The noise figures come from .noise at the typical corner. ngspice has no noise in transient analysis.
- The buffer and the bias are characterised from their schematics with estimated wire loads.
- The planted fault that removes the series device of the bias start-up branch is not caught, because the sense node held by ENABLE5_B keeps the start-up device off by itself. Both guards stay in the design.
