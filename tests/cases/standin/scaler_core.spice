* Stand-in core for testbench tests

.param test_supply_base=20u test_supply_slope=0 test_powerdown_analog=0.2u test_powerdown_logic=0.1u
.param test_vdd_ripple=0 test_tap_open=0 test_shifter_off=0

.subckt scaler_core PIN TAP ENABLE ENABLE5 ENABLE5_B VDD AVDD VSS

* Take a third of the pin, with a trace of the foot
* The foot enters at 1e-6 so that the foot switch has a path to OUT, without which ngspice
* reports no NaN from it. That moves the tap by about 0.1 nV and no known answer. The tap
* also carries test_vdd_ripple of the ripple on VDD, and with test_tap_open it holds the
* whole pin in power-down, as the open string does.
ETAP TAP tap_extra POLY(2) PIN VSS FOOT VSS 0 {1/3} 1u
BTAP_EXTRA tap_extra VSS V = test_tap_open * (V(ENABLE5) < V(AVDD) / 2) * V(PIN) * 2 / 3
+ + test_vdd_ripple * (V(VDD) - vdd)

* Shift the enable to AVDD, or hold it low with test_shifter_off
BENABLE5 ENABLE5 VSS V = V(ENABLE) > V(VDD) / 2 && test_shifter_off == 0 ? V(AVDD) : 0
BENABLE5_B ENABLE5_B VSS V = V(AVDD) - V(ENABLE5)

* Draw a known current from each supply
BANALOG AVDD VSS I = V(ENABLE5) > V(AVDD) / 2 ? test_supply_base + test_supply_slope * V(TAP) : test_powerdown_analog
BLOGIC VDD VSS I = V(ENABLE5) > V(AVDD) / 2 ? 0 : test_powerdown_logic

* Hold a foot switch on in triode
* Its channel noise is NaN under the kit's tnoimod = 1, so the noise testbench must
* find it from the operating point and give it tnoimod = 0. The gate sits on AVDD, since
* the instant step of ENABLE5 on it stops the powerdown testbench under Gear's method.
RFOOT ENABLE5 FOOT 1meg
XMSW FOOT AVDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

.ends scaler_core
