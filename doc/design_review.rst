Design review
=============

The plan of hubpinscaler was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases by hand with the PDK's model parameters and ran no simulation. Each finding below was checked against the PDK files, and the architecture carries its fix. No requirement was eased.

The last column names the testbench and the sign-off row that cover each finding. A row that is not met yet is listed in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Level shifter at ss, -40 C, VDD 1.62 V with AVDD 5.5 V. The latch PMOS carries about 126 uA per square against 34 uA per square in the pull-down, so a shifter sized at ss_cold (4.5 V) with 20 to 30 % margin never flips and the macro never wakes. No corner holds this case, and a DC operating point hides it.
     - high
     - Pull-downs sized at that case with twice the latch current, latch PMOS long.
     - ``wake`` bench, project row ``wake_up_shifter_high_supply`` (ss_cold with AVDD 5.5 V)
   * - R2
     - Power-down at ff_hot. A start-up that senses no current turns fully on against the PMOS gate clamp, a static path of 14 to 200 uA against the 0.5 uA limit.
     - high
     - Series device on ENABLE5 in the start-up branch, sense node held off by ENABLE5_B.
     - ``powerdown`` bench, row ``powerdown_current`` at ff_hot, and ``startup`` bench, row ``bias_startup`` from power-down release
   * - R3
     - Testbenches that flip the latch only in a DC operating point, with the kit buffer's supply left at 1.8 V at ss_cold, never simulate the wake-side flip at 1.62 V.
     - medium
     - Every testbench with the core, .noise aside, starts in power-down and raises ENABLE in the transient. The kit buffer's supply follows the corner's VDD.
     - ``wake`` bench, row ``wake_up``, and ``system`` bench, rows ``function_typical``, ``function_corners`` and ``ready_order``, at ss_cold
   * - R4
     - Buffer at the first plan's minimum areas (pair 200 um2, load 100 um2). With the output NMOS near weak inversion for OUT = 0.15 V and the mirror at its density, gm3/gm1 is 1.5 to 3, the offset sigma is 2.1 to 3.7 mV and the 8 mV row fails. The load flicker alone fills the 35 nV/rtHz line.
     - high
     - Pair 400 um2 or more and load 450 um2 or more, both sized by area, inversion coefficient 0.3 or less for the load and output NMOS, pair n-well at AVDD, 60 dB at the ends of the output range. Offset sigma rebooked at 1.4 mV.
     - ``error`` bench, row ``output_error`` at every corner, ``noise`` bench, row ``noise_density``, and ``settle`` bench, row ``settling`` with OUT at 0.15 V
   * - R5
     - Stability testbench with INP driven from zero impedance. The 31 kOhm divider and the pair's gate capacitance add a pole near 15 MHz, so a reading of 55 degrees hides a real 40.
     - high
     - About 1 pF MIM from TAP to VSS in the core. The testbench keeps the divider on INP and injects in series between OUT and INN.
     - ``stability`` bench, row ``buffer_stability`` at every corner
   * - R6
     - The PDK's generator draws res_high_po only at w = 0.35, 0.69, 1.41, 2.85 and 5.73 um. At 1.41 um the unit sigma is 0.26 % and the divider alone takes 4.5 mV of the budget.
     - medium
     - Units of w = 2.85 um and l = 100 um, unit sigma 0.13 %, 2.2 mV at 3 sigma.
     - ``error`` bench, row ``output_error``, on the extracted core, and the core's own row ``tap_error`` in ``signoff/core.toml``
   * - R7
     - Foot switch sized for 35 ohm at ss_cold. Mobility falls with heat, so it reaches 41 ohm at ff_hot and 51 ohm at 85 C with a 4.5 V gate, 0.9 to 1.2 mV of error against a 0.7 mV line.
     - low
     - Sized for 35 ohm at 85 C and 4.5 V, switch line rebooked at 0.9 mV.
     - ``error`` bench, row ``output_error`` at ff_hot, and the crossing ff_hot_low_supply (85 C, 4.5 V) of ``make crossings``
   * - R8
     - The settling step of 0.6 to 3.6 V never takes OUT below 0.2 V, where the output NMOS is weakest.
     - medium
     - Steps of 0.45 to 3.45 V and 1.2 to 4.2 V, both ways, worst taken.
     - ``settle`` bench, row ``settling`` at every corner
   * - R9
     - Error taken against the source's open-circuit voltage adds the 30 uA drop in the 50 ohm source, about 0.5 mV.
     - low
     - The error is taken against V(PIN)/3.
     - ``error`` bench, row ``output_error``, and ``system`` bench, rows ``function_typical`` and ``function_corners``

