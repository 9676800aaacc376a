Voltage across the MIM capacitors of the macro

.include $ROOT/cells/scaler_top.spice
.param vin = 5.0

* Supplies and pin ramped from 0 V
* The supplies rise in the transient from 1 to 11 us, so no operating point decides the
* state that the capacitors start from. The pin rises with them and stays below AVDD.
VAVDD AVDD 0 PWL(0 0 1u 0 11u {avdd})
VVDD VDD 0 PWL(0 0 1u 0 11u {vdd})
VLOGIC VLOGIC 0 PWL(0 0 1u 0 11u {vdd})
VGROUND VSS 0 0

* Pin through the source resistance
* Full-range steps with 10 ns edges, down at 23 us and up again at 27 us.
VSOURCE SOURCE 0 PWL(0 0 1u 0 11u {vin} 23u {vin} 23.01u 0 27u 0 27.01u {vin})
RSOURCE SOURCE PIN 50

* Enable through a kit buffer on its own supply
* Power-down through the ramp, wake-up at 15 us and power-down again at 33 us.
VREQUEST REQUEST 0 PWL(0 0 15u 0 15.002u {vdd} 33u {vdd} 33.002u 0)
XDRIVER REQUEST VSS VSS VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Device
XDUT PIN OUT ENABLE VDD AVDD VSS scaler_top

* ADC sampling network, as in the kick-back testbench
* The capacitor is reset to 0 V until 19.95 us, then sampled from 20 us until 31.5 us, so
* that it kicks OUT from 0 V and loads it through the full-range steps.
XSAMPLE OUT SAMPLE_GATE SAMPLED VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRESET SAMPLED RESET_GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHOLD SAMPLED VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
VSAMPLE SAMPLE_GATE 0 PWL(0 0 20u 0 20.001u {avdd} 31.5u {avdd} 31.501u 0)
VRESET_GATE RESET_GATE 0 PWL(0 0 1u 0 11u {avdd} 19.95u {avdd} 19.951u 0)

.control
* Capacitor list
* One line a capacitor: its cell, its instance in that cell, and its two plates as nets of
* this deck. Every MIM capacitor of the macro is listed here, and none of the testbench's.
* tests/test_capacitor_list.py compares the block between the two marker comments with the
* MIM instances of cells/, so a capacitor added to a cell must be added here too.
set capacitors = ( )
set capacitors = ( $capacitors scaler_buffer XCMILLER xdut.xbuffer.miller out )
set capacitors = ( $capacitors scaler_buffer XCCOUPLE xdut.xbuffer.pgate xdut.xbuffer.coupling )
set capacitors = ( $capacitors scaler_core XC1 xdut.tap xdut.xcore.foot )
* End of the capacitor list

* Save both plates of every listed capacitor
save v(out) v(pin) v(sampled) v(avdd) v(xdut.tap) v(xdut.enable5)
set position = 0
foreach word $capacitors
  if $position eq 2
    save v($word)
  end
  if $position eq 3
    save v($word)
  end
  let next = ($position + 1) % 4
  set position = "$&next"
end

* Save the pair's well and sources
* The well is fed from AVDD through a low-pass, so it must keep up with the ramp. Its
* lowest voltage above the tail is printed as well_margin_v. A diode drop below zero, the
* pair's source junctions would conduct into the well.
save v(xdut.xbuffer.well) v(xdut.xbuffer.tail)

tran 2n 36u

* Check each state of the sequence
* Power-down after the ramp, the woken output, the sampled capacitor after its kick, both
* ends of the full-range steps and power-down at the end. Each is averaged over 100 ns.
let top = v(avdd)[length(v(avdd)) - 1]
unlet pin_high pin_low enable_ramp out_ramp enable_woken out_woken sampled_kick out_low out_high enable_end out_end
meas tran pin_high avg v(pin) from=19.8u to=19.9u
meas tran pin_low avg v(pin) from=26.8u to=26.9u
meas tran enable_ramp avg v(xdut.enable5) from=14.8u to=14.9u
meas tran out_ramp avg v(out) from=14.8u to=14.9u
meas tran enable_woken avg v(xdut.enable5) from=19.8u to=19.9u
meas tran out_woken avg v(out) from=19.8u to=19.9u
meas tran sampled_kick avg v(sampled) from=22.8u to=22.9u
meas tran out_low avg v(out) from=26.8u to=26.9u
meas tran out_high avg v(out) from=30.8u to=30.9u
meas tran enable_end avg v(xdut.enable5) from=35.8u to=35.9u
meas tran out_end avg v(out) from=35.8u to=35.9u
let powered_down = (enable_ramp lt 0.1 * top) and (out_ramp lt 0.05) and (enable_end lt 0.1 * top) and (out_end lt 0.05)
let third = pin_high / 3
let woken = (enable_woken gt 0.9 * top) and (abs(out_woken - third) lt 0.02)
let followed = (abs(sampled_kick - third) lt 0.02) and (abs(out_low - pin_low / 3) lt 0.02) and (abs(out_high - third) lt 0.02)
let intended = powered_down and woken and followed
echo "sequence: powered down $&powered_down, woken $&woken, kick and steps followed $&followed"

* Take each capacitor's largest voltage across its plates
let stress = 0
let listed = 0
set position = 0
foreach word $capacitors
  if $position eq 1
    set instance = $word
  end
  if $position eq 2
    set plate = $word
  end
  if $position eq 3
    let across = abs(v($plate) - v($word))
    let peak = vecmax(across)
    if intended eq 1
      echo "peak_v_$instance = $&peak"
    end
    if peak gt stress
      let stress = peak
    end
    let listed = listed + 1
  end
  let next = ($position + 1) % 4
  set position = "$&next"
end

* Take the well's lowest voltage above the tail
let well_margin = vecmin(v(xdut.xbuffer.well) - v(xdut.xbuffer.tail))

* Report only a run that went through every state
if (intended eq 1) and (listed gt 0)
  let stress_v = stress
  let well_margin_v = well_margin
  echo "stress_v = $&stress_v"
  echo "well_margin_v = $&well_margin_v"
else
  echo "the run missed a state of the sequence, no stress_v or well_margin_v"
end
.endc

.end
