* Stand-in buffer for testbench tests

.param test_gm_rise=20u test_gm_fall=20u test_offset=0 test_offset_slope=0
.param test_second_pole=300meg test_pole_slope=0 test_noise_resistance=100k
.param test_dead_start=0 test_dead_stop=0 test_gm_slope=0
.param test_kick1_start=0 test_kick1_height=0 test_kick1_tau=10n
.param test_kick2_start=0 test_kick2_height=0 test_kick2_tau=10n
.param test_kick3_start=0 test_kick3_height=0 test_kick3_tau=10n
.param test_dwell_offset=0 test_dwell_current=0 test_dwell_tau=1u
.param test_ripple_flat=0 test_ripple_high=0 test_ripple_low=0 test_ripple_corner=1meg
.param test_ripple_peak=0 test_ripple_peak_hz=10meg test_ripple_q=10 test_low_pin_gain=1
.param test_pgate_off=0 test_coupling_on=0 test_miller_on=0 test_out_resistance=0
.param test_well_drop=0

.subckt scaler_buffer INP INN OUT IREF ENABLE5 ENABLE5_B AVDD VSS

* Read the reference current through a PDK diode
XMDIODE IREF IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Make input noise with a 10 kHz pole
RNOISE noise VSS {test_noise_resistance}
CNOISE noise VSS {1 / (6.283185307 * 10k * test_noise_resistance)}

* Remember a dwell at 0 V with the output enabled
* The node is set in the operating point only and decays with test_dwell_tau in the
* transient, shifting the offset and the AVDD current by known amounts.
BDWELL VSS dwell I = time > 0 ? 0 : (V(ENABLE5) > V(AVDD) / 2) * (V(INP) < 0.05) - V(dwell)
CDWELL dwell VSS 1p
RDWELL dwell VSS {test_dwell_tau / 1p}
BDWELL_SUPPLY AVDD VSS I = test_dwell_current * V(dwell)

* Drive the first pole, a slower rise or fall from the sign of the input
* Between test_dead_start and test_dead_stop the drive is off and OUT holds still. The
* drive scales with the input level by test_gm_slope, and by test_low_pin_gain with the
* pin at 0 V. The loop sees OUT less the kick and the supply ripple.
BINPUT VSS first I = V(ENABLE5) > V(AVDD) / 2 ?
+ ((V(INP) * (1 + test_offset_slope) + test_offset + test_dwell_offset * V(dwell) + V(noise) - V(INN) + V(outside)) > 0
+ ? test_gm_rise : test_gm_fall) * (1 + test_gm_slope * V(INP)) * (V(INP) < 0.05 ? test_low_pin_gain : 1)
+ * (1 - (time >= test_dead_start) * (time < test_dead_stop))
+ * (V(INP) * (1 + test_offset_slope) + test_offset + test_dwell_offset * V(dwell) + V(noise) - V(INN) + V(outside))
+ : -1m * V(first)
RFIRST first VSS 1e10 noisy=0
CFIRST first VSS 1p

* Follow with a second pole that can move with the input level
BSECOND VSS second I = (V(first) - V(second)) * 6.283185307 * 1p * test_second_pole * (1 + test_pole_slope * V(INP))
CSECOND second VSS 1p

* Add up to three decaying kicks to OUT at set times, outside the loop
BKICK kick VSS V = test_kick1_height * (time >= test_kick1_start) * exp(-max(time - test_kick1_start, 0) / test_kick1_tau)
+ + test_kick2_height * (time >= test_kick2_start) * exp(-max(time - test_kick2_start, 0) / test_kick2_tau)
+ + test_kick3_height * (time >= test_kick3_start) * exp(-max(time - test_kick3_start, 0) / test_kick3_tau)

* Pass AVDD to OUT outside the loop with a known transfer
* A flat share, a high-pass and a low-pass share with one corner, and a series resonance.
* Each share is of the ripple alone, so OUT keeps its DC level.
CRIPPLE_HIGH AVDD ripple_high {1 / (6.283185307 * test_ripple_corner * 1k)}
RRIPPLE_HIGH ripple_high VSS 1k noisy=0
LRIPPLE_PEAK AVDD peak_inductor {test_ripple_q * 1k / (6.283185307 * test_ripple_peak_hz)}
CRIPPLE_PEAK peak_inductor peak_capacitor {1 / (6.283185307 * test_ripple_peak_hz * test_ripple_q * 1k)}
RRIPPLE_PEAK peak_capacitor VSS 1k noisy=0
BRIPPLE ripple VSS V = test_ripple_flat * (V(AVDD) - avdd) + test_ripple_high * V(ripple_high)
+ + test_ripple_low * (V(AVDD) - avdd - V(ripple_high)) + test_ripple_peak * V(peak_capacitor)
BOUTSIDE outside VSS V = V(kick) + V(ripple)

* Drive OUT through a known resistance, so that the load adds a pole inside the loop
* The resistance never falls below 1 mOhm, which moves no known answer.
EOUT drive outside second VSS 1
ROUT drive OUT {test_out_resistance + 1m} noisy=0

* Give the capacitor plates known voltages
* Across the coupling plates, test_coupling_on when enabled and test_pgate_off of AVDD in
* power-down. Across the Miller plates, test_miller_on when enabled.
BFIRST_STAGE first_stage VSS V = V(ENABLE5) > V(AVDD) / 2 ? V(second) : 0
BCOUPLING coupling VSS V = V(first_stage)
BPGATE pgate VSS V = V(ENABLE5) > V(AVDD) / 2 ? V(first_stage) + test_coupling_on : test_pgate_off * V(AVDD)
BMILLER miller VSS V = V(OUT) + (V(ENABLE5) > V(AVDD) / 2 ? test_miller_on : 0)

* Hold the pair's well and sources
* Enabled, the tail sits 1 V below AVDD and the well test_well_drop below it, so the well's
* margin over the tail is 1 V less test_well_drop. Both start from 0 V with the ramp.
BTAIL tail VSS V = V(ENABLE5) > V(AVDD) / 2 ? V(AVDD) - 1 : 0
BWELL well VSS V = V(ENABLE5) > V(AVDD) / 2 ? V(AVDD) - test_well_drop : V(AVDD)

.ends scaler_buffer
