# hubpinscaler datasheet

hubpinscaler is a SKY130 hard macro that lets a 1.8 V ADC read a 5 V analog pin. It divides the pin by three with a matched resistor string and buffers the tap into the ADC's 2 pF sampling capacitor, so a pin range of 0.45 to 4.2 V appears at OUT as 0.15 to 1.4 V. The total untrimmed error at OUT stays within 8 mV (3 sigma) over the input range, the process corners, the supplies and -40 to 85 C. The pin may also run over the full range of 0 to 5.0 V (0 to 1.667 V at OUT), where the error and the settling are held to the same limits. The buffer's class-AB output stage takes the charge that the ADC's sampling capacitor throws back at the start of each acquisition, and it keeps ripple on the 5 V supply away from OUT. In power-down the string is opened, the buffer and bias are clamped off, and the macro draws leakage only. A wake-up sequencer in the 1.8 V domain raises READY 1.5 us after you release power-down, once OUT is within 2 mV of its final value.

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
| Divider | 12 equal res_high_po units (w = 2.85 um, l = 100 um) and 2 dummies in one common-centroid row, 31 kOhm at the tap, with a 1 pF MIM capacitor from TAP to the string's foot |
| Foot switch | nfet_g5v0d10v5, 8 fingers of 9 um, opens the string in power-down |
| Level shifter | 1.8 V inverter, cross-coupled 5 V latch and 5 V drivers for ENABLE5, ENABLE5_B and the switch gate |
| Buffer | two-stage Miller amplifier in unity gain, pfet_g5v0d10v5 input pair in a filtered n-well, class-AB output stage with a floating control and an AVDD-referenced gate coupling |
| Bias | beta multiplier with start-up, 5 uA reference, clamped in power-down |
| Sequencer | wake counter and ready flag in SystemVerilog, 10 MHz clock |

Every analog block is drawn, and every figure in this datasheet comes from the macro's extraction unless it says otherwise.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| PIN | input | pin | pin to be measured, 0.45 to 4.2 V, or 0 to 5.0 V over the full range |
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

## Macro

The macro is 254 um wide and 135 um tall (34,290 um2). It is placed as one block with its LEF abstract, `build/layout/scaler_top.lef`, which `make layout` writes from the drawn macro with Magic's `lef write -hide`. The abstract has one obstruction on each layer from the n-well to metal4 over everything but the pins, so route to the pins from outside the macro and run nothing over it.

| Pin | Direction | Use | Layer | Edge | Rectangle (um) |
|---|---|---|---|---|---|
| PIN | input | signal | metal3 | left | 0.000 20.850 2.150 22.150 |
| OUT | output | signal | metal3 | right | 251.000 105.100 254.000 107.350 |
| ENABLE | input | signal | metal3 | bottom | 52.010 0.000 53.310 2.150 |
| VDD | inout | power | metal3 | bottom | 54.000 0.000 57.500 2.150 |
| AVDD | inout | power | metal4 | top, full width | 0.000 131.500 254.000 135.000 |
| VSS | inout | ground | metal4 | bottom, full width | 0.000 0.000 254.000 3.000 |

ENABLE and VDD lie on metal3 under the VSS strap, so reach them from below. The core stands on the left with the divider next to PIN, the bias is turned a quarter in the channel beside it, and the buffer stands on the right with OUT at its right edge. The 1.8 V n-well of the level shifter is kept apart from every 5 V n-well by a grounded tap strip.

![The drawn macro](scaler_top.png)

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 4.5 | 5.0 | 5.5 | V |
| VDD | 1.62 | 1.8 | 1.98 | V |
| PIN, specified range | 0.45 | | 4.2 | V |
| PIN, full range | 0 | | 5.0 | V |
| Source resistance at PIN | | 50 | | ohm |
| Load on OUT | | 2 | | pF |
| Temperature | -40 | 27 | 85 | C |
| Sequencer clock | | 10 | | MHz |

