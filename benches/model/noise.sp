Model characterisation: output noise density

.include @HEADER@
.include @NETLIST@

* Supplies
VAVDD avdd 0 {avdd}
VVDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}

* Pin at mid range through the source resistance, enable held high
VSOURCE source 0 DC 2.325 AC 1
RSOURCE source pin 50
VREQUEST request 0 {vdd}
XDRIVER request 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_2
XDUT pin out enable vdd avdd 0 scaler_top
XLOAD out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Running state of the bias, as in the startup deck
.nodeset v(xdut.xbias.vn)=0.9 v(xdut.xbias.vp)={avdd-1.5} v(xdut.xbias.sense)=0

.control
op
let running = (v(xdut.enable5) gt 0.9 * v(avdd)) and (v(avdd) - v(xdut.iref) gt 0.7) and (abs(v(out) - v(xdut.tap)) lt 0.005)
echo "noise_running = $&running"

* Give every nfet_g5v0d10v5 on in triode plain thermal channel noise, as the noise bench does
set altshow
show m : vgs vds vdsat vth > devices.txt
set triode_devices = -1
shell python3 @ROOT@/benches/noise_devices.py triode devices.txt triode.cir
source triode.cir
echo "noise_triode_devices = $triode_devices"

* Ten points a decade from 1 kHz to 1 MHz
noise v(out) VSOURCE dec 10 1k 1meg 1

* Count the devices whose contribution is NaN
setplot noise2
print all > contributions.txt
set nan_contributions = -1
shell python3 @ROOT@/benches/noise_devices.py nan contributions.txt nan.cir
source nan.cir
echo "noise_nan_contributions = $nan_contributions"

* Write the output spectrum
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc

.end
