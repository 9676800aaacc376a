* Filter on the second MIM layer
.subckt filter IN OUT VSS
XR1 IN OUT VSS sky130_fd_pr__res_high_po w=1.41 l=10
XCSTACK OUT VSS sky130_fd_pr__cap_mim_m3_2 w=10 l=10
.ends filter
