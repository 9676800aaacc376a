Output noise

.include $ROOT/cells/scaler_top.spice

* Supplies
VAVDD AVDD 0 {avdd}
VVDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}

* Pin at mid range through the source resistance
VSOURCE SOURCE 0 DC 2.325 AC 1
RSOURCE SOURCE PIN 50

* Enable held high through a kit buffer
VREQUEST REQUEST 0 {vdd}
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
* Show the operating point: latch state and bias current
op
let latch = v(xdut.enable5)
let tap = v(xdut.tap)
let bias_ua = @m.xdut.xbuffer.xmdiode.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
echo "enable5_v = $&latch"
echo "tap_v = $&tap"
echo "bias_ua = $&bias_ua"

* Give the foot switch plain thermal channel noise
* The PDK's nfet_g5v0d10v5 uses tnoimod = 1, which makes the channel noise of a
* device in triode NaN or negative. The switch's own model copy is set to
* tnoimod = 0, which gives 4kT/Ron. Its bin is 21 (9 um a finger, l = 0.5 um), and
* resizing the switch makes altermod fail, which voids the run.
altermod xdut.xcore.xmsw:nhv_model.21 tnoimod=0

* Run the noise analysis from 1 Hz to 1 MHz
noise v(out) VSOURCE dec 20 1 1meg 1
setplot noise1

* Pick 10 kHz, which is point 80 of the sweep at 20 points a decade
let density_nv = onoise_spectrum[80] * 1e9
let density_frequency = frequency[80]
echo "density_frequency_hz = $&density_frequency"
if abs(density_frequency - 10k) lt 1
  echo "density_nv = $&density_nv"
else
  echo "point 80 is not 10 kHz, no density_nv"
end

* Take the total over the whole sweep
setplot noise2
let total_uv = onoise_total * 1e6
echo "total_uv = $&total_uv"
.endc

.end
