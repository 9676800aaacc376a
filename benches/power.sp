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
save v(avdd) v(vdd) v(vlogic) v(out) v(pin) i(vavdd) i(vvdd) xdut.enable5 xdut.iref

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

* Hold the pin at 0 V in the operating point with the macro enabled, then step to 2.325 V
* A stored charge that a dwell at 0 V leaves behind shows as extra AVDD current 10 us
* after the step.
let level = v(vlogic)[0]
alter @vrequest[pwl] = [ 0 $&level 1u $&level ]
alter @vsource[pwl] = [ 0 0 1u 0 1.01u 2.325 ]
tran 5n 11.01u

* Accept only the running state, ENABLE5 high and the bias on, and an output that follows
* at least half of the step
unlet enable5_v iref_drop_v out_before out_after pin_before pin_after dwell_current dwell_avdd_ua
let enable5_v = v(xdut.enable5)[0]
let iref_drop_v = v(avdd)[0] - v(xdut.iref)[0]
meas tran out_before avg v(out) from=0.8u to=1u
meas tran pin_before avg v(pin) from=0.8u to=1u
meas tran out_after avg v(out) from=10.81u to=11.01u
meas tran pin_after avg v(pin) from=10.81u to=11.01u
let followed = (out_after - out_before) / ((pin_after - pin_before) / 3)
echo "dwell state: ENABLE5 $&enable5_v V, AVDD less IREF $&iref_drop_v V, step followed by $&followed"
meas tran dwell_current avg i(vavdd) from=10.81u to=11.01u
let dwell_avdd_ua = -dwell_current * 1e6
let running = (enable5_v gt 0.9 * v(avdd)[0]) and (iref_drop_v gt 0.7) and (followed gt 0.5)
if running eq 1
  echo "dwell_avdd_ua = $&dwell_avdd_ua"
else
  echo "not the running state, or a dead output, no dwell_avdd_ua"
end
.endc

.end
