Tap error of the core with the buffer on its tap

.include $ROOT/cells/scaler_top.spice
.include $ROOT/cells/scaler_buffer.spice
.include $ROOT/cells/scaler_bias.spice
.param vin = 4.2

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin through the source resistance
VSOURCE SOURCE 0 {vin}
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 PWL(0 0 0.5u 0 0.502u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Core with the buffer and bias as in use, and the ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(pin) v(xdut.tap)
tran 5n 4u

* Take TAP against V(PIN)/3 once settled
let difference = v(xdut.tap) - v(pin) / 3
meas tran offset avg difference from=3.5u to=4u
let error_mv = offset * 1000
echo "error_mv = $&error_mv"
.endc

.end