Review of the layout, model and logic plan
------------------------------------------

The sections of the plan on the core layout and on the model and logic were added once the first circuit worked. A reviewer who had no part in them read them against the requirements, the plan and the first circuit, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The noise testbench altered the foot switch's model by instance name (xdut.xcore.xmsw, bin 21). With scaler_core extracted the netlist is flat with renumbered devices, the altermod finds nothing, and the noise rows are void.
     - high
     - The testbench finds every nfet_g5v0d10v5 that is on in triode from the operating point of whichever netlist is simulated, sets tnoimod = 0 on each one's model, and prints the count of NaN contributions.
     - ``noise`` bench at tt on the extracted core (12 devices found and no NaN, in the CI run of commit e9cb9e3), project row ``noise_nan_contributions``, and ``tests/test_noise_devices.py``
   * - R11
     - The model's start-up dead time taken from the startup testbench, whose IREF carries one w = 4, l = 4 diode (about 48 fF). In the top cell IREF also drives the tail and output sources, about 0.67 pF, which takes 0.07 to 0.15 us more to charge, against the 53 to 88 ns that 10 % of the wake-up allows.
     - high
     - start_ns comes from a run of the bias with the buffer attached, INP at its final tap voltage and 2 pF on OUT, as the intercept with 0 V of OUT's slew line.
     - ``model`` bench, row ``model_agreement`` at every corner (4.45 % at tt, 5.23 % at ss_cold and 0.18 % at ff_hot on the extracted core, CI run of commit d8c0682)
   * - R12
     - White noise added to the model at every time step has no bandwidth, so its rms grows as the step shrinks (0.94 mV at 1 ns for 42 nV/rtHz). The wake measure's last exit from the 2 mV band then lands at the end of the record, and the logic testbench flags a correct sequencer.
     - medium
     - The model's noise passes through its own output pole, so its rms is the density over 2 sqrt(tau) at any step. The wake agreement and the logic testbench set the density to 0, since the transistor transient is silent too.
     - ``model`` bench and ``logic`` bench. ``tests/test_model_noise.py`` runs the model with 40 nV/rtHz and tau = 40 ns at steps of 0.2, 1 and 5 ns and holds each rms within 10 % of the expected 100 uVrms (98.6, 99.5 and 100.0 uVrms when it was added)
   * - R13
     - Every failure that the logic testbench counted was of the early or wrong-order kind. A counter one bit short (ready after 13 clocks) or a sequencer that never raises ready gave no failure and no unknown output.
     - medium
     - The testbench also counts a failure unless ready rises exactly WAKE_CYCLES clocks after each rise of enable, and for every release of power_down that does not end in ready.
     - ``logic`` bench, row ``logic_bench``, the patched sequencers of ``tests/test_logic_bench.py`` (a 13-clock counter gives 73 failures and one that never raises ready 49), and the planted fault ``count_without_restart``

Review of the first circuit
---------------------------

The first circuit on transistors was read as netlists and waveforms at the three corners and run at seven crossings. Every row held. These faults of the testbenches and the fault list were found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The noise total left out XMSTART_EN of the bias and XMN4 of the level shifter, whose channel noise is NaN in triode, with no message.
     - medium
     - tnoimod = 0 on every nfet_g5v0d10v5 on in triode (see R10). The density and total are printed only from the running operating point and with no NaN contribution.
     - project row ``noise_nan_contributions``
   * - C2
     - A failed measure inside the settle loop kept the previous step's value, which came out negative and was skipped, so the deck printed a passing figure for a step that never moved.
     - low
     - Each vector is cleared before its measure in the settle and stability loops, and the figure is printed only when every step or level was measured.
     - stand-in case ``dead_second_step`` in ``tests/test_benches.py``, which must give no value
   * - C3
     - The only planted circuit fault (start-up without its ENABLE5 device) was not caught, because the sense node held by ENABLE5_B keeps the start-up device off anyway.
     - medium
     - The miss stays listed. A second circuit fault, the sense pull-up chain gated by ENABLE5 instead of ENABLE5_B, is planted.
     - fault ``pullup_on_enable``, caught by ``bias_startup``
   * - C4
     - The supply currents of the power-down transient alternated by about 10 uA between points at ff_hot under the trapezoidal method.
     - low
     - method=gear in the powerdown testbench. The figure at ff_hot moved by 0.45 % (schematic, signoff sim of the powerdown bench).
     - ``powerdown`` bench, row ``powerdown_current`` at ff_hot

