Capacitor stress of the test amplifier

.control
set capacitors = ( )
set capacitors = ( $capacitors amplifier XCMILLER xdut.first out )
set capacitors = ( $capacitors amplifier XCLOAD out vss )
.endc

.end
