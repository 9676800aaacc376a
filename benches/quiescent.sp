Quiescent current of the output stage

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin at mid range through the source resistance
VSOURCE SOURCE 0 2.325
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 PWL(0 0 0.5u 0 0.502u {vdd})
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
* Read the reference and both output devices by instance name, so schematic only
save v(out) v(avdd) v(xdut.tap) v(xdut.enable5)
+ @m.xdut.xbuffer.xmdiode.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xbuffer.xmsource.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xbuffer.xmsink.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5n 8u

* Average over the last microsecond, after the wake-up
meas tran iref avg @m.xdut.xbuffer.xmdiode.msky130_fd_pr__pfet_g5v0d10v5[id] from=7u to=8u
meas tran source avg @m.xdut.xbuffer.xmsource.msky130_fd_pr__pfet_g5v0d10v5[id] from=7u to=8u
meas tran sink avg @m.xdut.xbuffer.xmsink.msky130_fd_pr__nfet_g5v0d10v5[id] from=7u to=8u
meas tran enable5 avg v(xdut.enable5) from=7u to=8u
let difference = v(out) - v(xdut.tap)
meas tran offset avg difference from=7u to=8u
let iref_ua = abs(iref) * 1e6
let source_ua = abs(source) * 1e6
let sink_ua = abs(sink) * 1e6
let offset_mv = offset * 1e3
echo "enable5_v = $&enable5"
echo "offset_mv = $&offset_mv"

* Accept only the running state, bias above 2 uA, ENABLE5 high and OUT on TAP
let running = (iref_ua gt 2) and (enable5 gt 0.9 * v(avdd)[0]) and (abs(offset_mv) lt 5)
echo "running_state = $&running"

* Compare the mean of both output devices with six times the reference
* XMSTACK_P1 and XMSTACK_N1 are a sixth of XMSOURCE and XMSINK and carry the reference each.
let design_ratio = 6
let quiescent_ratio = (source_ua + sink_ua) / 2 / iref_ua
let ratio_error_pct = (quiescent_ratio / design_ratio - 1) * 100
if running eq 1
  echo "iref_ua = $&iref_ua"
  echo "source_ua = $&source_ua"
  echo "sink_ua = $&sink_ua"
  echo "quiescent_ratio = $&quiescent_ratio"
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "bias or enable not in the running state, no quiescent figures"
end
.endc

.end
