Buffer loop stability with the divider on INP

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Enable through a kit buffer for each copy, low for the first microsecond
* The DC value is high, so the operating point of the AC analysis is the enabled one.
VREQUEST REQUEST 0 DC {vdd} PWL(0 0 1u 0 1.002u {vdd})
XDRIVER_LOADED REQUEST 0 0 VLOGIC VLOGIC ENABLE_LOADED sky130_fd_sc_hd__buf_2
XDRIVER_OPEN REQUEST 0 0 VLOGIC VLOGIC ENABLE_OPEN sky130_fd_sc_hd__buf_2

* Pin through the source resistance of each copy
VSOURCE SOURCE 0 2.4
RSOURCE_LOADED SOURCE PIN_LOADED 50
RSOURCE_OPEN SOURCE PIN_OPEN 50

* Core, buffer and bias with the 2 pF load on OUT
* The reference current is read in a 0 V source between the bias and the buffer, since
* a drawn buffer renumbers its devices.
XCORE_LOADED PIN_LOADED TAP_LOADED ENABLE_LOADED ENABLE5_LOADED ENABLE5_B_LOADED VDD AVDD 0 scaler_core
XBUFFER_LOADED TAP_LOADED INN_LOADED OUT_LOADED IREF_LOADED ENABLE5_LOADED ENABLE5_B_LOADED AVDD 0 scaler_buffer
VIREF_LOADED IREF_LOADED SINK_LOADED 0
XBIAS_LOADED SINK_LOADED ENABLE5_LOADED ENABLE5_B_LOADED AVDD 0 scaler_bias
XLOAD OUT_LOADED 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* The same with the ADC's sampling switch open
* OUT sees its wiring and the off switch, with the sampling capacitor behind it, as it does
* for most of each frame.
XCORE_OPEN PIN_OPEN TAP_OPEN ENABLE_OPEN ENABLE5_OPEN ENABLE5_B_OPEN VDD AVDD 0 scaler_core
XBUFFER_OPEN TAP_OPEN INN_OPEN OUT_OPEN IREF_OPEN ENABLE5_OPEN ENABLE5_B_OPEN AVDD 0 scaler_buffer
VIREF_OPEN IREF_OPEN SINK_OPEN 0
XBIAS_OPEN SINK_OPEN ENABLE5_OPEN ENABLE5_B_OPEN AVDD 0 scaler_bias
XSAMPLE OUT_OPEN 0 SAMPLED 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XHOLD SAMPLED 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Start both biases in their running state
.nodeset v(xbias_loaded.vn)=0.9 v(xbias_loaded.vp)={avdd-1.5} v(xbias_loaded.sense)=0
.nodeset v(xbias_open.vn)=0.9 v(xbias_open.vp)={avdd-1.5} v(xbias_open.sense)=0

* Break each loop in series, V(INN) = V(OUT) + vinj
VINJ_LOADED INN_LOADED OUT_LOADED DC 0 AC 1
VINJ_OPEN INN_OPEN OUT_OPEN DC 0 AC 1

.control
save v(out_loaded) v(inn_loaded) v(out_open) v(inn_open) v(tap_loaded) v(tap_open) v(avdd)
save v(enable5_loaded) v(enable5_open)
save i(viref_loaded) i(viref_open)

* Wake from power-down
tran 10n 6u
meas tran iref_off find i(viref_loaded) at=0.9u
meas tran iref_on avg i(viref_loaded) from=5u to=6u
let iref_off_ua = iref_off * 1e6
let iref_wake_ua = iref_on * 1e6
echo "iref_off_ua = $&iref_off_ua"
echo "iref_wake_ua = $&iref_wake_ua"

* Sweep the output level through the pin, OUT = PIN / 3, with both loads
setplot const
let margins = vector(10) * 0 + 1000
let running = 1
let judged = 0
let crossed = 0
foreach level 0 0.45 2.4 4.2 5.0
  alter VSOURCE DC = $level

  * Show that each bias runs at its intended current, each buffer is enabled and follows TAP
  op
  foreach load loaded open
    let out_v = v(out_$load)
    let follow_mv = (v(out_$load) - v(tap_$load)) * 1e3
    let iref_ua = i(viref_$load) * 1e6
    let enable5_v = v(enable5_$load)
    echo "$load load, pin $level V: OUT $&out_v V, OUT less TAP $&follow_mv mV, IREF $&iref_ua uA, ENABLE5 $&enable5_v V"
    if (iref_ua < 2) or (enable5_v < 0.9 * v(avdd)) or (abs(follow_mv) > 20)
      echo "bias, enable or output not in the running state with the pin at $level V"
      let running = 0
    end
  end

  * Take the loop gain T = -V(OUT)/V(INN) of each copy
  * A level whose loop gain stays below 0 dB from 10 Hz up has no crossing and is stable.
  * Otherwise the margin is taken at the last downward crossing. The results are preset to
  * -1 before each measure, since a failed measure keeps the value it held before.
  ac dec 40 10 1g
  foreach load loaded open
    let loop = -v(out_$load) / v(inn_$load)
    let loop_db = db(loop)
    let loop_phase = cph(loop) * 180 / pi
    let peak_loop_db = vecmax(loop_db)
    let unity_hz = -1
    let phase_at_unity = -1000
    meas ac unity_hz when loop_db=0 fall=last
    meas ac phase_at_unity find loop_phase when loop_db=0 fall=last
    if (unity_hz gt 0) and (phase_at_unity gt -360)
      let margin_deg = 180 + phase_at_unity
      echo "$load load, pin $level V: unity gain at $&unity_hz Hz"
      echo "margin_deg = $&margin_deg"
      let margins[crossed] = margin_deg
      let crossed = crossed + 1
      let judged = judged + 1
    else
      if peak_loop_db lt 0
        echo "peak_loop_db = $&peak_loop_db"
        echo "$load load, pin $level V: loop gain below 0 dB everywhere, stable"
        let judged = judged + 1
      else
        echo "$load load, pin $level V: loop gain reaches $&peak_loop_db dB with no margin"
      end
    end
  end
  setplot const
end

* Report the worst crossing, only from running operating points with every level judged
* Levels with no crossing keep their preset of 1000 degrees.
if (running eq 1) and (judged eq 10) and (crossed gt 0)
  let phase_margin_deg = vecmin(margins)
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc

.end