Review of the drawn core, the model, the logic and the flow
-----------------------------------------------------------

The landed macro was read as a designer would at a review: the core's script, its GDS and extraction, the model and its testbench, the logic testbench, the reset test and the flow. It was also run from a fresh clone as a new user would. The findings on the core's layout (D2 to D7) are repaired when the buffer and the bias are drawn, and stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``make typical``, the README's command for the main job, failed on a fresh clone, because the target built only the sequencer while the models configuration needs the core's GDS. CI never saw it, since it ran ``make all`` first.
     - high
     - ``make typical`` depends on the whole build, layout included.
     - ``.ci/run`` runs ``make typical`` on a clean tree before ``make check``
   * - M1
     - The model's start-up time was fitted on the same release (pin 4.2 V) as the wake-up that ``model_agreement`` judged, so the row compared two nearly identical runs.
     - medium
     - The parameters are fitted at a pin of 2.325 V, and ``model.wake_error_pct`` is the worst of pins 0.45, 2.325 and 4.2 V.
     - ``model`` bench, row ``model_agreement`` at every corner
   * - M2
     - At a pin of 0.45 V the transistors woke in 633 ns at tt and the model in 415 ns, because OUT overshoots on waking, which the model could not show. The model also settled the 3 V steps 13 to 17 % away from the transistors.
     - medium
     - The model gains a wake-up head start with its overshoot, the input pair's kick of the tap, and rise and fall tails from their own fits.
     - ``model`` bench at three pins, and the datasheet's table of the model against the transistors
   * - M3
     - The gain was fitted against V(PIN) but the model was driven with the source voltage, so its final value was 0.5 mV high at 4.2 V.
     - low
     - The model is driven with the transistor run's V(PIN), the node that the gain is fitted at.
     - ``model`` bench, model_final_v against transistor_final_v at each pin
   * - M4
     - The model's noise was the white density at 100 kHz, 22 % below the .noise figure at 10 kHz.
     - low
     - A flicker term, fitted with the white part from the .noise points at 10 kHz and 100 kHz.
     - ``tests/test_model_noise.py``, the model's density against the .noise figures at 10 kHz and 100 kHz
   * - M5
     - The reset test started with reset_n unknown. Icarus takes the else branch of an unknown condition, so a sequencer whose enable or count had no reset passed both the reset test and the logic testbench.
     - high
     - reset_n is low from time 0, and enable and ready must be known and low throughout reset. The testbenches take WAKE_CYCLES from the sequencer itself.
     - row ``logic_reset``, and the patched sequencers ``no_reset_enable``, ``no_reset_ready`` and ``no_reset_count`` of ``tests/test_logic_bench.py``, each caught
   * - M6
     - The flow's fast corner was ff at -40 C, while hold is worst at ff and 100 C, and nothing checked that the 5 % derate was in the SDC that timing read.
     - low
     - Hold is also timed at the ff 100 C Liberty, and ``flow/run_flow.py`` fails unless the SDC named in the timing log carries the derate.
     - rows ``flow_hold_slack`` and ``flow_setup_slack``, and the SDC cases of ``tests/test_flow_reports.py``

Review of the sampling and drawn-macro plan
-------------------------------------------

