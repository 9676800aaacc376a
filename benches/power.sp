Active power

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin at 0.45 V, then 4.2 V, through the source resistance
VSOURCE SOURCE 0 PWL(0 0.45 6u 0.45 6.01u 4.2)
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 PWL(0 0 0.5u 0 0.502u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(avdd) v(vdd) i(vavdd) i(vvdd)

* Take power from both supplies, pin excluded
tran 5n 11u
let supply_power = -(v(avdd) * i(vavdd) + v(vdd) * i(vvdd))
meas tran low_pin avg supply_power from=5u to=6u
meas tran high_pin avg supply_power from=10u to=11u
let low_pin_mw = low_pin * 1e3
let high_pin_mw = high_pin * 1e3
let active_mw = high_pin_mw
if low_pin_mw > high_pin_mw
  let active_mw = low_pin_mw
end
echo "low_pin_mw = $&low_pin_mw"
echo "high_pin_mw = $&high_pin_mw"
echo "active_mw = $&active_mw"
.endc

.end
