* Constant-gm bias reference
.subckt scaler_bias IREF ENABLE5 ENABLE5_B AVDD VSS

* PMOS mirror
XMP1 VN VP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ long to keep the two branches equal over the supply range
XMP2 VP VP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches XMP1

* NMOS diode
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit device, moderate inversion at 2.5 uA

* Degenerated NMOS, four units
XMN2A VP VN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, four in parallel set K = 4
XMN2B VP VN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2C VP VN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2D VP VN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* Degeneration resistor
* Four equal segments in series, each drawing its own mismatch
XR1A RS R1AB VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=30.5
XR1B R1AB R1BC VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=30.5
XR1C R1BC R1CD VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=30.5
XR1D R1CD VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=30.5

* Output mirror
XMOUTA IREF VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, two units sink 5 uA
XMOUTB IREF VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* Start-up
* XMSTART_EN opens the start-up path in power-down. Without it, XMSTART would
* conduct from the PMOS gate clamp into the NMOS gate clamp.
XMSTART VP SENSE START VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, it only has to tip the loop out of the zero state
XMSTART_EN START ENABLE5 VN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, wider than XMSTART so it adds little drop

* Start-up sense
* The pull-up carries about 0.5 uA while the reference runs. Six long devices
* in series keep it well below what XMSENSE sinks once the loop conducts.
XMSENSE SENSE VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit size, sinks about 2.5 uA against the pull-up
XMPULL1 AVDD ENABLE5_B PULL1 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest and longest bin, weak pull-up
XMPULL2 PULL1 ENABLE5_B PULL2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPULL1
XMPULL3 PULL2 ENABLE5_B PULL3 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPULL1
XMPULL4 PULL3 ENABLE5_B PULL4 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPULL1
XMPULL5 PULL4 ENABLE5_B PULL5 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPULL1
XMPULL6 PULL5 ENABLE5_B SENSE AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMPULL1

* Power-down clamps
XMCLAMP_P VP ENABLE5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, holds VP at AVDD against leakage only
XMCLAMP_N VN ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, holds VN at VSS against leakage only
XMSENSE_OFF SENSE ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the pull-up is off in power-down

.ends
