Capacitor stress of the test amplifier

.control
* Capacitor list
set capacitors = ( )
set capacitors = ( $capacitors amplifier XCMILLER xdut.first out )
set capacitors = ( $capacitors amplifier XCLOAD out vss )
set capacitors = ( $capacitors amplifier XCEXTRA inp vss )
* End of the capacitor list
.endc

.end
