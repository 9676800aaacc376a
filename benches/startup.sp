Bias start-up from power-down release and supply ramp

.include $ROOT/cells/scaler_core.spice

* Supplies and enable request
* Every source takes its DC value in the operating point and its PWL in the
* transients. The release case holds AVDD at its level and raises the request
* at 2 us. The ramp case holds the request high and ramps AVDD from 0 V.
.param supply_start={avdd}
.param request_start=0
.param edge_start=2u
.param edge_end=2.005u
VAVDD avdd 0 dc {avdd} pwl(0 {supply_start} {edge_start} {supply_start} {edge_end} {avdd})
VVDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}
VREQUEST request 0 dc {vdd} pwl(0 {vdd*request_start} {edge_start} {vdd*request_start} {edge_end} {vdd})

* Enable through a kit buffer and the core's level shifter
* The pin is held at 0 V through the source resistance, so the divider draws no current.
VSOURCE source 0 0
RSOURCE source pin 50
XDRIVER request 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_2
XCORE pin tap enable en5 en5b vdd avdd 0 scaler_core

* Bias under test
XDUT iref en5 en5b avdd 0 scaler_bias

* Buffer IREF diode
XMLOAD load load avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIREF load iref 0

* Intended state
.nodeset v(xdut.vn)=0.9 v(xdut.vp)={avdd-1.5} v(xdut.sense)=0

.control
save i(viref) i(vavdd) xdut.vn xdut.sense

* Solve the operating point
* A failed operating point falls back to a transient one, so check that the
* result is the running state: VN above threshold, sense node low, IREF on.
op
let iref_op_ua = i(viref)*1e6
let supply_op_ua = -i(vavdd)*1e6
let vn_op_v = v(xdut.vn)
let sense_op_v = v(xdut.sense)
let op_intended_state = (iref_op_ua gt 1) and (vn_op_v gt 0.6) and (sense_op_v lt 0.3)
print iref_op_ua supply_op_ua vn_op_v sense_op_v op_intended_state
set iref_op = "$&iref_op_ua"
set op_running = "$&op_intended_state"

* Release power-down with AVDD at its level
tran 5n 14u
meas tran pd_current avg i(vavdd) from=1.5u to=2u
meas tran iref_release avg i(viref) from=12u to=14u
meas tran startup_delay trig at=2u targ i(viref) val={0.9e-6*$iref_op} rise=1
let pd_current_na = -pd_current*1e9
let ratio_release = iref_release*1e6/$iref_op
print pd_current_na ratio_release
set ratio_release = "$&ratio_release"

* Ramp AVDD from 0 V in 10 us
alterparam supply_start = 0
alterparam request_start = 1
alterparam edge_start = 1n
alterparam edge_end = 10u
reset
tran 5n 24u
meas tran iref_ramp avg i(viref) from=22u to=24u
let ratio_ramp = iref_ramp*1e6/$iref_op
print ratio_ramp

* Keep the ratio farther from 1, only over a running operating point
let release_is_worse = abs($ratio_release - 1) ge abs(ratio_ramp - 1)
let current_ratio = release_is_worse*$ratio_release + (1 - release_is_worse)*ratio_ramp
if $op_running = 1
  print current_ratio
else
  echo "operating point not in the running state, no current_ratio"
end
.endc
.end