Each supply may sit anywhere in its range whatever the other does, but VDD must be up whenever AVDD is. With VDD absent the level shifter has no defined state, so the macro can draw far more than leakage from AVDD and may enable the buffer. The divider draws PIN / 140 kOhm from the pin while the macro is enabled (30 uA at 4.2 V, 36 uA at 5.0 V) and only leakage in power-down. At a pin of 5.0 V OUT is 1.667 V, 47 mV above the lowest ADC supply of 1.62 V. That forward-biases no junction, but you should keep the pin within what your ADC's input range allows.

## Operation

While ENABLE is high, OUT follows a third of PIN. A 3 V step at the pin settles at OUT to 1 mV within 0.409 us at the slowest corner, and a full-range step of 0 to 5.0 V or back within 0.978 us (extracted macro, CI run of commit 67af05a), so you can sample at any time once READY is high and the pin has been still for 1 us.

To power down, raise power_down. The sequencer drops ready on the next clock and enable one clock later, so the ADC stops sampling before OUT is pulled to VSS. The string is then open and PIN sees only leakage.

To wake up, lower power_down. The sequencer raises enable on the next clock, counts WAKE_CYCLES clocks (15 by default, 1.5 us at 10 MHz) and raises ready. OUT reaches 2 mV of its final value within 1.099 us at the slowest corner, taken as the worst of pins at 0, 0.45, 2.325, 4.2 and 5.0 V, and the whole circuit with the sequencer, woken at a pin of 4.2 V, raises ready at least 0.516 us after OUT is within 2 mV (extracted macro, CI run of commit 67af05a). That slowest case, at ss_cold with a pin of 0.45 V, leaves 0.40 us before ready at 1.5 us. The longest wake-up over the crossings of the operating ranges is 1.10 us at ss and 85 C (`make crossings` on commit 0c673dc, extracted macro), 0.40 us before ready. A power_down pulse during the count restarts it, even one clock long. If you run the clock at another frequency, set WAKE_CYCLES so that the count lasts at least 0.5 us longer than the wake-up. Before ready, while the output stage starts, OUT dips below VSS and overshoots its final value, by about 0.25 to 0.36 V at a pin of 0.45 V over the three corners (the head start that the model testbench fits to the transistors in the same CI run), so do not sample before ready. At a low pin the first overshoot is followed by a wait while the output PMOS's gate comes down from AVDD, during which OUT is held near VSS. The model testbench of the same run puts the gate's release 660, 870 and 538 ns after enable at tt, ss_cold and ff_hot.

| Event | ready | enable | OUT |
|---|---|---|---|
| reset_n low | low | low | at VSS |
| power_down falls | low | high on the next clock | rises after about 0.5 us |
| WAKE_CYCLES clocks later | high | high | within 2 mV of PIN / 3 |
| power_down rises | low on the next clock | low one clock later | pulled to VSS |

## Output stage and sampling

The buffer's output stage is class AB. A floating control, an NMOS and a PMOS device in parallel between the first stage's output and the gate of the PMOS output device, keeps both output devices biased at a fixed multiple of the bias current through two stacked diode pairs. When OUT is pulled down or up, one output device turns on hard and the other falls to a small current. A capacitor reset to 0 V meeting OUT at a 5.0 V pin draws 1.17, 1.73 and 0.82 mA from the PMOS at tt, ss_cold and ff_hot, and one reset to 1.4 V meeting OUT at a 0.45 V pin 1.90, 2.20 and 1.73 mA into the NMOS (the kick-back testbench's stimulus with the output devices' currents saved, schematic buffer, commit 95d3d95). The PMOS's 0.82 mA at ff_hot is below the 1 mA that the plan asks, and it stands in `signoff/pending`. A 2.7 pF capacitor from the PMOS output device's gate to a node tied to AVDD through about 4 kOhm holds that gate to AVDD above the loop's unity gain, so supply ripple does not change the PMOS's gate-source voltage there. In a kick-back dip the NMOS control device and the PMOS's own gate-drain capacitance pull the gate down within a nanosecond, and the resistor lets the capacitor's far plate follow for a few nanoseconds before the gate returns. The quiescent current is shown on the schematic, because the extraction of the drawn buffer renumbers its devices (`make quiescent`, schematic buffer, commit 7da875b):

