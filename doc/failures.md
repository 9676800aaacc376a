# Design failures

Each entry is a failure met while the circuit, its layout and its testbenches were designed, with its cause and its fix. The figures come from single-corner runs of the testbenches and of block-level decks on the schematic, made with `signoff sim` during design.

## Circuits

| Failure | Cause | Fix |
|---|---|---|
| Buffer phase margin of 61.5 degrees at ff_hot with the divider on INP, 54.8 degrees with the reference 30 % low | The 2.6 kOhm nulling resistor left the zero too far above the output pole | XRZERO lengthened to l = 12 um (about 3.1 kOhm), which gives 73.5 to 75 degrees at every corner |
| Buffer slew rate of 4.1 V/us at ss_cold against the plan's 5 V/us | The bias gives 3.34 uA there (33 % low), and the 3.2 pF Miller capacitor is needed to keep the unity-gain frequency under 12 MHz at ff_hot, where the bias gives 7.5 uA | A 3.0 pF capacitor reached 12.1 MHz at ff_hot, and a ninth class-A output unit only 4.3 V/us. The class-AB stage's seven-unit tail gives 6.27 V/us rising and 6.11 V/us falling at ss_cold (slew fits of the model bench, extracted core, commit f420290) |
| Reference current of -34 % at ss_cold and +48 % at ff_hot against the plan's +-30 % | A constant-gm current goes with 1/(mu R^2), so the low resistor corner, ff and 85 C add up | Open |
| Weak pull-up of the start-up sense node as one pfet_g5v0d10v5 of l = 50 or 100 um gave "could not find a valid modelname" | The PDK bins the 5 V devices only up to l = 20 um | Six devices of w = 0.42 um and l = 20 um in series |
| Quiescent output current of 12.1 times IREF against the design ratio of 6 (class-AB stage, tt) | XMSTACK_P1 was a sixth of XMSOURCE, but drain-induced barrier lowering at the 4 V drain of XMSOURCE makes it carry about 70 % more than its diode | XMSTACK_P1 is seven fingers against XMSOURCE's twelve. The ratio is 5.98, 5.33 and 6.61 at tt, ss_cold and ff_hot (`make quiescent`, schematic) |
| The floating control's sink took 0.19 uA more than its source at tt and 0.35 uA more at ff_hot, 1.1 and 1.7 mV of offset | Their drain voltages differed from their references', and at ff_hot the source sits at 0.76 V, in the knee of its curve | XMSHIFT_P and XMSHIFT_N hold each reference's drain at the level of the device it sets. The difference at ff_hot is now 4 nA |
| After wake-up OUT sat 28 mV low and oscillated | The PMOS pair's feed, mirrored from the shifted reference, had a zero-current state | The feed is a cascoded copy of the NMOS diode pair |
| Output noise of 44.9 nV/rtHz at tt | Flicker noise of the w = 4, l = 4 NMOS control sink and its reference | Both are w = 8, l = 8 in two fingers, which gives 40.7 nV/rtHz (noise bench, schematic buffer) |
| OUT overshot by 0.63 to 1.29 V during a kick-back from 0 V at ss_cold, worse than the class-A stage's 0.61 V (kickback bench, schematic buffer) | The dip of OUT drags first_stage down, and XMCONTROL_N pulls pgate down with it. Only the 4.6 uA source lifts pgate again, so the PMOS keeps driving after OUT is back. Three attempts failed: twice the control current (0.55 to 1.09 V), a longer and narrower XMCONTROL_N (0.37 to 0.79 V), and a pull-up on pgate switched by a copy of the sink, which latched with OUT at 0 V | A 2 pF MIM capacitor from pgate to first_stage makes pgate follow first_stage both ways, and XRZERO is shortened from l = 12 to l = 3 um so that first_stage follows OUT within a few ns. The peak falls to 44 to 78 mV and the acquisition to 76 to 224 ns over the three corners and pins, with 57 to 61 degrees of phase margin (signoff sim of the kickback and stability benches at the three corners on commit 9c5dab8, extracted core and schematic buffer) |
| The falling full-range step from 5.0 to 0 V settled in 1.01 to 1.04 us at tt and ff_hot | Near ground the sink is in triode and the loop's gain is small, so OUT creeps to its final value at a rate set by the first stage's transconductance over the Miller capacitor | The tail has seven units instead of five (35 uA at tt), which gives 0.78 to 0.98 us (signoff sim of the settle bench on commit 9c5dab8). A narrower XMCONTROL_P, which lowers the PMOS's idle current at the bottom, gave 0.44 us but moved the offset to -11 mV at ff_hot, and twice the control current gave -23 mV there, so neither was kept |
| AVDD ripple reached OUT attenuated by only about 3 dB near 10 to 20 MHz and by 26.5 dB at 1 MHz at ss_cold, and the coupling capacitor carried 5.5 V in power-down (supply and stress testbenches, schematic buffer) | The coupling capacitor held pgate to first_stage, which is referenced to VSS, and the power-down clamps put pgate at AVDD and first_stage at VSS | The capacitor's far plate is tied to AVDD through about 4 kOhm, and the pair's n-well is filtered from AVDD. Rejection is 48.5 to 48.7 dB at 1 MHz and at least 23.0 dB from 1 kHz to 100 MHz over the corners, and the capacitor carries at most 1.15 V (trial decks of the supply and stress testbenches on the schematic buffer of commit 95d3d95) |
| With the far plate tied straight to AVDD, the phase margin fell to 41.6 degrees at ss_cold, and the kick-back took 342 ns with a 148 mV peak | pgate was pinned to AVDD, so a kick-back dip reached the PMOS only through its own gate-drain capacitance | A resistor of about 4 kOhm lets the plate follow a dip for a few nanoseconds. The peak is steep in that value: at 2.7 pF it went from 54 mV at about 4 kOhm to 122 mV at about 5 kOhm at ss_cold |
| A kick device from the far plate to first_stage, meant to pull pgate down harder, raised the peak at ss_cold to 127 to 137 mV against 118 mV without it | The overshoot came from pgate's slow return, not from too little pull-down | The device was dropped |
| A well capacitor from an nfet_g5v0d10v5 let a 1 V pin step kick the well by 0.37 V, and the full-range step settled in 1.46 us at tt | With its gate at 5 V and the rest at 0 V, the PDK's model gives that device only about 10 fF at any area | The capacitor is a pfet_g5v0d10v5 with its gate at VSS, about 1.15 pF for each 20 by 20 um |
| The full-range step settled in 1.02 to 1.05 us at tt with the filtered well, for well resistors of 50 to 500 kOhm | The well's slow recovery added a tail, and the PMOS's idle current near ground slowed the creep | The PMOS side of the floating control is half as wide, which gives 0.96 us at tt. Twice the control widths gave 1.08 us |
| A 3.2 pF coupling capacitor woke in 1.02 us at ss_cold, leaving less than 0.5 us before ready, and 2.2 pF raised the kick-back peak at ff_hot to 112 to 122 mV | pgate starts at AVDD with the far plate, and the larger capacitor slows its release | 2.7 pF, which wakes in 0.99 us at ss_cold |