The plan's sections on sampling, the full pin range and the drawn macro were added once every row was met. A reviewer who had no part in them read them against the requirements and the circuits, by reading, hand calculation and single-device simulations. The first version used a quasi-floating-gate boost for the pull-up, and its faults (R14 to R16) led to the floating class-AB control. A second reviewer then read the revised section (R19 to R23). R17 belongs to the drawn macro and stands in ``signoff/pending`` until the top is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The boost gate of a quasi-floating-gate pull-up is clamped to AVDD in power-down and recovers through picoamperes, so the first acquisitions after ready recover through the class-A path (550 ns and a 2.0 V peak at ss_cold).
     - high
     - A floating class-AB control, whose gates are set by DC loops from the bias and follow the wake-up.
     - ``kickback`` bench, rows ``kickback_acquisition`` and ``kickback_peak``, judged on the first acquisition after ready and a later one
   * - R15
     - The rest current of a quasi-floating boost is set by leakage and by ngspice's gmin, not by the bias.
     - high
     - The class-AB quiescent current is a multiple of the bias current through the diode pairs.
     - ``make quiescent`` (``benches/quiescent.sp`` on the schematic): ratio within 20 % of 6 at the three corners
   * - R16
     - A dwell at a pin of 0 V equalises a quasi-floating gate with the pair's tail, so a step to 2.325 V draws about 1.7 mA until it recovers.
     - high
     - No gate stores charge. The power and settle benches hold a pin of 0 V in a DC operating point with the macro enabled, step it to 2.325 V and print the AVDD current and the error 10 us later.
     - ``power`` bench (dwell_avdd_ua) and ``settle`` bench (dwell_error_mv)
   * - R18
     - A pin of 5.0 V gives OUT = 1.667 V, above the ADC's lowest supply of 1.62 V, and the kick-back and wake-up rows stopped at 4.2 V.
     - medium
     - The kick-back rows run at 5.0 V, and the wake-up at 0 and 5.0 V. The datasheet tells you to keep the pin within your ADC's input range.
     - ``kickback`` rows at 5.0 V, ``wake`` bench over five pins
   * - R19
     - No fixed multiple of IREF, which spans 3.34 to 7.51 uA, holds the quiescent output current within 20 to 40 uA at every corner.
     - high
     - The quiescent current is held within 20 % of its design ratio of 6, and phase margin is shown at the lowest current.
     - ``make quiescent`` on the schematic, and row ``buffer_stability`` at ss_cold
   * - R20
     - With half the Miller capacitor on pgate, a falling step drags pgate down by about 1.3 V, and the PMOS then fights the sink until the few-uA source restores it.
     - high
     - The whole Miller capacitor stays on first_stage. The falling steps of 5.0 to 0 V and 4.2 to 1.2 V and the kick-back were run at ss_cold before anything else depended on the stage.
     - rows ``settling``, ``settling_full_range`` and the ``kickback`` rows at ss_cold
   * - R21
     - pgate follows first_stage only below gm of the control device over pgate's capacitance, about 2.8 MHz at 1 uA, which leaves a doublet and a slow tail.
     - high
     - No Miller capacitor on pgate. A 2 pF capacitor from pgate to first_stage, which the plan did not have, makes pgate follow first_stage at every frequency (see doc/failures.md).
     - row ``buffer_stability`` at every corner, rows ``settling`` and ``kickback_acquisition``
   * - R22
     - A row on the output stage's quiescent current cannot be measured on the extracted macro.
     - medium
     - No such row. The ratio is shown on the schematic, and the active power is printed at ss_cold and ff_hot.
     - stretch row ``active_power_corners``, printed beside ``active_power``
   * - R23
     - An acquisition judged against V(PIN)/3 mostly measures static error, so "within 1 mV" may never happen.
     - medium
     - The acquisition is judged against the sampled node's own value at the end of a 2 us acquisition.
     - ``kickback`` bench, row ``kickback_acquisition``, and its known-answer cases in ``tests/test_benches.py``

Supply rejection and capacitor stress
-------------------------------------

