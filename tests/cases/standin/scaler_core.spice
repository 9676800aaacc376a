* Stand-in core for testbench tests

.param test_supply_base=20u test_supply_slope=0 test_powerdown_analog=0.2u test_powerdown_logic=0.1u

.subckt scaler_core PIN TAP ENABLE ENABLE5 ENABLE5_B VDD AVDD VSS

* Take an exact third of the pin
ETAP TAP VSS PIN VSS {1/3}

* Shift the enable to AVDD
BENABLE5 ENABLE5 VSS V = V(ENABLE) > V(VDD) / 2 ? V(AVDD) : 0
BENABLE5_B ENABLE5_B VSS V = V(AVDD) - V(ENABLE5)

* Draw a known current from each supply
BANALOG AVDD VSS I = V(ENABLE5) > V(AVDD) / 2 ? test_supply_base + test_supply_slope * V(TAP) : test_powerdown_analog
BLOGIC VDD VSS I = V(ENABLE5) > V(AVDD) / 2 ? 0 : test_powerdown_logic

* Keep the foot switch that the noise testbench alters, off
XMSW VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

.ends scaler_core
