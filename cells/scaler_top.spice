* Scaler top level

.subckt scaler_top PIN OUT ENABLE VDD AVDD VSS

* Core, bias and buffer
XCORE PIN TAP ENABLE ENABLE5 ENABLE5_B VDD AVDD VSS scaler_core
XBIAS IREF ENABLE5 ENABLE5_B AVDD VSS scaler_bias
XBUFFER TAP OUT OUT IREF ENABLE5 ENABLE5_B AVDD VSS scaler_buffer

* Estimated wire loads
Cw_tap TAP VSS 20f $ wire load estimate, core to buffer input
Cw_iref IREF VSS 10f $ wire load estimate, bias to buffer
Cw_enable5 ENABLE5 VSS 20f $ wire load estimate, shifter to bias and buffer
Cw_enable5_b ENABLE5_B VSS 20f $ wire load estimate, shifter to bias and buffer

.ends scaler_top