| Corner | Bias current (uA) | Quiescent output current (uA) | Ratio | Against the design ratio of 6 |
|---|---|---|---|---|
| tt | 5.06 | 31.5 | 6.22 | +3.7 % |
| ss_cold | 3.34 | 18.8 | 5.62 | -6.4 % |
| ff_hot | 7.51 | 50.8 | 6.79 | +13.1 % |

The ADC's sampling switch connects its capacitor to OUT at each acquisition. A SAR ADC leaves that capacitor wherever its last conversion left it, and a capacitor at 0 V meeting OUT at its highest level is the worst case. The kick-back testbench drives the macro's OUT into a 2 pF kit MIM capacitor behind an nfet_g5v0d10v5 sampling switch whose gate goes to AVDD, with a reset switch to VSS, at 1 MS/s with 1 ns edges, after a wake-up through the sequencer. It judges the first acquisition after ready and a later one, each held open for 2 us. The acquisition time runs from the switch closing until the sampled node stays within 1 mV of its own value at the end of the acquisition, so the static error is left to the error rows.

| Kick-back (extracted macro, CI run of commit 67af05a) | Pin 2.325 V | Pin 4.2 V | Pin 5.0 V | Limit |
|---|---|---|---|---|
| Acquisition from 0 V to 1 mV, tt, ns | 92 | 62 | 64 | 250 |
| Acquisition from 0 V to 1 mV, ss_cold, ns | 78 | 87 | 92 | 250 |
| Acquisition from 0 V to 1 mV, ff_hot, ns | 78 | 70 | 64 | 250 |
| OUT above PIN / 3, tt, mV | 70 | 60 | 61 | 100 |
| OUT above PIN / 3, ss_cold, mV | 43 | 52 | 90 | 100 |
| OUT above PIN / 3, ff_hot, mV | 93 | 95 | 92 | 100 |
| Acquisition from 1.4 V to 1 mV, tt, ns | 95 | 81 | 100 | |
| Acquisition from 1.4 V to 1 mV, ss_cold, ns | 119 | 101 | 125 | |
| Acquisition from 1.4 V to 1 mV, ff_hot, ns | 74 | 63 | 77 | |

A dwell at a pin of 0 V leaves nothing stored in the output stage. With the pin held at 0 V in an operating point and then stepped to 2.325 V, the AVDD current and the error 10 us later are those of normal operation: 96.1, 61.4 and 148.3 uA of AVDD current and 0.10, 0.44 and 0.21 mV of error at tt, ss_cold and ff_hot (extracted macro, CI run of commit 67af05a).

## Supply rejection and capacitor stress

AVDD is usually the microcontroller's 5 V I/O supply, whose switching ripple lies in the megahertz band. Two paths carry it to OUT, the input pair's n-well and the output PMOS's gate, and both are closed. The pair sits in an n-well of its own, fed from AVDD through about 500 kOhm of res_high_po with a pfet_g5v0d10v5 capacitor of about 10 pF to VSS. The well therefore stays at AVDD at DC, so the bottom of the pin range keeps the pair's body effect, but it is quiet above about 30 kHz. The output PMOS's gate is held to AVDD above the loop's unity gain by the coupling capacitor. In the drawing the gate is the capacitor's bottom plate, over a metal2 shield tied to AVDD, so that its parasitic capacitance goes to AVDD rather than to ground, and the far plate, the node tied to AVDD through about 4 kOhm, is the top plate.

| AVDD to OUT rejection (extracted macro, CI run of commit 67af05a) | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| At 1 MHz, worst of pins 0.45, 2.325 and 4.2 V, dB | 46.4 | 46.1 | 46.6 | at least 30 (40 stretch) |
| Lowest from 1 kHz to 100 MHz, worst of the three pins, dB | 21.2 | 21.8 | 20.5 | at least 20 |

The drawing costs the band's lowest point 2.5 to 4.5 dB against the schematic buffer, because the gate and the far plate pick up wiring capacitance. At one crossing of the operating ranges, ff and 85 C with both supplies low, it falls to 19.9 dB (`make crossings` on commit 0c673dc), and that stands in `signoff/pending`.

