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
* Show the operating point: latch state, bias line and buffer offset
op
let latch = v(xdut.enable5)
let tap = v(xdut.tap)
let iref_drop_v = v(avdd) - v(xdut.iref)
let offset_mv = (v(out) - v(xdut.tap)) * 1e3
echo "enable5_v = $&latch"
echo "tap_v = $&tap"
echo "iref_drop_v = $&iref_drop_v"
echo "offset_mv = $&offset_mv"

* Accept only the running state
* The bias line sits a diode drop below AVDD once the reference runs, and at AVDD when it
* does not, so it is read from nets that the extraction keeps.
let running = (iref_drop_v gt 0.7) and (latch gt 0.9 * v(avdd)) and (abs(offset_mv) lt 5)
echo "running_state = $&running"
set running = "$&running"

* Give every nfet_g5v0d10v5 on in triode plain thermal channel noise
* The kit's tnoimod = 1 gives such a device NaN channel noise, which ngspice drops from
* the total without a word. The devices are picked from the operating point, since the
* extracted core renumbers them, and tnoimod = 0 gives the expected 4kT/Ron.
* altshow lists one device a block with its whole name and model, which the table cuts short.
set altshow
show m : vgs vds vdsat vth > devices.txt
set triode_devices = -1
shell python3 $ROOT/benches/noise_devices.py triode devices.txt triode.cir
source triode.cir
echo "triode_devices = $triode_devices"

* Run the noise analysis from 1 Hz to 1 MHz
noise v(out) VSOURCE dec 20 1 1meg 1

* Count the devices whose contribution is NaN
setplot noise2
print all > contributions.txt
set nan_contributions = -1
shell python3 $ROOT/benches/noise_devices.py nan contributions.txt nan.cir
source nan.cir
echo "nan_contributions = $nan_contributions"
set trusted = 0
if ($running eq 1) and ($triode_devices ge 0) and ($nan_contributions eq 0)
  set trusted = 1
end

* Pick 10 kHz, which is point 80 of the sweep at 20 points a decade
setplot noise1
let density_nv = onoise_spectrum[80] * 1e9
let density_frequency = frequency[80]
echo "density_frequency_hz = $&density_frequency"
if abs(density_frequency - 10k) ge 1
  echo "point 80 is not 10 kHz, no density_nv"
else
  if $trusted eq 1
    echo "density_nv = $&density_nv"
  end
end

* Take the total over the whole sweep
setplot noise2
let total_uv = onoise_total * 1e6
if $trusted eq 1
  echo "total_uv = $&total_uv"
else
  echo "not the running state, or NaN noise, so no density_nv or total_uv"
end
.endc

.end
