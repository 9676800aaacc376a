Wake-up from power-down

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin at 4.2 V through the source resistance
VSOURCE SOURCE 0 4.2
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 PWL(0 0 1u 0 1.002u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out) v(pin) v(enable) v(vlogic)
tran 2n 10u

* Find the release and the final value
let half = v(vlogic)[0] / 2
meas tran release when v(enable)=$&half rise=1
meas tran final avg v(out) from=9.5u to=10u

* Take the last time OUT is outside 2 mV of final
let distance = abs(v(out) - final)
meas tran settled when distance=2m cross=last
let wake_us = (settled - release) * 1e6
echo "final_v = $&final"
echo "wake_us = $&wake_us"
.endc

.end