The rejection of VDD ripple at 1 MHz reads above 250 dB in the same testbench, because the 1.8 V domain only drives the level shifter's pull-downs, which hold static levels while the macro runs.

![AVDD rejection at three corners](plots/rejection.png)

The PDK rates its MIM capacitors for 0 to 5.0 V across their plates (SkyWater PDK documentation, device details, MiM capacitors). In power-down both plates of each capacitor sit at the same supply or follow the pin: the Miller capacitor's at VSS, the coupling capacitor's at AVDD, and the tap capacitor, which hangs from TAP to the string's foot, at the pin. The stress testbench ramps both supplies from 0 V at ff_hot with AVDD at 5.5 V and the pin at 5.0 V, holds the macro in power-down, wakes it, kicks OUT with the ADC's capacitor reset to 0 V, steps the pin over the full range and powers down again. The largest voltage it finds is 1.73 V, across the tap capacitor while enabled, with 0.88 V across the coupling capacitor and 1.03 V across the Miller capacitor. The pair's well stays at most 0.096 V below the pair's sources through the whole sequence (extracted macro, CI run of commit 67af05a).

A supply ramp with the buffer already enabled leaves the filtered well behind AVDD. Trial transients at ff_hot on the schematic buffer of commit 95d3d95 forward-biased the pair's source junctions by 0.28 V for a 20 us ramp, 0.40 V for 10 us and 0.74 to 0.84 V for 1 us. You should therefore keep the macro in power-down while AVDD ramps, or ramp AVDD over 10 us or more.

## Performance

The figures below come from the CI run on a clean clone of commit 67af05a (`bash .ci/run`, `signoff run` on every configuration). Every analog figure was simulated in ngspice on Magic's extraction (capacitance only) of the drawn macro, or of its blocks where a testbench places blocks (stability, startup, tap), and is marked "extracted" below. The corners are tt (27 C, VDD 1.8 V, AVDD 5.0 V), ss_cold (-40 C, 1.62 V, 4.5 V, resistors and capacitors high) and ff_hot (85 C, 1.98 V, 5.5 V, low). Error figures are untrimmed, with 30 fixed-seed mismatch samples.

