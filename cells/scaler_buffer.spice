* Scaler output buffer

.subckt scaler_buffer INP INN OUT IREF ENABLE5 ENABLE5_B AVDD VSS

* Bias mirror, one 5 uA unit of w=4 l=4 per finger
XMDIODE IREF IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, diode on IREF
XMTAIL tail IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, 25 uA for slew
XMSOURCE OUT IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight units, 40 uA to slew 2 pF

* Input pair
* The n-well sits on AVDD. The body effect costs input headroom, but the tail still keeps
* more than 1 V at OUT 1.4 V on ss, -40 C and 4.5 V.
XMINN mirror INN tail AVDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2.5 nf=2 ad=23.2 as=46.4 pd=160.6 ps=321.2 $ 400 um2 for offset, moderate inversion keeps Cc small for slew
XMINP first_stage INP tail AVDD sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2.5 nf=2 ad=23.2 as=46.4 pd=160.6 ps=321.2 $ 400 um2 for offset, moderate inversion keeps Cc small for slew

* Mirror load
XMLOAD_DIODE mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=188 l=2.5 nf=2 ad=27.26 as=54.52 pd=188.6 ps=377.2 $ 470 um2 for offset and flicker, current density of XMSINK
XMLOAD_OUT first_stage mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=188 l=2.5 nf=2 ad=27.26 as=54.52 pd=188.6 ps=377.2 $ 470 um2 for offset and flicker, current density of XMSINK

* Output stage
XMSINK OUT first_stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=4 ad=34.8 as=52.2 pd=241.2 ps=361.7 $ about 170 nA per square, saturated at OUT 0.15 V and 85 C

* Miller compensation
XRZERO first_stage miller VSS sky130_fd_pr__res_high_po w=1.41 l=12 $ about 3.1 kOhm, moves the zero into the left half-plane near the output pole
XCMILLER miller OUT sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF sets the unity-gain frequency, bottom plate on OUT

* Power-down clamps
XMOFF_BIAS IREF ENABLE5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_MIRROR mirror ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_STAGE first_stage ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, little load on the high-impedance node
XMOFF_OUT OUT ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, only holds OUT at VSS

* Wire loads
Cw_tail tail VSS 10f $ estimated wire load
Cw_mirror mirror VSS 10f $ estimated wire load
Cw_first_stage first_stage VSS 10f $ estimated wire load
Cw_miller miller VSS 5f $ estimated wire load
Cw_IREF IREF VSS 10f $ estimated wire load, gate line to tail and output source

.ends scaler_buffer
