# Pin divider core layout

# Coordinates are in um from the core's lower-left corner.

# Paint one rectangle in um; corners may be expressions
proc paint_box {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3f [expr $value]]
    }
    box values {*}[lmap value $corners {string cat $value um}]
    paint $layer
    return [list $layer {*}$corners]
}

# Drop one via1 cut with its metal pads, centred at a point
proc place_via1 {x y} {
    set x [expr $x]
    set y [expr $y]
    paint_box metal1 $x-0.16 $y-0.16 $x+0.16 $y+0.16
    paint_box metal2 $x-0.16 $y-0.16 $x+0.16 $y+0.16
    paint_box via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
}

# Draw one kit device centred at a point
# The generators always draw at the cell origin, so draw into a scratch
# cell, place it and flatten it into the current cell.
proc place_device {device x y parameters} {
    set merged [dict merge [sky130::${device}_defaults] $parameters]
    set scratch ${device}_[incr ::device_count]
    cellname create $scratch
    pushstack $scratch
    box values 0 0 0 0
    sky130::${device}_draw $merged
    popstack
    box values [expr $x]um [expr $y]um [expr $x]um [expr $y]um
    flatten -doinplace [getcell $scratch child 0 0]
    cellname delete $scratch
}

# Draw the divider row and its guard ring
proc draw_divider {x y} {
    # divider row: returns a dict of terminal rectangles {layer x1 y1 x2 y2}
    return [dict create]
}

# Draw the tap capacitor
proc draw_tap_capacitor {x y} {
    return [dict create]
}

# Draw the foot switch
proc draw_foot_switch {x y} {
    # Centre the device in its 9.41 by 11.87 um region
    set cx [expr {$x + 4.455}]
    set cy [expr {$y + 5.935}]
    place_device sky130_fd_pr__nfet_g5v0d10v5 $cx $cy {w 9 l 0.5 nf 8 botc 0}

    # Strap the gates and bring GATE5 out to the right
    paint_box metal1 $cx-2.995 $cy+4.505 $cx+4.7 $cy+4.825
    place_via1 $cx+4.45 $cy+4.665
    dict set pins GATE5 [paint_box metal2 $cx+4.29 $cy+4.505 $x+9.41 $cy+4.825]

    # Tie the bottom of the guard ring to the source strap
    paint_box metal1 $x+0.3 $y+0.3 $x+8.6 $y+1.1
    paint_box mcon $x+0.7 $cy-5.395 $x+8.2 $cy-5.225
    paint_box via1 $x+0.4 $y+0.33 $x+8.5 $y+1.07
    dict set pins VSS [paint_box metal2 $x $y $x+9.41 $y+1.1]

    # Comb the sources down to VSS and the drains up to FOOT
    # The outer strips are sources, so FOOT carries only the four inner drains.
    for {set strip 0} {$strip < 9} {incr strip} {
        set column [expr {$cx - 3.16 + 0.79 * $strip}]
        if {$strip % 2 == 0} {
            paint_box metal1 $column-0.16 $y+1.0 $column+0.16 $cy+4.345
            paint_box via1 $column-0.13 $y+1.31 $column+0.13 $cy+4.285
            paint_box metal2 $column-0.16 $y $column+0.16 $cy+4.315
        } else {
            paint_box metal1 $column-0.16 $cy-4.655 $column+0.16 $cy+4.345
            paint_box via1 $column-0.13 $y+1.45 $column+0.13 $cy+4.285
            paint_box metal2 $column-0.16 $y+1.42 $column+0.16 $cy+4.96
        }
    }
    dict set pins FOOT [paint_box metal2 $cx-2.53 $cy+4.96 $cx+2.53 $y+11.87]

    dict set pins bbox [list $x $y [expr {$x + 9.41}] [expr {$y + 11.87}]]
    return $pins
}