| Parameter | Conditions | Limit | Worst | Unit | Source |
|---|---|---|---|---|---|
| Output error against PIN / 3, 3 sigma | PIN 0.45, 2.325 and 4.2 V, every corner | -8 to 8 | 4.48 (ss_cold, 4.2 V) | mV | extracted |
| Output error against PIN / 3, 3 sigma | PIN 0 and 5.0 V, every corner | -8 to 8 | 4.75 (ss_cold, 5.0 V) | mV | extracted |
| Output noise density at 10 kHz | tt | 60 | 40.2 | nV/rtHz | extracted, .noise |
| Output noise, 1 Hz to 1 MHz | tt | 100 | 30.2 | uVrms | extracted, .noise |
| Settling to 1 mV after a 3 V pin step | both ways, every corner | 1 | 0.409 (ss_cold) | us | extracted |
| Settling to 1 mV after a 0 to 5.0 V pin step | both ways, every corner | 1 | 0.978 (tt) | us | extracted |
| Wake-up to 2 mV of final | PIN 0, 0.45, 2.325, 4.2 and 5.0 V, every corner | 5 | 1.099 (ss_cold) | us | extracted |
| Wake-up to 2 mV of final | ss_cold with AVDD 5.5 V | 5 | 0.904 | us | extracted |
| Kick-back acquisition from 0 V to 1 mV | PIN 2.325, 4.2 and 5.0 V, every corner | 250 | 92.0 (tt, 2.325 V) | ns | extracted |
| Kick-back peak of OUT above PIN / 3 | PIN 2.325, 4.2 and 5.0 V, every corner | 100 | 94.7 (ff_hot, 4.2 V) | mV | extracted |
| AVDD rejection at 1 MHz | PIN 0.45, 2.325 and 4.2 V, every corner | at least 30 | 46.1 (ss_cold, 0.45 V) | dB | extracted |
| AVDD rejection, 1 kHz to 100 MHz | PIN 0.45, 2.325 and 4.2 V, every corner | at least 20 | 20.5 (ff_hot, 4.2 V) | dB | extracted |
| Largest voltage across a MIM capacitor | ff_hot, AVDD 5.5 V, PIN 5.0 V, ramp, power-down, wake-up, kick-back, steps | 5.0 | 1.73 | V | extracted |
| Input pair's n-well above the pair's sources | the same transient | at least -0.3 | -0.096 | V | extracted |
| Power-down current, both supplies | ff_hot | 0.5 | 0.0034 | uA | extracted |
| Active power, both supplies, pin excluded | tt | 0.6 | 0.484 | mW | extracted |
| Active power, both supplies, pin excluded | ss_cold and ff_hot, printed only |  | 0.279 and 0.822 | mW | extracted |
| Tracking error after ready, whole circuit with the sequencer | every corner | 8 | 0.654 (ss_cold) | mV | extracted |
| Time from OUT within 2 mV to ready | PIN 4.2 V, every corner | at least 0 | 0.516 (ss_cold) | us | extracted |
| Time from OUT within 2 mV to ready | PIN 0.45 V, ss_cold, 1.5 us less the wake-up |  | 0.40 | us | extracted |
| Buffer phase margin, 2 pF or the ADC's switch open, PIN 0 to 5.0 V | every corner | at least 45 | 48.0 (ss_cold) | deg | extracted blocks |
| Bias current after release and supply ramp, over intended | every corner | 0.9 to 1.1 | 0.99989 (tt) |  | extracted blocks |
| Model wake-up against the transistors, worst of three pins | every corner | 10 | 7.43 (ss_cold) | % | model and extracted |
| Sequencer testbench failures | Icarus | 0 | 0 |  | logic |
| Unknown outputs after reset | Icarus | 0 | 0 |  | logic |
| Flow violations (routing, DRC, antenna) | sky130hd | 0 | 0 |  | flow |
| Setup slack at 10 MHz, 5 % derate | slow and two fast corners | at least 0 | 77.76 | ns | flow |
| Hold slack, 5 % derate | slow and two fast corners | at least 0 | 0.173 | ns | flow |

Each drawn block and the macro also pass DRC and LVS in their own configurations, and the macro's LEF abstract passes signoff's check against its layout. Each holds one row of its own in the same run:

| Block | Row | Limit | Worst | Unit |
|---|---|---|---|---|
| Core | tap error against PIN / 3 with the buffer's input on it, 3 sigma | -3.5 to 3.5 | 2.93 (ff_hot, 4.2 V) | mV |
| Buffer | input offset in unity gain with an ideal 5 uA reference, 3 sigma | -4.8 to 4.8 | 3.95 (ss_cold, 1.4 V input) | mV |
| Bias | start-up current over intended, with the core's level shifter from its schematic | 0.9 to 1.1 | 0.99989 (tt) | |
| Macro | tracking error of the whole circuit with the sequencer | 8 | 0.654 (ss_cold) | mV |

The shortest testbench of each block was also run outside CI at seven crossings of the operating ranges that no corner holds, such as fast and hot at the low supplies (`make crossings` on commit 0c673dc, extracted macro and blocks, `doc/crossings.md`). Every row held there except four. The full-range settling's falling step to 0 V takes 1.40 us at ff with 85 C, 5.5 V and high passives, and 1.25 us at ss with 85 C and 4.5 V. The lowest AVDD rejection over the band is 19.9 dB at ff with 85 C and both supplies low. The buffer's phase margin falls below 45 degrees at ss with -40 C and at ff with 85 C, each with both supplies and the passives low. The stability testbench reads above 45 degrees there: its series voltage injection leaves out how the input pair's gate loads OUT at the break, which near the unity-gain frequency makes it read high, as double injection at the same break shows. The worst wake-up there was 1.10 us and the worst kick-back 156 ns and 99.8 mV.

## Error budget

