ADC kick-back after wake-up

.include $ROOT/cells/scaler_top.spice
.param vin = 4.2

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Bench clock of 10 MHz, reset and power-down request
VCLOCK CLOCK 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
VRESET RESET_N 0 PWL(0 0 0.2u 0 0.201u {vdd})
VPOWER POWER_DOWN 0 PWL(0 {vdd} 1.02u {vdd} 1.021u 0)

* Pin through the source resistance
VSOURCE SOURCE 0 {vin}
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

* Device
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top

* ADC sampling network
* The sampling switch's gate goes to AVDD in place of the ADC's bootstrapped switch. The
* capacitor is reset to 0 V before every acquisition, and to 1.4 V through a second switch
* before the last one.
XSAMPLE OUT SAMPLE_GATE SAMPLED 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRESET SAMPLED RESET_GATE 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRESET SAMPLED PRESET_GATE HIGH 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHOLD SAMPLED 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
VHIGH HIGH 0 1.4

* Phases at 1 MS/s with 1 ns edges
* Frames start on every microsecond from 3 us. A regular frame samples for 300 ns and
* resets from 850 to 950 ns. The judged acquisitions at 3, 9 and 12 us are held open for
* 2 us, so that the sampled node's own end value can be taken.
VSAMPLE SAMPLE_GATE 0 PWL(0 0 3u 0 3.001u {avdd} 5u {avdd} 5.001u 0
+ 6u 0 6.001u {avdd} 6.3u {avdd} 6.301u 0
+ 7u 0 7.001u {avdd} 7.3u {avdd} 7.301u 0
+ 8u 0 8.001u {avdd} 8.3u {avdd} 8.301u 0
+ 9u 0 9.001u {avdd} 11u {avdd} 11.001u 0
+ 12u 0 12.001u {avdd} 14u {avdd} 14.001u 0)
VRESET_GATE RESET_GATE 0 PWL(0 {avdd} 2.95u {avdd} 2.951u 0
+ 5.85u 0 5.851u {avdd} 5.95u {avdd} 5.951u 0
+ 6.85u 0 6.851u {avdd} 6.95u {avdd} 6.951u 0
+ 7.85u 0 7.851u {avdd} 7.95u {avdd} 7.951u 0
+ 8.85u 0 8.851u {avdd} 8.95u {avdd} 8.951u 0)
VPRESET_GATE PRESET_GATE 0 PWL(0 0 11.85u 0 11.851u {avdd} 11.95u {avdd} 11.951u 0)

.control
save v(out) v(pin) v(sampled) v(sample_gate) v(ready) v(vlogic) v(avdd)
tran 1n 14u

* Find ready and each judged switch closing
let half = v(vlogic)[0] / 2
let gate_half = v(avdd)[0] / 2
meas tran ready_at when v(ready)=$&half rise=1
meas tran first_close when v(sample_gate)=$&gate_half rise=1
meas tran later_close when v(sample_gate)=$&gate_half rise=5
meas tran high_close when v(sample_gate)=$&gate_half rise=6
let ready_to_first_us = (first_close - ready_at) * 1e6
echo "ready_to_first_us = $&ready_to_first_us"

* Time each judged acquisition against its own end value
* Each result is cleared before its measure, since a failed measure keeps the value of
* the pass before. The last exit from the 1 mV band may not exist when the capacitor
* starts within 1 mV of its end value, so that measure starts from a time before the
* closing instead, and the bench lists it in may_fail. An acquisition whose end value
* is more than 20 mV from a third of the pin counts as failed, so that a stuck output
* cannot pass on a quick acquisition.
let closes = vector(3)
let closes[0] = first_close
let closes[1] = later_close
let closes[2] = high_close
let acquired = 0
let worst_ns = 0
let high_ns = -1
foreach index 0 1 2
  unlet close finish window end_value end_pin distance end_error_mv
  let close = closes[$index]
  let finish = close + 2u - 1n
  let window = close + 1.9u
  meas tran end_value avg v(sampled) from=$&window to=$&finish
  meas tran end_pin avg v(pin) from=$&window to=$&finish
  let end_error_mv = (end_value - end_pin / 3) * 1e3
  let distance = abs(v(sampled) - end_value)
  let last = -1
  meas tran last when distance=1m cross=last from=$&close to=$&finish
  if last lt close
    let last = close
  end
  if abs(end_error_mv) lt 20
    let acquisition_ns = (last - close) * 1e9
    echo "acquisition $index: $&acquisition_ns ns, end value $&end_value V, $&end_error_mv mV from a third of the pin"
    if $index eq 2
      let high_ns = acquisition_ns
    else
      let acquired = acquired + 1
      if acquisition_ns gt worst_ns
        let worst_ns = acquisition_ns
      end
    end
  else
    echo "acquisition $index: no time, end value $&end_value V"
  end
end

* Take the peak of OUT above a third of the pin over every acquisition from 0 V
* OUT resting below a third of the pin counts as no excursion, 0 mV.
let difference = v(out) - v(pin) / 3
let peak_mv = 0
foreach start 3u 6u 7u 8u 9u
  unlet begin stop peak
  let begin = $start
  let stop = begin + 0.3u
  if (begin eq 3u) or (begin eq 9u)
    let stop = begin + 2u
  end
  meas tran peak max difference from=$&begin to=$&stop
  if peak * 1e3 gt peak_mv
    let peak_mv = peak * 1e3
  end
end

* Report only when the first judged acquisition follows ready within one frame
if (ready_to_first_us gt 0) and (ready_to_first_us lt 1)
  if acquired eq 2
    let acquisition_ns = worst_ns
    echo "acquisition_ns = $&acquisition_ns"
    echo "peak_mv = $&peak_mv"
  end
  if high_ns ge 0
    let acquisition_high_ns = high_ns
    echo "acquisition_high_ns = $&acquisition_high_ns"
  end
else
  echo "the first judged acquisition does not follow ready within 1 us, no figures"
end
.endc

.end
