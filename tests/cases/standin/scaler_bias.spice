* Stand-in bias for testbench tests

.param test_reference=5u test_release_step=0 test_ramp_step=0

.subckt scaler_bias IREF ENABLE5 ENABLE5_B AVDD VSS

* Hold the nodes that the testbenches set and read
VVN vn VSS 0.9
VVP vp VSS 3.5
VSENSE sense VSS 0

* Sink a known current, stepped late in each start-up transient
BSINK IREF VSS I = V(ENABLE5) > V(AVDD) / 2 ? test_reference * (1
+ + test_release_step * (time > 11u) * (time < 15u) + test_ramp_step * (time > 16u)) : 0

.ends scaler_bias
