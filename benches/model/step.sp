Model characterisation: buffer steps in unity gain with 2 pF

.include @HEADER@
.include @NETLIST@

* Supplies
VAVDD avdd 0 {avdd}
VVDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}

* Enable released at 0.5 us, well before the first step
VREQUEST request 0 PWL(0 0 0.5u 0 0.502u {vdd})
XDRIVER request 0 0 vlogic vlogic enable sky130_fd_sc_hd__buf_2

* Pin steps 0.45 V to 4.2 V at 3 us and back at 6 us, with 10 ns edges
* The buffer sees a real source: the 50 ohm pin source through the divider and the
* tap capacitor, so OUT steps 0.15 V to 1.4 V and back.
VSOURCE source 0 PWL(0 0.45 3u 0.45 3.01u 4.2 6u 4.2 6.01u 0.45)
RSOURCE source pin 50
XDUT pin out enable vdd avdd 0 scaler_top

* ADC sampling load
XLOAD out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(out)
tran 1n 9u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)
.endc

.end