## Testbenches

| Failure | Cause | Fix |
|---|---|---|
| Measures with thresholds such as {vdd/2} stopped the run | Deck parameters are not vectors in the control section | Thresholds are taken from node voltages, for example v(vlogic)[0], and passed to meas as $&name |
| A 0/1 flag printed a current, and a file named 1 appeared in the run folder | `>` and `>=` in a control-section let are output redirection | Comparisons use gt, ge and lt |
| meas found nothing in the noise plots | ngspice's meas works only on tran, dc, sp and ac plots | The density is read at point 80 of a sweep of 20 points a decade from 1 Hz, which the testbench prints as 10 kHz |
| altermod of the foot switch's model failed with "no such device or model name" | Under the compatibility mode of the PDK, the 5 V NMOS is binned by finger width, so the switch (72 um in 8 fingers) uses bin 21, not the bin of its total width | The noise testbench altered xdut.xcore.xmsw:nhv_model.21. It now reads each device's bin from the operating point, as below |
| The stability testbench read the reference current from one transient point and got 1.97 to 4.1 uA at ss_cold against 3.34 uA from the operating point | Ringing of the trapezoidal method in branch currents | The current is averaged over the last microsecond, which agrees with the operating point |
| The stability testbench lost its result vectors after the first AC sweep | They were created in the transient's plot | They are created after `setplot const` |
| The start-up testbench voided the run when a planted fault stopped the bias | A "when" measure that other lines used found nothing | The start-up delay is a trig and targ measure that no other line uses |
| A broken start-up branch gave a plausible 1.04 uA from the operating point | A failed operating point falls back to a transient one, which settled in a wrong state | The testbench prints op_intended_state (IREF above 1 uA, VN above 0.6 V, sense node below 0.3 V) next to the current |
| alterparam of the start-up testbench's request level to {vdd} stopped the run with "Undefined parameter" | A parameter set by alterparam cannot refer to the corner's vdd after reset | The request source is written as {vdd*request_start}, and alterparam sets request_start to 0 or 1 |
| The first sign-off run refused the start-up testbench because it never used {vdd} | The bias has no 1.8 V supply, and the testbench drove ENABLE5 and ENABLE5_B from 5 V sources | The testbench raises ENABLE through the kit buffer and the core's level shifter, as in use |
| The noise total left out XMSTART_EN of the bias and XMN4 of the level shifter without a message, and the altermod of xdut.xcore.xmsw would find nothing once the core is extracted, which voids the run | The kit's nfet_g5v0d10v5 uses tnoimod = 1, which gives NaN channel noise to a device on in triode, and ngspice drops a NaN contribution from onoise_total. The extraction renumbers the core's devices | After op the noise testbench writes the MOS operating points to a file, and its script gives tnoimod = 0 to the model of every nfet_g5v0d10v5 that is on in triode, in either direction. The testbench prints nan_contributions, which the row noise_nan_contributions holds at 0, and prints the density and total only with no NaN and from the running state (bias within 30 % of 5 uA, ENABLE5 above 90 % of AVDD, OUT within 5 mV of TAP). At tt the script finds XMSW, XMN1, XMN4, XMSTART_EN and XMSENSE, and with the core's devices renamed X0 to X27 it finds the same five. The figures stay at 39.02 nV/rtHz and 30.415 uVrms, with no NaN contribution where there were two |
| A settle step whose output never moved gave the testbench's own log a passing settle_us, the time of the step before | A failed meas inside a loop keeps the value of the previous pass, and the dead step's negative time was then passed over as not the worst | The settle and stability loops clear each result with unlet before its measure and print the figure only when every step or level was measured. The stand-in case dead_second_step, whose output holds still from 9 to 12 us, gives no settle value, and the testbench tests check that the deck printed none |
| The supply currents of the power-down transient alternated from point to point at ff_hot, 17 uA peak to peak on AVDD over the averaging window | Ringing of the trapezoidal method, around the right average | The powerdown testbench integrates with method=gear. The AVDD current then spans 37 pA over the window, and powerdown_current at ff_hot moves from 0.0018882 to 0.0018959 uA |
| The planted fault startup_without_enable, which removes the start-up branch's series device on ENABLE5, was not caught by powerdown_current (0.0025 uA at ff_hot with the fault, 0.0019 uA without) | The sense node held low by ENABLE5_B keeps the start-up device off in power-down by itself, so the two guards cover for each other | Both guards stay in the design, and the fault stays listed as a miss. The fault pullup_on_enable gates the sense pull-up chain with ENABLE5 instead of ENABLE5_B, and bias_startup catches it at every corner, where the reference never leaves its zero state (current ratio about 2e-6) |
| A compound if in the new testbenches was always false, with the message "vector enable5_vgt0.9 is not available" | ngspice's if joined the tokens of the comparison | Each flag is computed with let and tested as `if flag eq 1` |
| Measures that may rightly find nothing voided the run (the wake-up at a pin of 0 V, which never leaves the 2 mV band, and an acquisition whose capacitor starts within 1 mV of its end value) | signoff voids a run whose failed measure is used again | The value is preset before the measure, and the bench lists the measure in may_fail. The wake testbench counts a pin of 0 V as awake at the release only if OUT then follows a probe step of the pin |
| The falling full-range step settled in 1.31 us with a 3 us hold against 1.53 us with 5 us (class-A buffer, tt) | OUT still crept towards its value near ground after 3 us, so the final value was taken too early | The full-range steps are held 5 us |
| A stand-in's dead window hid a dead output in the settle cases | The window ended on the last point of the transient, where the drive resumed | The window runs past the end, and a full-range step must end within 20 mV of a third of the pin |
| The model testbench stopped on the new wake and settle testbenches ("expected one line 'VSOURCE SOURCE 0 level'") | The wake testbench now runs five pins from one list, and the settle testbench has a second transient for the dwell case | The model testbench narrows the wake testbench's list of pins to one, and writes its record after the settle testbench's first transient |
| A stand-in core with a behavioural tap source let the settle testbench time a dead step that ended 1 V off | The behavioural source moved the time steps, and the 3 V steps were not checked against a third of the pin | The stand-in keeps its linear source and adds the new terms through a second one, and every step of the settle testbench must end within 20 mV of a third of the pin |
| `if (iref_ua lt 2) or ...` in the stability testbench voided the run | ngspice read the comparison inside the parentheses as a vector named iref_ualt2 | The comparison uses `<`, as the earlier testbench did |

