* Scaler top level
.include scaler_core.spice
.include scaler_bias.spice
.include scaler_buffer.spice

.subckt scaler_top PIN OUT ENABLE VDD AVDD VSS

* Core, bias and buffer
XCORE PIN TAP ENABLE ENABLE5 ENABLE5_B VDD AVDD VSS scaler_core
XBIAS IREF ENABLE5 ENABLE5_B AVDD VSS scaler_bias
XBUFFER TAP OUT OUT IREF ENABLE5 ENABLE5_B AVDD VSS scaler_buffer

.ends scaler_top
