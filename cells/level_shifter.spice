* Enable level shifter
.subckt level_shifter ENABLE ENABLE5 ENABLE5_B GATE5 VDD AVDD VSS

* Invert enable on the logic supply
* Long channels cut the power-down leakage, and speed does not matter here.
XMN0 enable_b ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 enable_b ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull down one side of the latch
* Sized at ss and -40 C with 1.62 V on the gates and 5.5 V on the latch, the worst pairing of supplies.
* There each pull-down sinks about 300 uA against 58 uA from a latch PMOS.
XMN1 latch_n ENABLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 latch_p enable_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold the state on AVDD
* A 4 um channel keeps the latch weak against the low gate drive of the pull-downs.
XMP1 latch_n latch_p AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 latch_p latch_n AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the enable pair
* Each output carries about 0.2 pF and settles within 10 ns at every corner.
XMN3 ENABLE5 latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 ENABLE5 latch_n AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 ENABLE5_B latch_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 ENABLE5_B latch_p AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive the foot switch gate
* The enable driver size also serves here, because the switch gate is lighter than 0.2 pF.
XMN5 GATE5 latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 GATE5 latch_n AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends level_shifter
