* Pin divider string
.subckt divider PIN TAP FOOT VSS

* Row order D A A B A A B B A A B A A D (A from PIN to TAP, B from TAP to FOOT)
* Both legs have their centroid at the middle of the row, which cancels a linear gradient.
* Every unit is 2.85 um by 100 um (about 11.6 kOhm) for matching and a 31 kOhm tap resistance.

* Terminate the left edge
XR01 PIN PIN VSS sky130_fd_pr__res_high_po w=2.85 l=100

* Place the active units
XR02 PIN a1 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR03 a1 a2 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR04 TAP b1 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR05 a2 a3 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR06 a3 a4 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR07 b1 b2 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR08 b2 b3 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR09 a4 a5 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR10 a5 a6 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR11 b3 FOOT VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR12 a6 a7 VSS sky130_fd_pr__res_high_po w=2.85 l=100
XR13 a7 TAP VSS sky130_fd_pr__res_high_po w=2.85 l=100

* Terminate the right edge
XR14 TAP TAP VSS sky130_fd_pr__res_high_po w=2.85 l=100

.ends divider