# Draw the level shifter
proc draw_level_shifter {x y} {
    # Set the VSS tap line, the AVDD tap line and the four tracks
    # The NMOS stand on the VSS line and the 5 V PMOS hang under the AVDD line,
    # in 19.6 by 14 um; every gate and drain reaches its track by a metal2 stub.
    set vss [expr {$y + 0.6}]
    set avdd [expr {$y + 13.4}]
    set enable [expr {$y + 6.06}]
    set enable_b [expr {$y + 6.66}]
    set latch_n [expr {$y + 7.26}]
    set latch_p [expr {$y + 7.86}]

    # Place the 1.8 V inverter
    # Its PMOS sits in the bottom row, 6 um from the AVDD well, in its own VDD well.
    set nfet_01v8 sky130_fd_pr__nfet_01v8
    set pfet_01v8 sky130_fd_pr__pfet_01v8
    place_device $pfet_01v8 $x+2.38 $vss+1.655 {w 2 l 0.5 nf 1 botc 0}
    place_device $nfet_01v8 $x+5.18 $vss+1.13 {w 1 l 0.5 nf 1 botc 0}

    # Place the pull-downs and output NMOS
    # Neighbouring guard rings overlap by all but 0.04 um, not fully: the
    # n-tip implants of two NMOS on a shared ring side would sit 0.68 um
    # apart, under the 0.7 um that hvntm.2 asks.
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    place_device $nfet $x+9.0 $vss+2.81 {w 4 l 0.5 nf 1 botc 0}
    place_device $nfet $x+11.17 $vss+2.81 {w 4 l 0.5 nf 1 botc 0}
    foreach column {13.34 15.51 17.68} {
        place_device $nfet $x+$column $vss+1.81 {w 2 l 0.5 nf 1 botc 0}
    }

    # Place the latch and output PMOS in one AVDD well
    # The output PMOS keep the NMOS pitch, so each inverter's stubs run straight.
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    place_device $pfet $x+3.83 $avdd-1.335 {w 1 l 4 nf 1 topc 0}
    place_device $pfet $x+9.46 $avdd-1.335 {w 1 l 4 nf 1 topc 0}
    foreach column {13.34 15.51 17.68} {
        place_device $pfet $x+$column $avdd-2.835 {w 4 l 0.5 nf 1 topc 0}
    }

    # Tie the VDD well and the source of XMP0
    paint_box metal1 $x+0.3 $y+0.3 $x+3.5 $y+0.9
    paint_box mcon $x+1.5 $vss-0.085 $x+3.26 $vss+0.085
    paint_box metal1 $x+2.66 $vss $x+2.89 $vss+0.6
    paint_box via1 $x+0.4 $y+0.33 $x+3.4 $y+0.87
    dict set pins VDD [paint_box metal2 $x $y $x+3.5 $y+0.9]

    # Tie the NMOS sources and substrate taps to VSS
    paint_box metal1 $x+3.9 $y+0.3 $x+18.9 $y+0.9
    paint_box mcon $x+4.3 $vss-0.085 $x+6.06 $vss+0.085
    paint_box mcon $x+8.0 $vss-0.085 $x+18.5 $vss+0.085
    foreach source {5.575 9.395 11.565 13.735 15.905 18.075} {
        paint_box metal1 $x+$source-0.115 $vss $x+$source+0.115 $vss+0.7
    }
    paint_box via1 $x+4.0 $y+0.33 $x+18.8 $y+0.87
    dict set pins VSS [paint_box metal2 $x+3.9 $y $x+19.6 $y+0.9]

    # Tie the PMOS sources and well taps to AVDD
    paint_box metal1 $x+0.75 $avdd-0.3 $x+19.0 $avdd+0.3
    paint_box mcon $x+1.0 $avdd-0.085 $x+18.5 $avdd+0.085
    foreach source {5.975 11.605 13.735 15.905 18.075} {
        paint_box metal1 $x+$source-0.115 $avdd-0.8 $x+$source+0.115 $avdd
    }
    paint_box via1 $x+18.4 $avdd-0.27 $x+18.97 $avdd+0.27
    dict set pins AVDD [paint_box metal2 $x+18.3 $avdd-0.3 $x+19.6 $avdd+0.3]

    # Lay the four tracks
    paint_box metal1 $x+0.34 $enable-0.16 $x+9.66 $enable+0.16
    paint_box metal1 $x+1.825 $enable_b-0.16 $x+11.83 $enable_b+0.16
    paint_box metal1 $x+1.525 $latch_n-0.16 $x+18.34 $latch_n+0.16
    paint_box metal1 $x+3.67 $latch_p-0.16 $x+16.17 $latch_p+0.16
    place_via1 $x+0.5 $enable
    dict set pins ENABLE [paint_box metal2 $x $enable-0.16 $x+0.66 $enable+0.16]

    # Drop the gate vias beside the gate contacts
    # Each entry is the gate centre, the via's centre line and its level.
    foreach {gate column level} [list \
            2.38 2.88 $vss+2.84  5.18 5.68 $vss+1.795 \
            9.0 9.5 $vss+4.975  11.17 11.67 $vss+4.975 \
            13.34 13.84 $vss+2.975  15.51 16.01 $vss+2.975 \
            17.68 18.18 $vss+2.975 \
            3.83 3.83 $avdd-2.02  9.46 8.605 $avdd-2.02 \
            13.34 13.84 $avdd-5.02  15.51 16.01 $avdd-5.02 \
            17.68 18.18 $avdd-5.02] {
        set left [expr {min($gate - 0.23, $column)}]
        set right [expr {max($gate + 0.23, $column)}]
        paint_box metal1 $x+$left $level-0.16 $x+$right $level+0.16
        place_via1 $x+$column $level
    }

    # Drop the drain vias
    foreach {drain level} [list \
            1.985 $vss+2.315  4.785 $vss+1.315 \
            8.605 $vss+4.495  10.775 $vss+4.495 \
            12.945 $vss+2.495  15.115 $vss+2.495  17.285 $vss+2.495 \
            1.685 $avdd-1.495  7.315 $avdd-1.495 \
            12.945 $avdd-4.495  15.115 $avdd-4.495  17.285 $avdd-4.495] {
        place_via1 $x+$drain $level
    }

    # Run the metal2 stubs and their track vias
    # Each entry is the stub's centre line, its two ends and the track it taps.
    foreach {column from to track} [list \
            2.88 $vss+2.84 $enable $enable \
            5.68 $vss+1.795 $enable $enable \
            9.5 $vss+4.975 $enable $enable \
            1.985 $vss+2.315 $enable_b $enable_b \
            4.785 $vss+1.315 $enable_b $enable_b \
            11.67 $vss+4.975 $enable_b $enable_b \
            1.685 $latch_n $avdd-1.495 $latch_n \
            8.605 $vss+4.495 $avdd-2.02 $latch_n \
            13.84 $vss+2.975 $avdd-5.02 $latch_n \
            18.18 $vss+2.975 $avdd-5.02 $latch_n \
            3.83 $latch_p $avdd-2.02 $latch_p \
            7.315 $latch_p $avdd-1.495 $latch_p \
            10.775 $vss+4.495 $latch_p $latch_p \
            16.01 $vss+2.975 $avdd-5.02 $latch_p] {
        paint_box metal2 $x+$column-0.16 $from-0.16 $x+$column+0.16 $to+0.16
        place_via1 $x+$column $track
    }

    # Bring the three outputs up through the AVDD line
    foreach {name column} {ENABLE5 12.945 ENABLE5_B 15.115 GATE5 17.285} {
        paint_box metal2 $x+$column-0.16 $vss+2.335 $x+$column+0.16 $y+14.0
        dict set pins $name [paint_box metal2 \
            $x+$column-0.16 $y+13.4 $x+$column+0.16 $y+14.0]
    }

    dict set pins bbox [list $x $y [expr {$x + 19.6}] [expr {$y + 14.0}]]
    return $pins
}

# Build the core unless only the procedures are wanted
if {![info exists ::core_procedures_only]} {
    snap internal
    load scaler_core -force

    set divider [draw_divider 0 0]
    set capacitor [draw_tap_capacitor 0 0]
    set switch [draw_foot_switch 0 0]
    set shifter [draw_level_shifter 0 0]

    save scaler_core
    gds write scaler_core
    quit -noprompt
}