The class-AB buffer as built was read and run outside CI on the extracted core with the buffer and bias from their schematics. It absorbed the kick-back but passed AVDD ripple to OUT and stressed its coupling capacitor in power-down (R24 to R26). A reviewer who had no part in the plan's section on supply rejection and capacitor stress then read it by reading and hand calculation (R27 to R31). The output stage was changed on the schematic before it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - AVDD ripple at 10 to 13 MHz reached OUT attenuated by only about 3 dB at every corner, and at 1 MHz by 26.5 dB at ss_cold, because the coupling capacitor held the output PMOS's gate to the first stage, which is referenced to VSS.
     - high
     - The coupling capacitor's far plate moved to a node tied to AVDD through about 4 kOhm (XRCOUPLE), so pgate follows AVDD above the loop's unity gain, while the resistor lets the plate follow a kick-back dip for a few nanoseconds. The input pair's n-well is filtered from AVDD (R29).
     - ``supply`` bench, rows ``avdd_rejection_1mhz`` and ``avdd_rejection_worst`` at three corners and pins of 0.45, 2.325 and 4.2 V, stretch row ``avdd_rejection_stretch``, planted fault ``coupling_plate_on_first_stage``
   * - R25
     - In power-down the coupling capacitor carried the whole AVDD, 5.5 V at its maximum, beyond the PDK's 0 to 5.0 V range for MIM capacitors.
     - medium
     - Both of its plates now sit at AVDD in power-down, pgate through its clamp and the far plate through XRCOUPLE.
     - ``stress`` bench, row ``capacitor_stress`` at ff_hot with the pin at 5.0 V
   * - R26
     - The stability testbench ran neither the pin's ends (0 and 5.0 V) nor OUT with the ADC's switch open.
     - medium
     - The testbench runs pins of 0, 0.45, 2.4, 4.2 and 5.0 V, each with the 2 pF load and with the open sampling switch alone.
     - ``stability`` bench, row ``buffer_stability`` at three corners
   * - R27
     - At a pin of 0 V the loop has no unity crossing at ff_hot, so the testbench would print no margin and the met row would fail.
     - high
     - A level with no crossing counts as stable only when its loop gain stays below 0 dB from 10 Hz up, and its peak is printed. The margin is taken over the levels that cross.
     - ``stability`` bench at three corners, known-answer cases ``low_pin_below_unity`` and ``low_pin_above_unity`` in ``tests/test_benches.py``
   * - R28
     - The open string holds TAP at PIN in power-down, so the tap capacitor carried exactly 5.0 V at the top of the pin range.
     - medium
     - The tap capacitor's bottom plate moved from VSS to FOOT in the core's schematic and script. FOOT follows the pin in power-down and sits within a millivolt of VSS when the switch is on.
     - the core's LVS and ``tap_error`` in ``signoff/core.toml``, ``capacitor_stress``, ``output_error`` and the noise rows
   * - R29
     - The class-A buffer that the repair restores gave 29.5 dB at 1 MHz at ss_cold, under the 30 dB row, because ripple enters through the input pair's n-well.
     - medium
     - The pair has an n-well of its own, fed from AVDD through about 500 kOhm of res_high_po with a pfet_g5v0d10v5 capacitor of about 10 pF to VSS, and clamped to AVDD in power-down. It stays at AVDD at DC, so the bottom of the pin range keeps its body effect.
     - ``avdd_rejection_1mhz`` at three corners and three pins, and row ``pair_well_margin`` of the ``stress`` bench, which holds the well above the pair's sources through the supply ramp
   * - R30
     - A series stack of MIM capacitors has a middle node with no DC path, so its stress is set by the operating point's convergence.
     - high
     - No series stack is used. The stress testbench ramps the supplies from 0 V, names every MIM of the macro by its plate nets, and a test compares that list with the MIM instances of the cells.
     - ``capacitor_stress``, ``tests/test_capacitor_list.py``
   * - R31
     - A power-down clamp of first_stage to AVDD would put the supply on the Miller capacitor and slow the wake-up by about 0.55 us at ss_cold.
     - medium
     - first_stage stays clamped to VSS, and the coupling capacitor's far plate is on the node tied to AVDD.
     - ``capacitor_stress``, ``wake_up`` and ``ready_order`` at three corners

Drawn core repairs and the macro
--------------------------------

