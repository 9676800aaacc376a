* Amplifier with two capacitors
.subckt amplifier INP OUT VDD VSS
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XCMILLER first OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Miller capacitor
XCLOAD OUT
+ VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amplifier
