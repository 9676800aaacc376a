Whole circuit with the wake-up sequencer

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Bench clock of 10 MHz, reset and power-down request
VCLOCK CLOCK 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
VRESET RESET_N 0 PWL(0 0 0.2u 0 0.201u {vdd})
VPOWER POWER_DOWN 0 PWL(0 {vdd} 1.02u {vdd} 1.021u 0)

* Pin at 4.2 V while waking, then a staircase from 0.45 to 4.2 V
VSOURCE SOURCE 0 PWL(0 4.2 8u 4.2 8.01u 0.45 10u 0.45 10.01u 1.2 12u 1.2 12.01u 2.325
+ 14u 2.325 14.01u 3.45 16u 3.45 16.01u 4.2 18u 4.2)
RSOURCE SOURCE PIN 50

* Sequencer RTL in Icarus
AINPUTS [CLOCK RESET_N POWER_DOWN] [clock_d reset_d power_down_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
ASEQUENCER [clock_d reset_d power_down_d] [enable_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scaler_sequencer.vvp"] delay=100p
AOUTPUTS [enable_d ready_d] [REQUEST READY] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* Enable through a kit buffer on its own supply
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out) v(pin) v(enable) v(ready) v(vlogic)
tran 2n 18u

* Time ready against the output's wake
let half = v(vlogic)[0] / 2
meas tran release when v(enable)=$&half rise=1
meas tran ready_at when v(ready)=$&half rise=1
meas tran woken avg v(out) from=7.5u to=8u
let distance = abs(v(out) - woken)
meas tran last_out when distance=2m cross=last to=8u
let ready_margin_us = (ready_at - last_out) * 1e6
let wake_us = (last_out - release) * 1e6
echo "wake_us = $&wake_us"
echo "ready_margin_us = $&ready_margin_us"

* Track a third of the pin at the end of each step after ready
let difference = v(out) - v(pin) / 3
let worst = 0
foreach finish 8u 10u 12u 14u 16u 18u
  let stop = $finish - 10n
  let begin = stop - 0.2u
  meas tran step_error avg difference from=$&begin to=$&stop
  let step_mv = step_error * 1000
  echo "step ending at $finish: error $&step_mv mV"
  if abs(step_mv) > worst
    let worst = abs(step_mv)
  end
end
echo "track_error_mv = $&worst"
.endc

.end