The output error's budget at 1.4 V out, as the design was planned, is set beside what the sign-off runs measure. The random terms add as a root sum of squares, and the systematic terms add to them.

| Term | Budget, mV | Measured, mV |
|---|---|---|
| Divider ratio mismatch (unit sigma 0.13 %) and the foot switch, 3 sigma | 2.2 and 0.9 | 2.93, the core's tap error at ff_hot and 4.2 V, 3 sigma |
| Buffer offset, 3 sigma | 4.2 | 3.95, the buffer's row at ss_cold |
| Buffer gain and systematic offset | 0.5 | 0.10 to 0.44, the settle testbench's error at a 2.325 V pin at the three corners, no mismatch |
| Leakage into the tap at ff_hot | 0.1 | not measured on its own |
| Strap resistance of the divider's legs, 52 ohm on leg A and 28 ohm on leg B | 0.03 | not measured on its own |
| Total against 8 | 6.2 | 4.48, the output error at ss_cold and 4.2 V, 3 sigma |

The strap term comes from a hand calculation with the PDK's sheet and via resistances, with PIN, TAP and FOOT all on the bottom heads of the row, so that no rail carries string current.

## Curves

Each curve was made by `make datasheet` (`doc/make_plots.py`), which runs the sign-off testbenches through `signoff sim` on the extracted macro and writes the commit into each picture. The curves here are from commit 67af05a, the commit of the CI run above.

![Wake-up at three corners with READY](plots/wake.png)

![Settling after a 3 V pin step](plots/settle.png)

![Output noise density](plots/noise.png)

In this curve (extracted macro, commit 67af05a) the density flattens at about 30 nV/rtHz above 100 kHz, where the divider's thermal noise and the buffer's white noise remain. The buffer's flicker noise dominates below about 6 kHz. Every nfet_g5v0d10v5 that is on in triode is given tnoimod = 0 in the noise testbench, because the PDK's tnoimod = 1 gives such a device NaN channel noise, which ngspice leaves out of the total.

![Output error over the input range](plots/error.png)

The band is the mean plus and minus 3 sigma of 30 fixed-seed mismatch samples at each level. The error grows with the pin voltage, because the divider's ratio mismatch scales with the signal while the buffer's offset does not.

![The drawn core](scaler_core.png)

The core's picture, like the macro's above, is rendered by `layout/plot_layout.py` from the GDS of commit 67af05a.

## Behavioural model

`model/scaler_model.sv` is a real-number SystemVerilog model of the analog path, for system simulations that are too long for transistors. It runs on a fixed time step in Icarus Verilog (`iverilog -g2012`).

| Port | Type | Function |
|---|---|---|
| pin_v | input real | pin voltage in V |
| enable | input logic | ENABLE |
| out_v | output real | OUT in V |

OUT moves towards its target PIN (1 + gain error) / 3 + offset. After enable rises it is held at 0 V for START_NS. It then rises at the output stage's own rate, WAKE_SLEW_V_PER_US, to a peak of WAKE_LOW_PEAK_V + WAKE_PEAK_V_PER_V times the target, at most WAKE_PEAK_V, and falls back towards the target. From there it slews at the rising or falling slew rate while the error is larger than the slew rate times the tail's time constant, and then decays exponentially. After a release the tail is WAKE_TAU_NS until the pin moves by 10 mV, and after a pin step it is TAU_RISE_NS or TAU_FALL_NS. Where the large-signal move hands over to the tail, the input pair kicks the tap by WAKE_KICK_MV, scaled by the head start's peak against the fit pin's, and the kick recovers with TAP_TAU_NS. At a low pin the head start carries OUT to twice its target or more before the output PMOS's gate has come down from AVDD. The model then sinks OUT to 0 V at the falling slew rate until PGATE_RELEASE_NS after enable, and rises again with a head start that ends WAKE_OVERSHOOT_MV above the target. The factor of two is a rule, not a fitted value: the head start peaks at 1.5 times its target at the 1.2 V fit pin and at 2.5 to 3.2 times at 0.45 V. White noise passes the output pole, so its rms does not depend on the time step, and flicker noise is a sum of nine first-order processes from 100 Hz to 1 MHz whose density falls as 1/f from FLICKER_NV_PER_RTHZ_1KHZ. OUT falls to 0 V within one step when enable falls. Each parameter can be overridden by a plusarg of the same name in lower case (for example `+start_ns=559.9`).

