Wake-up from power-down

.include $ROOT/cells/scaler_top.spice
.param pin_level = 4.2

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin through the source resistance, with a probe step of 0.45 V at 10 us
VSOURCE SOURCE 0 PWL(0 {pin_level} 10u {pin_level} 10.01u {pin_level + 0.45})
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 PWL(0 0 1u 0 1.002u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out) v(pin) v(enable) v(vlogic)

* List the pin levels in one place, so that a script can narrow the run to one pin
set pins = ( 0 0.45 2.325 4.2 5.0 )

* Wake at each pin level from power-down, the worst taken
* At a pin of 0 V, OUT can stay within 2 mV of its final value through the whole wake-up
* and then has no exit from the band to time. That pin counts as awake at the release
* only when OUT then follows the probe step to within 20 mV of a third of the pin, so that
* a dead output, which also rests at 0 V, gives no figure. Every pin's final value must
* lie within 20 mV of a third of the pin, for the same reason.
let worst = 0
let woken = 0
let runs = 0
foreach level $pins
  let runs = runs + 1
  alterparam pin_level = $level
  reset
  set stop = 10u
  if $level eq 0
    set stop = 12u
  end
  tran 2n $stop

  * Find the release and the final value
  unlet half release final final_pin final_error_mv distance probe probe_pin probe_error_mv
  let half = v(vlogic)[0] / 2
  meas tran release when v(enable)=$&half rise=1
  meas tran final avg v(out) from=9.5u to=10u
  meas tran final_pin avg v(pin) from=9.5u to=10u
  let final_error_mv = (final - final_pin / 3) * 1e3

  * Take the last time OUT is outside 2 mV of final
  * This measure may find nothing, so it starts from a time before the release instead of
  * being cleared, and the bench lists it in may_fail.
  let distance = abs(v(out) - final)
  let settled = -1
  meas tran settled when distance=2m cross=last to=10u
  let alive = abs(final_error_mv) lt 20
  if $level eq 0
    meas tran probe avg v(out) from=11.5u to=12u
    meas tran probe_pin avg v(pin) from=11.5u to=12u
    let probe_error_mv = (probe - probe_pin / 3) * 1e3
    let alive = alive and (abs(probe_error_mv) lt 20)
    if (settled lt release) and alive
      let settled = release
    end
  end
  if (settled ge release) and alive
    let pin_wake_us = (settled - release) * 1e6
    echo "pin $level V: woke in $&pin_wake_us us, final $&final V"
    let woken = woken + 1
    if pin_wake_us gt worst
      let worst = pin_wake_us
    end
  else
    echo "pin $level V: no wake-up time, final $&final V"
  end
end

* Report the worst pin, only when every pin woke
if woken eq runs
  let wake_us = worst
  echo "wake_us = $&wake_us"
end
.endc

.end
