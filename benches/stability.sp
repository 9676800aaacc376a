Buffer loop stability with the divider on INP

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Enable through a kit buffer, low for the first microsecond
* The DC value is high, so the operating point of the AC analysis is the enabled one.
VREQUEST REQUEST 0 DC {vdd} PWL(0 0 1u 0 1.002u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Pin through the source resistance
VSOURCE SOURCE 0 2.4
RSOURCE SOURCE PIN 50

* Core, buffer and bias
XCORE PIN TAP ENABLE ENABLE5 ENABLE5_B VDD AVDD 0 scaler_core
XBUFFER TAP INN OUT IREF ENABLE5 ENABLE5_B AVDD 0 scaler_buffer
XBIAS IREF ENABLE5 ENABLE5_B AVDD 0 scaler_bias
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Start the bias in its running state
.nodeset v(xbias.vn)=0.9 v(xbias.vp)={avdd-1.5} v(xbias.sense)=0

* Break the loop in series, V(INN) = V(OUT) + vinj
VINJ INN OUT DC 0 AC 1

.control
* Read the reference current in the buffer's diode
save v(out) v(inn) v(enable5) v(avdd) @m.xbuffer.xmdiode.msky130_fd_pr__pfet_g5v0d10v5[id]

* Wake from power-down
tran 10n 6u
meas tran enable5_off find v(enable5) at=0.9u
meas tran iref_off find @m.xbuffer.xmdiode.msky130_fd_pr__pfet_g5v0d10v5[id] at=0.9u
meas tran iref_on avg @m.xbuffer.xmdiode.msky130_fd_pr__pfet_g5v0d10v5[id] from=5u to=6u
let iref_off_ua = iref_off * 1e6
let iref_wake_ua = iref_on * 1e6
echo "iref_off_ua = $&iref_off_ua"
echo "iref_wake_ua = $&iref_wake_ua"

* Sweep the output level through the pin, OUT = PIN / 3
setplot const
let margins = vector(3)
let running = 1
let index = 0
let measured = 0
foreach level 0.45 2.4 4.2
  alter VSOURCE DC = $level

  * Show that the bias runs at its intended current and the buffer is enabled
  op
  let out_v = v(out)
  let iref_ua = @m.xbuffer.xmdiode.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
  let enable5_v = v(enable5)
  echo "out_v = $&out_v"
  echo "iref_ua = $&iref_ua"
  echo "enable5_v = $&enable5_v"
  if (iref_ua < 2) or (enable5_v < 0.9 * v(avdd))
    echo "bias or enable not in the running state at OUT = $&out_v V"
    let running = 0
  end

  * Take the loop gain T = -V(OUT)/V(INN) at unity
  * The results are cleared first, since a failed measure keeps the last level's value.
  ac dec 40 10 1g
  let loop = -v(out) / v(inn)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  unlet unity_hz phase_at_unity
  meas ac unity_hz when loop_db=0
  meas ac phase_at_unity find loop_phase when loop_db=0
  if (unity_hz gt 0) and (phase_at_unity gt -360)
    let margin_deg = 180 + phase_at_unity
    echo "margin_deg = $&margin_deg"
    let margins[index] = margin_deg
    let measured = measured + 1
  else
    echo "no unity gain crossing with the pin at $level V"
  end
  let index = index + 1
  setplot const
end

* Report the worst level, only from running operating points with every level measured
if (running eq 1) and (measured eq 3)
  let phase_margin_deg = vecmin(margins)
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc

.end
