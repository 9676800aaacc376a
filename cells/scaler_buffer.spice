* Scaler output buffer

.subckt scaler_buffer INP INN OUT IREF ENABLE5 ENABLE5_B AVDD VSS

* Bias mirror, one 5 uA unit of w=4 l=4 per finger
XMDIODE IREF IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, diode on IREF
XMTAIL tail IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28 l=4 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ seven units, 35 uA for slew and for the first stage's pull on OUT near ground

* Control current sources, 4.6 uA each from two fingers of w=4 l=8
XMCONTROL_SOURCE pgate IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts pgate at four times the output slew, 64 um2 against offset
XMFEED_SINK sink_feed IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMCONTROL_SOURCE, into the NMOS reference
XMFEED_N control_n IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMCONTROL_SOURCE, into the NMOS diode pair

* NMOS reference and control sink
* Copies of the diode pairs' upper devices hold the feed's drain at the level of pgate
* and the diode's drain at that of first_stage. The sink then matches the source at every
* corner, also at ff_hot, where the source sits in the knee of its curve.
XMSHIFT_P sink_bias control_p sink_feed AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMSTACK_P2, sink_feed at stack_p
XMSHIFT_N sink_bias control_n sink_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMSTACK_N2, sink_foot at stack_n
XMSINK_DIODE sink_foot sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long, 64 um2 against offset and flicker
XMCONTROL_SINK first_stage sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMSINK_DIODE, takes the control current out of first_stage

* Input pair
* The pair has an n-well of its own, held at AVDD at DC. The body effect costs input
* headroom, but the tail still keeps more than 1 V at OUT 1.4 V on ss, -40 C and 4.5 V.
XMINN mirror INN tail well sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ 400 um2 for offset, moderate inversion keeps Cc small for slew
XMINP first_stage INP tail well sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ 400 um2 for offset, moderate inversion keeps Cc small for slew
XMINDUMMY well well tail well sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2.5 nf=4 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ the four end dummies of the drawn pair, off, listed because they share the tail's end strips

* Pair well filter
* AVDD ripple on the well reaches first_stage through the pair's drain junctions and body,
* so the well is fed through a low-pass of about 30 kHz. A MOS capacitor takes the supply, where
* a MIM capacitor would carry all of AVDD. It is large against the pair's body capacitance, so
* that a pin step moves the well by only tens of millivolts, and a smaller one lets the well's
* slow recovery show as a tail in the settling. XMOFF_WELL ties the well to AVDD in power-down,
* so that it keeps up with a supply ramp. A ramp with the buffer enabled leaves the well behind,
* and the pair's source junctions then see up to 0.28 V forward in 20 us and 0.84 V in 1 us.
XRWELL1 AVDD well_1 VSS sky130_fd_pr__res_high_po_0p35 l=45 $ ten segments of l = 45 um drawn in a meander, about 510 kOhm with the kit's 0.35 um model
XRWELL2 well_1 well_2 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL3 well_2 well_3 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL4 well_3 well_4 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL5 well_4 well_5 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL6 well_5 well_6 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL7 well_6 well_7 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL8 well_7 well_8 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL9 well_8 well_9 VSS sky130_fd_pr__res_high_po_0p35 l=45
XRWELL10 well_9 well VSS sky130_fd_pr__res_high_po_0p35 l=45
XCWELL well VSS well well sky130_fd_pr__pfet_g5v0d10v5 w=180 l=20 nf=9 ad=26.1 as=26.1 pd=185 ps=185 $ about 10 pF in inversion, nine 20 um squares

* Mirror load
XMLOAD_DIODE mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=188 l=2.5 nf=8 ad=27.26 as=34.07 pd=190.3 ps=237.9 $ 470 um2 for offset and flicker, current density of XMSINK
XMLOAD_OUT first_stage mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=188 l=2.5 nf=8 ad=27.26 as=34.07 pd=190.3 ps=237.9 $ 470 um2 for offset and flicker, current density of XMSINK

* Output devices
XMSINK OUT first_stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=12 ad=34.8 as=40.6 pd=243.5 ps=284.1 $ 125 nA per square at tt, saturated at OUT 0.15 V and 85 C
XMSOURCE OUT pgate AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=100.8 l=0.5 nf=12 ad=14.62 as=17.05 pd=104.3 ps=121.7 $ short and wide, 1 mA with 0.5 V of overdrive

* Floating control, each device at half the control current
XMCONTROL_N pgate control_n first_stage VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of XMSTACK_N2, long against drain voltage
XMCONTROL_P first_stage control_p pgate AVDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XMSTACK_P2, narrow so that the PMOS idles lower near ground, which shortens the full-range falling step

* NMOS diode pair, XMSINK and XMCONTROL_N in series
XMSTACK_N2 control_n control_n stack_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ twice XMCONTROL_N at twice its current
XMSTACK_N1 stack_n stack_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ a sixth of XMSINK, sets the quiescent ratio

* Feed of the PMOS diode pair
* A cascoded copy of the NMOS diode pair, so that no loop through sink_bias can hold
* both pairs in a zero-current state.
XMFEED_P_CASCODE control_p control_n feed_p_foot VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMSTACK_N2, holds XMFEED_P at the drain voltage of XMSTACK_N1
XMFEED_P feed_p_foot stack_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ copy of XMSTACK_N1

* PMOS diode pair, XMSOURCE and XMCONTROL_P in series
XMSTACK_P1 stack_p stack_p AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=58.8 l=0.5 nf=7 ad=9.744 as=9.744 pd=69.52 ps=69.52 $ seven fingers against twelve, since DIBL at 4 V on the drain of XMSOURCE adds about 70 %
XMSTACK_P2 control_p control_p stack_p AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice XMCONTROL_P at twice its current

* Gate coupling
* The capacitor holds pgate to AVDD above the loop's unity gain, so that the PMOS's
* source-gate voltage ignores supply ripple there. In a kick-back dip XMCONTROL_N and the
* PMOS's own gate-drain capacitance pull pgate down within a nanosecond, and the resistor lets
* the far plate follow for a few nanoseconds before it returns pgate. Without the capacitor
* pgate swings freely and OUT overshoots by about 0.9 V. Both plates sit near AVDD in every
* state, and at AVDD in power-down.
XCCOUPLE coupling pgate sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7 $ 2.7 pF against about 0.3 pF on pgate, bottom plate on pgate over an AVDD shield
XRCOUPLE AVDD coupling VSS sky130_fd_pr__res_high_po_1p41 l=16 $ about 4.2 kOhm with the 1.41 um model that the drawing extracts, damps the kick-back, the overshoot grows with less or more

* Miller compensation
XRZERO first_stage miller VSS sky130_fd_pr__res_high_po_1p41 l=3.5 $ about 1.3 kOhm with the 1.41 um model that the drawing extracts, for phase margin, short so that first_stage follows a kick-back dip of OUT within a few ns
XCMILLER miller OUT sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF sets the unity-gain frequency, bottom plate on OUT

* Power-down clamps
XMOFF_BIAS IREF ENABLE5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_MIRROR mirror ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_STAGE first_stage ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, little load on the high-impedance node
XMOFF_PGATE pgate ENABLE5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, little load on pgate
XMOFF_OUT OUT ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, only holds OUT at VSS
XMOFF_CONTROL_N control_n ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_STACK_N stack_n ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_SINK sink_bias ENABLE5_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_CONTROL_P control_p ENABLE5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_STACK_P stack_p ENABLE5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds the gate line
XMOFF_WELL well ENABLE5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, charges the filter in about 50 ns

.ends scaler_buffer
