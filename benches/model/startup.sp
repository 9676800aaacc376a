Model characterisation: dead time of the buffer after power-down release

.include @HEADER@
.include @NETLIST@

* Supplies
VAVDD avdd 0 {avdd}
VVDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}

* Enable request through a kit buffer, as in the wake deck
VREQUEST request 0 PWL(0 0 1u 0 1.002u {vdd})
XDRIVER request 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_2

* The core's level shifter drives ENABLE5 and ENABLE5_B
* The pin is held at 0 V through the source resistance, so the divider draws nothing.
VSOURCE source 0 0
RSOURCE source pin 50
XCORE pin tap enable en5 en5b vdd avdd 0 scaler_core

* Bias with the buffer on IREF, the real load of the reference
XBIAS iref en5 en5b avdd 0 scaler_bias
XBUFFER inp out out iref en5 en5b avdd 0 scaler_buffer

* Buffer input held at its final tap voltage
VINP inp 0 1.4

* Wire loads of the top cell and the ADC sampling load
Cw_iref iref 0 10f
Cw_enable5 en5 0 20f
Cw_enable5_b en5b 0 20f
XLOAD out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out) v(enable)
tran 1n 4u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(enable)
.endc

.end
