Settling after a 3 V pin step

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin steps of 3 V, each held 3 us, then of the full range, each held 5 us, with 10 ns edges
* The full-range steps are held longer because OUT still creeps towards its final value
* near ground 3 us after the falling step.
VSOURCE SOURCE 0 PWL(0 0.45 6u 0.45 6.01u 3.45 9u 3.45 9.01u 0.45 12u 0.45 12.01u 1.2
+ 15u 1.2 15.01u 4.2 18u 4.2 18.01u 1.2 21u 1.2 21.01u 0 24u 0 24.01u 5.0 29u 5.0 29.01u 0 34u 0)
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 PWL(0 0 0.5u 0 0.502u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out)
save v(pin) v(avdd) v(vlogic) xdut.enable5 xdut.iref
tran 1n 34u

* Settle each step to 1 mV of its final value
* Each result is cleared before its measure, since a failed measure keeps the previous
* step's value. A step that never moves then gives no time, and the deck no figure. Every
* step must also end within 20 mV of a third of the pin, so that an output that stops
* short is not timed.
let worst = 0
let settled = 0
let full_worst = 0
let full_settled = 0
foreach start 6u 9u 15u 18u 24u 29u
  let begin = $start
  let finish = begin + 3u
  if begin gt 21u
    let finish = begin + 5u
  end
  let window = finish - 0.2u
  unlet final final_pin distance last
  meas tran final avg v(out) from=$&window to=$&finish
  meas tran final_pin avg v(pin) from=$&window to=$&finish
  let distance = abs(v(out) - final)
  meas tran last when distance=1m cross=last from=$&begin to=$&finish
  if last ge begin
    let step_us = (last - begin) * 1e6
    let final_error_mv = (final - final_pin / 3) * 1e3
    echo "step at $start: settled in $&step_us us, $&final_error_mv mV from a third of the pin"
    if begin lt 21u
      if abs(final_error_mv) lt 20
        let settled = settled + 1
        if step_us gt worst
          let worst = step_us
        end
      end
    else
      if abs(final_error_mv) lt 20
        let full_settled = full_settled + 1
        if step_us gt full_worst
          let full_worst = step_us
        end
      end
    end
  else
    echo "step at $start: no settling time"
  end
end

* Report the worst step of each set, only when every step of it settled
if settled eq 4
  echo "settle_us = $&worst"
end
if full_settled eq 2
  let settle_full_us = full_worst
  echo "settle_full_us = $&settle_full_us"
end

* Hold the pin at 0 V in the operating point with the macro enabled, then step to 2.325 V
* A stored charge that a dwell at 0 V leaves behind shows as an error 10 us after the step.
let level = v(vlogic)[0]
alter @vrequest[pwl] = [ 0 $&level 1u $&level ]
alter @vsource[pwl] = [ 0 0 1u 0 1.01u 2.325 ]
tran 5n 11.01u

* Accept only the running state, ENABLE5 high and the bias on, and an output that follows
* at least half of the step
unlet enable5_v iref_drop_v out_before out_after pin_before pin_after dwell_error_mv
let enable5_v = v(xdut.enable5)[0]
let iref_drop_v = v(avdd)[0] - v(xdut.iref)[0]
meas tran out_before avg v(out) from=0.8u to=1u
meas tran pin_before avg v(pin) from=0.8u to=1u
meas tran out_after avg v(out) from=10.81u to=11.01u
meas tran pin_after avg v(pin) from=10.81u to=11.01u
let followed = (out_after - out_before) / ((pin_after - pin_before) / 3)
echo "dwell state: ENABLE5 $&enable5_v V, AVDD less IREF $&iref_drop_v V, step followed by $&followed"
let running = (enable5_v gt 0.9 * v(avdd)[0]) and (iref_drop_v gt 0.7) and (followed gt 0.5)
let dwell_error_mv = (out_after - pin_after / 3) * 1e3
if running eq 1
  echo "dwell_error_mv = $&dwell_error_mv"
else
  echo "not the running state, or a dead output, no dwell_error_mv"
end
.endc

.end