The findings on the core's layout (D2 to D7) and on the top's schematic (R17) were repaired when the buffer and the bias were drawn and the macro was assembled. Each fix below is in the scripts, schematics or documents, and the last column says what was run on it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - One via2 joined the string's ground, its ring and the switch sources to the VSS pin, the tap capacitor hung on TAP through one via2 and one via3, and the AVDD pin reached its line through one via1.
     - high
     - Every supply, ground and capacitor-plate connection of the core, the buffer, the bias and the top has at least four cuts at each via level. In the core's GDS the ring's ground has two drops of 9 via1 and 4 via2 cuts, the switch sources 21 via2 cuts, the capacitor's plates 4 via2 and 4 via3 cuts at each end, and AVDD 9 via1 and 4 via2 cuts. The shared procedure ``place_cut_stack`` drops such a stack.
     - the scripts, and the cut counts read once from the core's GDS with KLayout outside CI; DRC and LVS of ``signoff/core.toml`` and ``signoff/macro.toml``
   * - D3
     - Each guard ring was strapped on one side only, and no grounded p-tap lay between the 1.8 V and 5 V n-wells.
     - medium
     - Every ring of the core is strapped to metal1 on all four sides: the divider's fully, the switch's fully at top and bottom and over 80 and 60 % of its left and right sides, where its gate crosses, and the level shifter's over 60 % of each side. A VSS tap strip runs between the two wells, which are now 3.88 um apart. The buffer's and bias's rings are strapped on all four sides too.
     - the scripts; DRC of the three blocks and of the macro
   * - D4
     - The order D A A B A A B B A A B A A D gave the A units a mean squared distance from the centre of 14.75 slot2 against 6.25 for B, so a quadratic gradient of the sheet resistance moved the ratio by 8.5 g.
     - medium
     - The row is drawn in the order D A B A A B A A B A A B A D, which keeps both centroids at the centre and leaves 12.25 against 11.25 slot2, a difference of 1.0.
     - ``tap_error`` of ``signoff/core.toml`` and the error rows on the extracted macro, and the order test of D6
   * - D5
     - The divider's schematic named the generic res_high_po and the extraction the 2p85 model, and the foot switch was written as one device of w = 72 um, which falls in another model bin than the 8 fingers of 9 um it is drawn with.
     - medium
     - The divider's units are sky130_fd_pr__res_high_po_2p85 and the switch is written with its drawn fingers. The buffer's and bias's schematics give every device the finger width and count of their layouts, and every resistor segment its own instance with the model that its width extracts as.
     - the nominal tap error at 4.2 V of 0.46897 mV on the schematic and 0.46895 mV on the extraction, and the error at 2.325 V of 0.10216 and 0.10215 mV (``signoff sim`` at tt during design)
   * - D6
     - No check saw the row order or the dummy ties, because netgen merges series resistors and drops shorted dummies, so an A and B swap whose straps still join the same chains passes LVS.
     - medium
     - ``tests/test_divider_order.py`` extracts the drawn core in Magic, sorts the 14 units by position, finds each unit's leg from the nets at its ends and checks the order and the dummies' ties.
     - that test in ``make test-benches``, with the planted swap ``tests/faults/divider_slot_swap.patch``, which passes LVS and which the test catches
   * - D7
     - The plan and the script's comments claimed identical straps for every unit while leg A's current also ran through both 110 um rails (about 0.3 mV at 4.2 V, not booked), the wells were 3.08 um apart against the 6 um of a comment, and the switch's on-resistance named no model bin.
     - low
     - With PIN, TAP and FOOT on bottom heads no rail carries string current. The straps in series with leg A are about 52 ohm and with leg B about 28 ohm, which moves TAP by about +0.03 mV at a 4.2 V pin, and the datasheet's error budget books it. The comments give the drawn well spacing.
     - the script's comments and the datasheet's error budget, from a hand calculation with the PDK's sheet and via resistances
   * - R17
     - scaler_top.spice carried four ideal wire-load capacitors, so LVS of a drawn top would fail, and a models configuration that listed the top could hide the leaves' layouts from the benches that place leaves.
     - medium
     - The top's schematic carries no wire loads. ``signoff/hubpinscaler.toml`` lists scaler_top and the three blocks, each with its layout, so every bench that places the macro simulates its flat extraction and the stability, startup and tap benches the blocks' own.
     - LVS of ``signoff/macro.toml``, and the first line of each block's netlist in every bench's ``cells.spice`` of a run at tt, read before CI
   * - S1
     - Four claims outran the runs: ready margin from a 4.2 V pin only, crossing phase margin by voltage injection, independent supplies, model agreement from 0 V.
     - low
     - Each narrowed; the phase margin is pending.
     - the datasheet, README and ``signoff/pending``
