Model characterisation: static transfer of the top cell at two pin levels

.include @HEADER@
.include @NETLIST@

* Supplies
VAVDD avdd 0 {avdd}
VVDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}

* Pin through the source resistance, enable held high through a kit buffer
VSOURCE source 0 0.45
RSOURCE source pin 50
VREQUEST request 0 {vdd}
XDRIVER request 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_2
XDUT pin out enable vdd avdd 0 scaler_top
XLOAD out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Running state of the bias, as in the startup deck
.nodeset v(xdut.xbias.vn)=0.9 v(xdut.xbias.vp)={avdd-1.5} v(xdut.xbias.sense)=0

.control
* Solve each pin level and print whether the latch and bias are running:
* ENABLE5 high, the bias line a diode drop below AVDD and OUT on TAP.
foreach level 0.45 4.2
  alter vsource dc = $level
  op
  let pin_v = v(pin)
  let out_v = v(out)
  let iref_drop_v = v(avdd) - v(xdut.iref)
  let running = (v(xdut.enable5) gt 0.9 * v(avdd)) and (iref_drop_v gt 0.7) and (abs(v(out) - v(xdut.tap)) lt 0.005)
  echo "op_level = $level"
  echo "op_pin_v = $&pin_v"
  echo "op_out_v = $&out_v"
  echo "op_iref_drop_v = $&iref_drop_v"
  echo "op_running = $&running"
end
.endc

.end
