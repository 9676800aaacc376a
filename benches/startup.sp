Bias start-up from power-down release and supply ramp

* Supply and enables
* Every source takes its DC value in the operating point and its PWL in the
* transients. The release case holds AVDD at its level. The ramp case starts
* every source at 0 V and moves the enables with AVDD.
.param supply_start={avdd}
.param enable_b_start={avdd}
.param edge_start=2u
.param edge_end=2.005u
VAVDD avdd 0 dc {avdd} pwl(0 {supply_start} {edge_start} {supply_start} {edge_end} {avdd})
VEN5 en5 0 dc {avdd} pwl(0 0 {edge_start} 0 {edge_end} {avdd})
VEN5B en5b 0 dc 0 pwl(0 {enable_b_start} {edge_start} {enable_b_start} {edge_end} 0)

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
alterparam enable_b_start = 0
alterparam edge_start = 1n
alterparam edge_end = 10u
reset
tran 5n 24u
meas tran iref_ramp avg i(viref) from=22u to=24u
let ratio_ramp = iref_ramp*1e6/$iref_op
print ratio_ramp

* Keep the ratio farther from 1
let release_is_worse = abs($ratio_release - 1) ge abs(ratio_ramp - 1)
let current_ratio = release_is_worse*$ratio_release + (1 - release_is_worse)*ratio_ramp
print current_ratio
.endc
.end