The model's testbench derives these parameters at each corner from simulations of the extracted macro waking at a pin of 2.325 V (and of 1.2 V for the peak's slope), of pin steps, of two operating points and of .noise. PGATE_RELEASE_NS is the start of the PMOS diode pair plus the time that pgate takes to come down at the 2.325 V pin, both read from the buffer's nets, which the macro's extraction keeps by name. It then runs the model in Icarus with the wake-up testbench's stimulus at pins of 0.45, 2.325 and 4.2 V and compares its wake-up time with that of the transistors. The module's defaults are the tt column. Set both noise densities to 0 when you compare the model with a transistor transient, which has no noise.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| GAIN_ERROR_PCT | 0.030 | 0.036 | 0.035 | % |
| OFFSET_MV | -0.133 | 0.161 | -0.071 | mV |
| START_NS | 505.2 | 586.5 | 438.9 | ns |
| WAKE_SLEW_V_PER_US | 13.97 | 5.86 | 28.62 | V/us |
| WAKE_PEAK_V | 0.867 | 0.829 | 0.916 | V |
| WAKE_LOW_PEAK_V | 0.358 | 0.298 | 0.409 | V |
| WAKE_PEAK_V_PER_V | 0.656 | 0.685 | 0.655 | V/V |
| WAKE_TAU_NS | 20.2 | 26.5 | 11.6 | ns |
| WAKE_KICK_MV | 61.4 | 38.8 | 89.7 | mV |
| PGATE_RELEASE_NS | 659.5 | 869.7 | 537.8 | ns |
| WAKE_OVERSHOOT_MV | 91.6 | 53.3 | 141.1 | mV |
| TAP_TAU_NS | 43.7 | 57.4 | 34.1 | ns |
| SLEW_RISE_V_PER_US | 9.89 | 5.79 | 16.35 | V/us |
| SLEW_FALL_V_PER_US | 9.55 | 5.78 | 15.12 | V/us |
| TAU_RISE_NS | 28.5 | 27.8 | 28.8 | ns |
| TAU_FALL_NS | 34.4 | 35.9 | 30.5 | ns |
| NOISE_NV_PER_RTHZ (white) | 29.1 | 27.0 | 29.9 | nV/rtHz |
| FLICKER_NV_PER_RTHZ_1KHZ | 87.9 | 81.4 | 94.5 | nV/rtHz |

| Wake-up, model against transistors (extracted macro, CI run of commit 67af05a) | tt | ss_cold | ff_hot |
|---|---|---|---|
| PIN 0.45 V, us | 0.788 / 0.818 (-3.7 %) | 1.017 / 1.099 (-7.4 %) | 0.644 / 0.648 (-0.8 %) |
| PIN 2.325 V, us | 0.723 / 0.721 (+0.3 %) | 0.899 / 0.890 (+1.1 %) | 0.604 / 0.609 (-0.9 %) |
| PIN 4.2 V, us | 0.776 / 0.776 (+0.1 %) | 1.004 / 0.984 (+2.1 %) | 0.634 / 0.638 (-0.7 %) |
| model_agreement, worst pin | 3.66 % | 7.43 % | 0.89 % |

| Settling to 1 mV, model against transistors, us (extracted macro, CI run of commit 67af05a) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.45 to 3.45 V | 0.235 / 0.307 (-23.4 %) | 0.287 / 0.328 (-12.6 %) | 0.213 / 0.247 (-13.8 %) |
| 3.45 to 0.45 V | 0.272 / 0.318 (-14.4 %) | 0.330 / 0.403 (-18.2 %) | 0.226 / 0.250 (-9.5 %) |
| 1.2 to 4.2 V | 0.235 / 0.309 (-23.9 %) | 0.287 / 0.333 (-13.8 %) | 0.213 / 0.249 (-14.3 %) |
| 4.2 to 1.2 V | 0.272 / 0.317 (-14.3 %) | 0.331 / 0.409 (-19.0 %) | 0.226 / 0.250 (-9.6 %) |

