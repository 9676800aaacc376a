Buffer offset in unity gain

.param vin = 0.775

* Supplies and enable levels
VAVDD AVDD 0 {avdd}
VENABLE5 ENABLE5 0 {avdd}
VENABLE5_B ENABLE5_B 0 0

* Reference current from an ideal sink
* The bias block is not part of this bench, so its 5 uA is drawn by a current source
* and only the buffer's own mismatch reaches the figure.
IREF IREF 0 5u

* Input, buffer in unity gain and the ADC's sampling capacitor
VINP INP 0 {vin}
XDUT INP OUT OUT IREF ENABLE5 ENABLE5_B AVDD 0 scaler_buffer
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
op

* Accept only the running state, with the bias diode on and OUT near INP
let iref_drop_v = v(avdd) - v(iref)
let difference_mv = (v(out) - v(inp)) * 1e3
echo "running state: AVDD less IREF $&iref_drop_v V, OUT less INP $&difference_mv mV"
if (iref_drop_v > 0.7)
  if (abs(difference_mv) < 50)
    let offset_mv = difference_mv
    print offset_mv
  end
end
.endc

.end
