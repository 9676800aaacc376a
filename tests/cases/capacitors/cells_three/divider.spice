* Divider with no capacitor
.subckt divider TOP TAP VSS
XR1 TOP TAP VSS sky130_fd_pr__res_high_po w=1.41 l=10
XR2 TAP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10
.ends divider