The model wakes within 7.4 % of the transistors at every corner at pins of 0.45 to 4.2 V. At a pin of 0 V it wakes later than the transistors by more than 10 %, and it fails the agreement there. It settles the pin steps 10 to 24 % sooner than the transistors, because it takes its target straight from PIN and leaves out the divider's tap pole, so do not use it to judge settling margins.

A fault in the buffer moves the model's figures as it moves the circuit. With the tail current source drawn with one unit instead of seven, the rising slew at tt falls from 9.89 to 1.40 V/us and TAU_RISE_NS rises from 28.5 to 78.8 ns, and the wake-up at the fit pin becomes so slow (1453 ns) that no wake-up tail fits, so the model testbench stops with an error (`make model-fault` on commit 67af05a).

## Sequencer

`rtl/scaler_sequencer.sv` has one parameter, WAKE_CYCLES, 15 by default. It is checked by a self-checking testbench that drives it and the model through a fixed-seed sequence of power_down pulses, short pulses during the count, pulses while ready is high and resets, and by a reset test that holds reset_n low from time 0 and fails on any unknown output, or on enable or ready high during reset. It goes through the PDK's stock OpenROAD flow on sky130hd at 10 MHz, timed at a slow and two fast corners with a 5 % derate.

| Result | Value |
|---|---|
| Worst setup slack, slow (ss, -40 C, 1.60 V), fast (ff, -40 C, 1.95 V) and fast hot (ff, 100 C, 1.95 V) | 77.76, 79.34 and 79.34 ns |
| Worst hold slack, slow, fast and fast hot | 0.273, 0.179 and 0.173 ns |
| Routing DRC, final DRC and antenna violations | 0, 0 and 0 |

The figures come from `flow/run_flow.py` in the CI run of commit 67af05a. The slow Liberty is at 1.60 V and the fast at 1.95 V, the nearest that the PDK provides to the ends of the logic supply. Setup is worst at ss and -40 C, and hold at ff and 100 C.

## Known limitations

- The full-range settling row is met at the three corners, but at two crossings of the operating ranges outside CI the falling step to 0 V takes 1.40 and 1.25 us. Near ground the output NMOS is in triode and OUT creeps to its final value, 1 to 3 mV above VSS.
- The lowest AVDD rejection over the band is 20.5 dB at ff_hot against the 20 dB limit, and 19.9 dB at the crossing of ff, 85 C and both supplies low.
- The bias current moves by -34 % at ss_cold and +50 % at ff_hot against tt.
- The longest wake-up over the crossings, 1.10 us at ss and 85 C, comes 0.40 us before ready at the default 1.5 us, less than the 0.5 us margin that the sequencer's count was chosen for. So does the wake-up of 1.099 us at ss_cold with a pin of 0.45 V, which also leaves 0.40 us (extracted macro, CI run of commit 67af05a).
- At two crossings of the operating ranges outside CI, ss with -40 C and ff with 85 C, each with both supplies and the passives low, the buffer's phase margin falls below 45 degrees.
- VDD must be up whenever AVDD is. With VDD absent the level shifter has no defined state, so the macro can draw far more than leakage from AVDD and may enable the buffer.
- The output PMOS delivered 0.82 mA into a kick-back at ff_hot on the schematic buffer, below the 1 mA design target, although the kick-back rows are met there on the extracted macro.
- A supply ramp faster than about 10 us with the macro enabled forward-biases the input pair's source junctions against its filtered n-well. Keep the macro in power-down while AVDD ramps.
- The noise figures come from .noise at the typical corner. ngspice has no noise in transient analysis.
- The quiescent current of the output stage is known from the schematic only, because the extraction renumbers the buffer's devices.
- The planted fault that removes the series device of the bias start-up branch is not caught, because the sense node held by ENABLE5_B keeps the start-up device off by itself. Both guards stay in the design.
