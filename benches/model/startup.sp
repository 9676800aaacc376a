Model characterisation: wake-up of the top cell at one pin level

.include @HEADER@
.include @NETLIST@

* Supplies
VAVDD avdd 0 {avdd}
VVDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}

* Enable request through a kit buffer, as in the wake deck
VREQUEST request 0 PWL(0 0 1u 0 1.002u {vdd})
XDRIVER request 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_2

* Pin through the source resistance
* The buffer takes its input from the core's tap, so that the kick of the input pair's
* charge on the tap and its recovery through the divider are part of the run.
VSOURCE source 0 @PIN@
RSOURCE source pin 50
XDUT pin out enable vdd avdd 0 scaler_top

* ADC sampling load
XLOAD out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out) v(enable) v(pin) v(xdut.tap) v(xdut.xbuffer.pgate) v(xdut.xbuffer.control_n) v(xdut.xbuffer.control_p)
tran 1n 4u
set wr_singlescale
set wr_vecnames
wrdata startup_@RUN@.txt v(out) v(enable) v(pin) v(xdut.tap) v(xdut.xbuffer.pgate) v(xdut.xbuffer.control_n)
+ v(xdut.xbuffer.control_p)
.endc

.end
