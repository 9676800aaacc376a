Settling after a 3 V pin step

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin steps of 3 V with 10 ns edges, each held 3 us
VSOURCE SOURCE 0 PWL(0 0.45 6u 0.45 6.01u 3.45 9u 3.45 9.01u 0.45 12u 0.45 12.01u 1.2
+ 15u 1.2 15.01u 4.2 18u 4.2 18.01u 1.2 21u 1.2)
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 PWL(0 0 0.5u 0 0.502u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out)
tran 1n 21u

* Settle each step to 1 mV of its final value
* Each result is cleared before its measure, since a failed measure keeps the previous
* step's value. A step that never moves then gives no time, and the deck no figure.
let worst = 0
let settled = 0
foreach start 6u 9u 15u 18u
  let begin = $start
  let finish = begin + 3u
  let window = begin + 2.8u
  unlet final distance last
  meas tran final avg v(out) from=$&window to=$&finish
  let distance = abs(v(out) - final)
  meas tran last when distance=1m cross=last from=$&begin to=$&finish
  if last ge begin
    let step_us = (last - begin) * 1e6
    echo "step at $start: settled in $&step_us us"
    let settled = settled + 1
    if step_us gt worst
      let worst = step_us
    end
  else
    echo "step at $start: no settling time"
  end
end

* Report the worst step, only when every step settled
if settled eq 4
  echo "settle_us = $&worst"
end
.endc

.end
