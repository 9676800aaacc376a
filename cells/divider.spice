* Pin divider string
.subckt divider PIN TAP FOOT VSS

* Row order D A B A A B A A B A A B A D (A from PIN to TAP, B from TAP to FOOT)
* Both legs have their centroid at the middle of the row, which cancels a linear
* gradient, and their mean squared distances from the middle differ by 1.0 slot2.
* Each unit is the kit's 2.85 um res_high_po cell of l = 100 um (about 11.5 kOhm),
* the model that the layout extracts to.

* Terminate the left edge
XR01 PIN PIN VSS sky130_fd_pr__res_high_po_2p85 l=100

* Place the active units
XR02 PIN a1 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR03 b3 FOOT VSS sky130_fd_pr__res_high_po_2p85 l=100
XR04 a1 a2 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR05 a2 a3 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR06 b2 b3 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR07 a3 a4 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR08 a4 a5 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR09 b1 b2 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR10 a5 a6 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR11 a6 a7 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR12 TAP b1 VSS sky130_fd_pr__res_high_po_2p85 l=100
XR13 a7 TAP VSS sky130_fd_pr__res_high_po_2p85 l=100

* Terminate the right edge
XR14 TAP TAP VSS sky130_fd_pr__res_high_po_2p85 l=100

.ends divider
