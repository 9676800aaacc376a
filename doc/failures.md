# Design failures

Each entry is a failure met while the circuit, its layout and its testbenches were designed, with its cause and its fix. The figures come from single-corner runs of the testbenches and of block-level decks on the schematic, made with `signoff sim` during design.

## Circuits

| Failure | Cause | Fix |
|---|---|---|
| Buffer phase margin of 61.5 degrees at ff_hot with the divider on INP, 54.8 degrees with the reference 30 % low | The 2.6 kOhm nulling resistor left the zero too far above the output pole | XRZERO lengthened to l = 12 um (about 3.1 kOhm), which gives 73.5 to 75 degrees at every corner |
| Buffer slew rate of 4.1 V/us at ss_cold against the plan's 5 V/us | The bias gives 3.34 uA there (33 % low), and the 3.2 pF Miller capacitor is needed to keep the unity-gain frequency under 12 MHz at ff_hot, where the bias gives 7.5 uA | Open. A 3.0 pF capacitor reaches 12.1 MHz at ff_hot, and a ninth output unit reaches only 4.3 V/us. Settling and wake-up still meet their rows with wide margin. A tighter bias spread is needed |
| Reference current of -34 % at ss_cold and +48 % at ff_hot against the plan's +-30 % | A constant-gm current goes with 1/(mu R^2), so the low resistor corner, ff and 85 C add up | Open |
| Weak pull-up of the start-up sense node as one pfet_g5v0d10v5 of l = 50 or 100 um gave "could not find a valid modelname" | The PDK bins the 5 V devices only up to l = 20 um | Six devices of w = 0.42 um and l = 20 um in series |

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

## Model

| Failure | Cause | Fix |
|---|---|---|
| The model woke 13.4 % late against the transistors at ss_cold (2.7 % at tt, 0.2 % at ff_hot; signoff sim of the model bench on the extracted core, during design) | start_ns was the intercept of a slew line through 20 % and 80 % of final. Power-down clamps both the first stage and OUT to VSS, so the Miller capacitor starts discharged and OUT first rises at the output stage's own rate, up to 60 to 70 % of 1.4 V, before it slews at the Miller rate. The line mixed the two parts | The start-up's slew line is taken over 75 to 95 % of final, the Miller-limited part. The agreement is now 4.45, 5.23 and 0.18 % at tt, ss_cold and ff_hot (extracted core, CI run of commit d8c0682) |
| A time constant fitted to the log of a step's tail broke on the overshoot, and the rise tail alone gave -14 % at ff_hot (signoff sim of the model bench on the extracted core, during design) | The fall's 20 mV crossing lies inside the slew at tt, and at ff_hot the fall tail is set by the tap's recovery through the divider and the tap capacitor | tau_ns is the time constant of the model's own tail that enters the 2 mV band when the transistor step does, and the longer of rise and fall is kept |

## Layout

| Failure | Cause | Fix |
|---|---|---|
| Every device of the first script landed on top of the others at the cell origin | The PDK's Magic generators draw at the origin whatever the box is | Each device is drawn into a scratch cell, placed at its point and flattened into the core |
| Magic crashed in a later drc check of the same session | The scratch cell had been deleted with cellname delete | The scratch cell is emptied instead of deleted |
| A rebuild would have painted the new core over the old one | Magic reads a scaler_core.mag left in the build folder when the script loads the cell | The script deletes the old views before it loads the cell, and a Tcl error in the script exits non-zero |
| Two 5 V NMOS of the level shifter on one shared guard-ring side broke hvntm.2 | Their n-tip implants sat 0.68 um apart against the 0.7 um rule | Neighbouring rings overlap at a pitch of 2.17 um instead of sharing a side |