## Model

| Failure | Cause | Fix |
|---|---|---|
| The model woke 13.4 % late against the transistors at ss_cold (2.7 % at tt, 0.2 % at ff_hot; signoff sim of the model bench on the extracted core, during design) | start_ns was the intercept of a slew line through 20 % and 80 % of final. Power-down clamps both the first stage and OUT to VSS, so the Miller capacitor starts discharged and OUT first rises at the output stage's own rate, up to 60 to 70 % of 1.4 V, before it slews at the Miller rate. The line mixed the two parts | The start-up's slew line is taken over 75 to 95 % of final, the Miller-limited part. The agreement is now 4.45, 5.23 and 0.18 % at tt, ss_cold and ff_hot (extracted core, CI run of commit d8c0682) |
| A time constant fitted to the log of a step's tail broke on the overshoot, and the rise tail alone gave -14 % at ff_hot (signoff sim of the model bench on the extracted core, during design) | The fall's 20 mV crossing lies inside the slew at tt, and at ff_hot the fall tail is set by the tap's recovery through the divider and the tap capacitor | tau_ns is the time constant of the model's own tail that enters the 2 mV band when the transistor step does, and the longer of rise and fall is kept |
| The settle record ended at exactly 21 us, but 18 us plus 3 us rounds to just above that, so the model testbench refused the last step | Floating-point rounding | A record that ends within 1 ps of a step's end is taken as reaching it |
| The model's noise density at 10 kHz first came out 34 % low in its test | The least-squares weights were taken from the noisy points themselves, which biases the fit low | The weights come from an unweighted first fit |
| The model's noise run took 3 min 17 s for 2 million steps | The decay factors of the flicker processes were recomputed with $exp at every step | They are computed once |
| On the class-AB buffer the model woke 11.1 % late at a 0.45 V pin at tt and 15.0 % at ff_hot (signoff sim of the model bench on commit 9c5dab8, extracted core) | The class-AB stage wakes with a head start whose peak falls with the pin, because the input pair turns first_stage round once OUT passes TAP, while the model had one fixed peak | The peak follows a line in the target below the 2.325 V fit pin, fitted from a second start-up run at a pin of 1.2 V, and the wake-up has its own tail, WAKE_TAU_NS |
| The model still woke 11.36 % late at ff_hot, and 6.4 % late at its own fit pin (model bench on commit f420290) | The wake-up tail was fitted analytically without the tap's kick, which the model then added on top | The tail is fitted by running the model itself in Icarus with the kick on, at both start-up pins, and the mean of the two fits is kept. model_agreement is 4.50, 0.64 and 2.35 % at tt, ss_cold and ff_hot (model bench on commit 1e88a68) |
| The tail fit at a 1.2 V pin found no tail from 1 to 200 ns at ff_hot | Below a few model steps the kick alone keeps OUT out of the band, so the wake-up no longer shortens with the tail | The search starts at 3 ns |
| On the output stage with the AVDD-referenced coupling capacitor, the model woke 15.4 % early at a 0.45 V pin at tt, 23.1 % at ss_cold and 8.4 % at ff_hot, while the pins of 2.325 and 4.2 V stayed within 1.2 % (model bench on commit 2828b01, extracted core) | At a low pin the head start carries OUT past the tap before XMCONTROL_N has brought pgate down, and the first stage, turned high, starves that device. The output PMOS then waits for the PMOS diode pair and for XMCONTROL_P to pull pgate from AVDD through the coupling capacitor, and the sink takes OUT to about 0 V meanwhile (0.615, 0.836 and 0.48 us after release at tt, ss_cold and ff_hot). The model knew no such wait | Where the head start peaks at twice its target or more, the model sinks OUT to ground until pgate's release. That boundary is a rule and not fitted: the peak line gives 1.5 times the target at the 1.2 V fit pin and 2.5 to 3.2 times at 0.45 V. The release is measured at the fit pin as the start of the PMOS diode pair (10 % of its swing) plus pgate's descent there, from the start of the NMOS diode pair to 90 % of pgate's swing (600, 792 and 491 ns) |
| With the wait in place the model still woke 8.5 % early at a 0.45 V pin at tt (model bench on commit 2828b01 with the change) | The tap's kick had fired in the first head start and died away before the PMOS rose | The kick is fired again at pgate's release. model_agreement was then 2.41, 1.36 and 6.89 % at tt, ss_cold and ff_hot |
| The model woke 6.9 % late at a 0.45 V pin at ff_hot | The rise after pgate's release took the fit pin's whole kick of 83 mV, where the transistors' tap rose by 28 mV. The kick follows the swing of OUT's fast rise (about 70 to 100 mV a volt at tt and ff_hot), because the input pair's tail follows OUT and couples through the gate capacitance onto the tap | The rise after the release is a head start with the fit pin's overshoot above its target, and a head start's kick scales with its peak against the fit pin's. model_agreement is 2.53, 5.38 and 2.13 % at tt, ss_cold and ff_hot (model bench on commit 3c98328). At ss_cold the measured release is about 40 ns earlier than the transistors' |
| On the extracted macro the worst AVDD rejection fell to 19.1 to 19.2 dB at ff_hot, and the full-range settling at tt rose to 0.99 to 1.001 us, against 23.0 dB and 0.96 us with the schematic buffer (supply and settle benches, extracted buffer) | About 50 fF from the coupling capacitor's bottom plate, then the coupling node, to ground and the well, and 20 fF from pgate to OUT and VSS; first_stage, well and tail parasitics for the settling | The coupling capacitor's plates are swapped, so pgate is the bottom plate over a metal2 shield tied to AVDD and the coupling node the top plate, and XRZERO is shortened from l = 5.3 to 3.5 um. Rejection is 21.2, 21.8 and 20.5 dB and the full-range settling 0.978, 0.796 and 0.939 us at tt, ss_cold and ff_hot, with kick-back peaks of 70 to 95 mV (signoff sim at each corner on the drawn buffer). Not kept: a larger or smaller XCCOUPLE (18.9 to 19.4 dB, or peaks up to 136 mV), XRCOUPLE at l = 10 to 13 (20.0 to 20.5 dB, but peaks of 106 to 115 mV at ff_hot), and XRZERO alone (19.0 dB at ff_hot) |
| With the swapped plates and the first shield the rejection at ff_hot was still 19.3, then 20.1 dB | pgate saw 16 fF to VSS and 12 fF to the well through holes in the shield, then 9 fF through the well buses | The shield was extended and the well buses stop short of the capacitor |

