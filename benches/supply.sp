Supply rejection from AVDD and VDD to OUT

.include $ROOT/cells/scaler_top.spice
.param vin = 2.325

* Supplies, ripple on AVDD first
VAVDD AVDD 0 DC {avdd} AC 1
VVDD VDD 0 DC {vdd} AC 0
VLOGIC VLOGIC 0 {vdd}

* Enable through a kit buffer on its own supply
VREQUEST REQUEST 0 {vdd}
XDRIVER REQUEST 0 0 VLOGIC VLOGIC ENABLE sky130_fd_sc_hd__buf_2

* Pin through the source resistance
VSOURCE SOURCE 0 {vin}
RSOURCE SOURCE PIN 50

* Device and ADC sampling load
XDUT PIN OUT ENABLE VDD AVDD 0 scaler_top
XLOAD OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Start the bias in its running state
.nodeset v(xdut.xbias.vn)=0.9 v(xdut.xbias.vp)={avdd-1.5} v(xdut.xbias.sense)=0

.control
save v(out) v(avdd) v(xdut.tap) v(xdut.iref) v(xdut.enable5)
let running = 0
let points = 0

* Show the running state from nets
* A failed operating point falls back to a transient one, which can leave the bias at zero
* current or the shifter unflipped, so the state is judged from what the solution holds.
op
let enable5_v = v(xdut.enable5)
let iref_drop_v = v(avdd) - v(xdut.iref)
let follow_mv = (v(out) - v(xdut.tap)) * 1e3
echo "running state: ENABLE5 $&enable5_v V, AVDD less IREF $&iref_drop_v V, OUT less TAP $&follow_mv mV"
let running = (enable5_v gt 0.9 * v(avdd)) and (iref_drop_v gt 0.7) and (abs(follow_mv) lt 20)
if running eq 0
  echo "not the running state, no rejection figures"
end

* Sweep the AVDD ripple at 100 points a decade
* The class-AB stage's dip near 10 to 13 MHz is a few percent wide, so a coarser grid can
* step over its bottom. The point count is kept in the constant plot and taken from the
* AC plot's frequency vector, so that a failed analysis, which leaves the operating
* point's OUT in the current plot, gives no figure. A transfer of exactly zero, which only
* an ideal path gives, reads as 400 dB instead of stopping db.
ac dec 100 1k 100meg
let points = length(frequency)
let rejection = -db(mag(v(out)) + 1e-20)
unlet avdd_at_1mhz
meas ac avdd_at_1mhz find rejection at=1meg
let rejection_worst_db = vecmin(rejection)
let worst_index = 0
let index = 0
while index lt points
  if rejection[index] eq rejection_worst_db
    let worst_index = index
  end
  let index = index + 1
end
let worst_hz = frequency[worst_index]
echo "lowest AVDD rejection at $&worst_hz Hz over $&points points"
if (running eq 1) and (points eq 501)
  echo "avdd_rejection_1mhz_db = $&avdd_at_1mhz"
  echo "avdd_rejection_worst_db = $&rejection_worst_db"
end

* Move the ripple to VDD alone
alter @vavdd[acmag] = 0
alter @vvdd[acmag] = 1
setplot const
let points = 0
ac dec 100 1k 100meg
let points = length(frequency)
let vdd_rejection = -db(mag(v(out)) + 1e-20)
unlet vdd_at_1mhz
meas ac vdd_at_1mhz find vdd_rejection at=1meg
if (running eq 1) and (points eq 501)
  echo "vdd_rejection_1mhz_db = $&vdd_at_1mhz"
end
.endc

.end
