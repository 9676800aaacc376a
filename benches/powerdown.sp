Power-down current

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin at the top of its range through the source resistance
VSOURCE SOURCE 0 4.2
RSOURCE SOURCE PIN 50

* Wake once, then power down again through a kit buffer
VREQUEST REQUEST 0 PWL(0 0 0.5u 0 0.502u {vdd} 5u {vdd} 5.002u 0)
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Integrate with Gear's method
* Under the trapezoidal method the supply currents alternate by about 10 uA from one
* point to the next at ff_hot, around the right average.
.option method=gear

.control
save v(out) i(vavdd) i(vvdd)
tran 10n 30u

* Check that it woke before powering down
meas tran awake find v(out) at=4.9u

* Average each supply over the last 5 us, pin excluded
meas tran analog avg i(vavdd) from=25u to=30u
meas tran logic avg i(vvdd) from=25u to=30u
let current_ua = (abs(analog) + abs(logic)) * 1e6
echo "current_ua = $&current_ua"
.endc

.end