## Logic

| Failure | Cause | Fix |
|---|---|---|
| The planted sequencer ready_late raised ready early once WAKE_CYCLES fell to 15 | Its comparison with WAKE_CYCLES + 1 = 16 wrapped to 0 in a 4-bit counter | The patch widens its counter by one bit and keeps the slip |
| The logic tests' known-answer case with 3.0 mV left at ready gave no settle failure once the model had its own wake-up tail | The test's model settings pinned the step tails only, so the model woke with its default WAKE_TAU_NS | The test sets WAKE_TAU_NS to the same time constant as the step tails |

## Layout

| Failure | Cause | Fix |
|---|---|---|
| Every device of the first script landed on top of the others at the cell origin | The PDK's Magic generators draw at the origin whatever the box is | Each device is drawn into a scratch cell, placed at its point and flattened into the core |
| Magic crashed in a later drc check of the same session | The scratch cell had been deleted with cellname delete | The scratch cell is emptied instead of deleted |
| A rebuild would have painted the new core over the old one | Magic reads a scaler_core.mag left in the build folder when the script loads the cell | The script deletes the old views before it loads the cell, and a Tcl error in the script exits non-zero |
| Two 5 V NMOS of the level shifter on one shared guard-ring side broke hvntm.2 | Their n-tip implants sat 0.68 um apart against the 0.7 um rule | Neighbouring rings overlap at a pitch of 2.17 um instead of sharing a side |
| The first bias build stopped on a Tcl error | The shared rectangle procedure does not evaluate expressions | That rectangle is built with paint_box |
| Two dummy PMOS of the bias had floating gates in LVS | With botc 0 the PDK's MOS generator draws the device lower than its origin and shrinks its ring, so the ring straps and dummy ties missed | The bias script lifts each device by that shift and straps the ring where it is drawn |
| A metal4 stub from the tap capacitor's top plate to the core's right edge shorted TAP to FOOT | The PDK's MIM generator always draws the bottom plate's contact strip on metal4 along its right side | The stub leaves under the capacitor's bottom edge |
| Strapping the foot switch's ring fully on every side failed DRC at the corners (ct.2, mcon.2, m1.1, m1.2) | The contact strips met at the corners, and the gate crosses the ring | Top and bottom fully, left over 80 % and right over 60 % |
| Strapping the level shifter's rings shorted ENABLE to VSS | The tracks merged with the tall NMOS rings' tops, and the latch_p track touched the PMOS rings | The tracks moved up 0.15 to 0.58 um, and the PMOS row and AVDD line 0.8 um, which makes the shifter 14.8 um tall |
| The buffer's shared diffusions failed licon.14, poly.4 and li.3 | The PDK's generator re-centres a finger that has only its top or only its bottom gate contact | Every finger has both gate contacts, and the connections are chosen in metal |
| One tap ring around each two-row block of the buffer left the middle of each row more than 15 um from a tap (LU.2, LU.3) | The ring was too far from the inner devices | One ring per row, the two rings sharing a side |
| The buffer's first extraction had the well shorted to VSS, control_n shorted to pgate, a misplaced label and a via3 beyond its track | A via2 pad on a gate jog, and a via2 array's pad that touched a neighbouring stub | Device stubs use a single via2, and the faults were found from the device list and Magic's net selection |
| With the input pair's end dummies on the tail, the kick-back peak at tt and a 5.0 V pin rose from 55 to 110 mV on the extracted buffer, although LVS passed (kickback bench at tt) | The dummies' gate capacitance and end-strip junctions loaded the tail | The dummies are tied to the well and off (76 mV), and narrower drain buses brought it to 72 mV |
| An AVDD shield under the coupling capacitor raised the worst AVDD rejection at ff_hot from 19.2 to 20.1 dB but the kick-back peak to 121 mV at ss_cold (supply and kickback benches, extracted buffer) | The shield moved the bottom plate's parasitic to AVDD, which slowed the plate's follow of a kick-back dip | Taken out |
| Merging two blocks' additions to the shared drawing procedures left one unclosed, and the failed script still left a GDS behind that `make layout` accepted | A conflict resolution cut through a procedure, and Magic exits with 0 after a Tcl parse error | The procedure was closed, and `make layout` deletes the old GDS before it runs a script |
| The macro script stopped with "wrong # args" at its first port label | Its procedure for a block's pin was named port, which hid Magic's own port command | The procedure is named block_pin |
| The coupling capacitor's first top-plate wiring shorted the coupling node to pgate, and the moved stack then broke capm.11 and capm.2b_a | The via stack landed on the bottom plate's metal3, and then sat too near the MIM layer | The stack sits above the plate at y = 71.9 um |
| A via on the last well strip shorted the well to AVDD through the shield | The via reached the shield's metal2 | That strip is joined on metal1 only |
| The buffer's and bias's planted faults still patched only the schematics, so a fault changed nothing that was simulated once the blocks were drawn | The blocks are simulated from their layouts' extractions | Each fault is now the same slip in the script and the schematic, rebuilt with make layout before it is judged |
| The first drawn faults broke met1.2 (control gate), capm.8 against via2.4 (coupling plate), and the bias configuration's LVS, where the clamp's ring reached VSS only through the substrate (start-up switch removed) | A via1 too near a metal1 strip, a via2 under the MIM capacitor, and a ring left without a metal tie | The via and the stack were moved, and a metal1 bar joins the rings |
