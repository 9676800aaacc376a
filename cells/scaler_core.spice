* Pin divider core
.include divider.spice
.include level_shifter.spice

.subckt scaler_core PIN TAP ENABLE ENABLE5 ENABLE5_B VDD AVDD VSS

* Divide the pin by three
XDIV PIN TAP FOOT VSS divider

* Load the tap
* A 22.3 um square gives about 1 pF, which keeps the buffer input capacitance
* from adding a pole to its loop through the 31 kOhm tap resistance. The bottom
* plate sits on FOOT, which follows the pin in power-down, so the capacitor never
* carries the whole pin voltage.
XC1 TAP FOOT sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* Ground the string foot
* Sized at ss, 85 C and 4.5 V on the gate, where the mobility is lowest. The eight
* 9 um fingers are written as drawn, since the kit bins its model by finger width,
* and give about 32 Ohm there. The end fingers own the outer source strips.
XMSW1 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=2.61 pd=9.29 ps=18.58
XMSW2 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.29 ps=9.29
XMSW3 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.29 ps=9.29
XMSW4 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.29 ps=9.29
XMSW5 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.29 ps=9.29
XMSW6 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.29 ps=9.29
XMSW7 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.29 ps=9.29
XMSW8 FOOT GATE5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 nf=1 ad=1.305 as=2.61 pd=9.29 ps=18.58

* Translate enable to AVDD
XSHIFT ENABLE ENABLE5 ENABLE5_B GATE5 VDD AVDD VSS level_shifter

.ends scaler_core
