# Pin divider core layout

# Coordinates are in um from the core's lower-left corner.

source [file join [file dirname [info script]] draw.tcl]

# Draw the divider row and its guard ring
proc draw_divider {x y} {
    set pitch 3.33
    set head 52.02
    set width 48.02
    set centre [expr {$y + $head + 4.0}]
    set height [expr {2 * $head + 7.0}]
    set first [expr {$x + 2.365}]
    set unit [dict create w 2.85 l 100 guard 0]

    # Place the units
    for {set slot 0} {$slot < 14} {incr slot} {
        place_device sky130_fd_pr__res_high_po_2p85 \
            [expr {$first + $slot * $pitch}] $centre $unit
    }

    # Lift every head to a metal2 stub
    for {set slot 0} {$slot < 14} {incr slot} {
        set middle [expr {$first + $slot * $pitch}]
        foreach side {1 -1} {
            lassign [side_span $centre $side [expr {$head - 1.5}] [expr {$head - 0.5}]] y1 y2
            paint_box via1 [expr {$middle - 0.3}] $y1 [expr {$middle + 0.3}] $y2
            lassign [side_span $centre $side [expr {$head - 1.6}] [expr {$head + 2.2}]] y1 y2
            paint_box metal2 [expr {$middle - 0.4}] $y1 [expr {$middle + 0.4}] $y2
        }
    }

    # Strap the heads beyond the body ends
    # Leg A runs from PIN at the left to TAP at the right, leg B back from TAP to
    # FOOT at slot 3. PIN, TAP and FOOT all sit on bottom heads, so no rail carries
    # string current. The straps, their two-cut vias and the foot's drop put about
    # 52 Ohm in series with leg A and 28 Ohm with leg B (switch channel excluded),
    # which raises TAP by about 0.03 mV at a 4.2 V pin.
    # Each entry is the net, the side, the track and the slots joined.
    set straps {
        PIN -1 1 {1 2}      a2  -1 1 {4 5}     a4  -1 1 {7 8}    a6 -1 1 {10 11}
        TAP -1 1 {12 13 14} b2  -1 2 {6 9}
        a1   1 1 {2 4}      a3   1 1 {5 7}     a5   1 1 {8 10}   a7  1 1 {11 13}
        b3   1 2 {3 6}      b1   1 2 {9 12}
    }
    foreach {net side track slots} $straps {
        set near [expr {$head + 0.5 + ($track - 1) * 1.1}]
        lassign [side_span $centre $side $near [expr {$near + 0.6}]] y1 y2
        set x1 [expr {$first + ([lindex $slots 0] - 1) * $pitch - 0.4}]
        set x2 [expr {$first + ([lindex $slots end] - 1) * $pitch + 0.4}]
        paint_box metal1 $x1 $y1 $x2 $y2
        foreach slot $slots {
            set middle [expr {$first + ($slot - 1) * $pitch}]
            paint_box via1 $middle-0.3 $y1+0.06 $middle+0.3 $y2-0.06
        }
    }

    # Ring the row with substrate tap
    set outer [expr {$head + 2.83}]
    set left [expr {$x + 0.2}]
    set right [expr {$x + $width - 0.2}]
    set ring [list \
        $left [expr {$centre - $outer}] [expr {$left + 0.29}] [expr {$centre + $outer}] \
        [expr {$right - 0.29}] [expr {$centre - $outer}] $right [expr {$centre + $outer}] \
        $left [expr {$centre - $outer}] $right [expr {$centre - $outer + 0.29}] \
        $left [expr {$centre + $outer - 0.29}] $right [expr {$centre + $outer}]]
    foreach {x1 y1 x2 y2} $ring {
        paint_box pwell [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box psd [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
        paint_box locali [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
        paint_box mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }

    # Stop the tap contacts short of the corners
    # A contact run through a corner fails li.5 and licon.7 there, so the ends
    # are set back as in the kit's own guard ring.
    set inner [expr {$outer - 0.57}]
    paint_box psc [expr {$left + 0.06}] [expr {$centre - $inner}] [expr {$left + 0.23}] [expr {$centre + $inner}]
    paint_box psc [expr {$right - 0.23}] [expr {$centre - $inner}] [expr {$right - 0.06}] [expr {$centre + $inner}]
    foreach edge [list [expr {$centre - $outer + 0.06}] [expr {$centre + $outer - 0.23}]] {
        paint_box psc [expr {$left + 0.57}] $edge [expr {$right - 0.57}] [expr {$edge + 0.17}]
    }

    # Tie each dummy's heads on a rail over the ring
    # The left rail is PIN and the right one TAP. Neither carries string current.
    set last [expr {$first + 13 * $pitch}]
    set low [expr {$centre - $head - 3.0}]
    set high [expr {$centre + $head + 3.0}]
    # Slot centre, rail edges and jog edges of each tie
    set ties [list \
        $first $x [expr {$x + 0.7}] $x [expr {$first + 0.4}] \
        $last [expr {$x + $width - 0.7}] [expr {$x + $width}] [expr {$last - 0.4}] [expr {$x + $width}]]
    foreach {middle rail1 rail2 jog1 jog2} $ties {
        paint_box metal2 [expr {$middle - 0.4}] $low [expr {$middle + 0.4}] [expr {$centre - $head}]
        paint_box metal2 [expr {$middle - 0.4}] [expr {$centre + $head}] [expr {$middle + 0.4}] $high
        paint_box metal2 $jog1 $low $jog2 [expr {$low + 0.6}]
        paint_box metal2 $jog1 [expr {$high - 0.6}] $jog2 $high
        paint_box metal2 $rail1 $low $rail2 $high
    }

    # Drop the foot below the ring
    set foot [expr {$first + 2 * $pitch}]
    paint_box metal2 [expr {$foot - 0.4}] $y [expr {$foot + 0.4}] [expr {$centre - $head}]

    # Drop the ring's ground at both ends of the row
    set ring_bottom [expr {$centre - $outer}]
    set grounds [list [expr {$x + 2.4}] [expr {$x + $width - 3.5}]]
    foreach ground $grounds {
        paint_box metal1 $ground-1.0 $y $ground+1.0 $ring_bottom+0.2
    }

    # Return the terminals
    dict create \
        PIN [list metal2 {*}[rectangle $x $low [expr {$x + 0.7}] [expr {$centre - $head}]]] \
        TAP [list metal2 {*}[rectangle [expr {$x + $width - 0.7}] $low [expr {$x + $width}] $high]] \
        FOOT [list metal2 {*}[rectangle [expr {$foot - 0.4}] $y [expr {$foot + 0.4}] [expr {$y + 1.0}]]] \
        grounds $grounds \
        bbox [rectangle $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# Draw the tap capacitor
proc draw_tap_capacitor {x y} {
    set centre_x [expr {$x + 13.1}]
    set centre_y [expr {$y + 12.35}]
    place_device sky130_fd_pr__cap_mim_m3_1 $centre_x $centre_y {w 22.3 l 22.3}

    # Bring both plates out past the bottom plate's edge
    # The kit draws the bottom plate's contact strip on metal4 along the right
    # side, so the top plate leaves on metal4 to the left for the tap rail and
    # under the bottom edge for the core's right edge.
    set top [rectangle $x [expr {$centre_y - 1.0}] [expr {$centre_x - 11.0}] [expr {$centre_y + 1.0}]]
    paint_box metal4 $centre_x+6.0 $y-1.5 $centre_x+8.0 $centre_y-10.0
    set edge [rectangle [expr {$centre_x + 6.0}] [expr {$y - 1.5}] [expr {$centre_x + 12.9}] [expr {$y - 0.1}]]
    set bottom [rectangle [expr {$centre_x - 9.0}] [expr {$y - 2.0}] [expr {$centre_x - 7.0}] [expr {$centre_y - 11.0}]]
    paint_box metal4 {*}$top
    paint_box metal4 {*}$edge
    paint_box metal3 {*}$bottom

    dict create TAP [list metal4 {*}$top] EDGE [list metal4 {*}$edge] FOOT [list metal3 {*}$bottom] \
        bbox [rectangle $x $y [expr {$centre_x + 12.08}] [expr {$centre_y + 11.35}]]
}

# Draw the foot switch
proc draw_foot_switch {x y} {
    # Centre the device in its 9.41 by 11.87 um region
    set cx [expr {$x + 4.455}]
    set cy [expr {$y + 5.935}]
    place_device sky130_fd_pr__nfet_g5v0d10v5 $cx $cy \
        {w 9 l 0.5 nf 8 botc 0 viagb 100 viagt 100 viagl 80 viagr 60}

    # Strap the gates and bring GATE5 out to the right
    # The ring's right side is strapped over its middle 60 % only, so the gate's
    # metal1 crosses it above the strap.
    paint_box metal1 $cx-2.995 $cy+4.505 $cx+4.7 $cy+4.825
    place_via1 $cx+4.45 $cy+4.665
    dict set pins GATE5 [paint_box metal2 $cx+4.29 $cy+4.505 $x+9.41 $cy+4.825]

    # Tie the bottom of the guard ring to the source strap
    paint_box metal1 $x+0.3 $y+0.3 $x+8.6 $y+1.1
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
    # in 19.6 by 14.8 um; every gate and drain reaches its track by a metal2 stub.
    set vss [expr {$y + 0.6}]
    set avdd [expr {$y + 14.2}]
    set enable [expr {$y + 6.635}]
    set enable_b [expr {$y + 7.095}]
    set latch_n [expr {$y + 7.555}]
    set latch_p [expr {$y + 8.015}]

    # Strap every guard ring on all four sides
    # The straps cover the middle 60 % of each side, which keeps them clear of the
    # corners, where neighbouring rings meet and the gate vias sit.
    set rings {viagb 60 viagt 60 viagl 60 viagr 60}

    # Place the 1.8 V inverter
    # Its PMOS sits in the bottom row in its own VDD well.
    set nfet_01v8 sky130_fd_pr__nfet_01v8
    set pfet_01v8 sky130_fd_pr__pfet_01v8
    place_device $pfet_01v8 $x+2.38 $vss+1.655 [dict merge {w 2 l 0.5 nf 1 botc 0} $rings]
    place_device $nfet_01v8 $x+5.18 $vss+1.13 [dict merge {w 1 l 0.5 nf 1 botc 0} $rings]

    # Place the pull-downs and output NMOS
    # Neighbouring guard rings overlap by all but 0.04 um, not fully: the
    # n-tip implants of two NMOS on a shared ring side would sit 0.68 um
    # apart, under the 0.7 um that hvntm.2 asks.
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    place_device $nfet $x+9.0 $vss+2.81 [dict merge {w 4 l 0.5 nf 1 botc 0} $rings]
    place_device $nfet $x+11.17 $vss+2.81 [dict merge {w 4 l 0.5 nf 1 botc 0} $rings]
    foreach column {13.34 15.51 17.68} {
        place_device $nfet $x+$column $vss+1.81 [dict merge {w 2 l 0.5 nf 1 botc 0} $rings]
    }

    # Place the latch and output PMOS in one AVDD well
    # The output PMOS keep the NMOS pitch, so each inverter's stubs run straight.
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    place_device $pfet $x+3.83 $avdd-1.335 [dict merge {w 1 l 4 nf 1 topc 0} $rings]
    place_device $pfet $x+9.46 $avdd-1.335 [dict merge {w 1 l 4 nf 1 topc 0} $rings]
    foreach column {13.34 15.51 17.68} {
        place_device $pfet $x+$column $avdd-2.835 [dict merge {w 4 l 0.5 nf 1 topc 0} $rings]
    }

    # Tie the VDD well and the source of XMP0
    paint_box metal1 $x+0.3 $y+0.3 $x+3.5 $y+0.9
    paint_box mcon $x+1.5 $vss-0.085 $x+3.26 $vss+0.085
    paint_box metal1 $x+2.66 $vss $x+2.89 $vss+0.6
    paint_box via1 $x+0.4 $y+0.33 $x+3.4 $y+0.87
    dict set pins VDD [paint_box metal2 $x $y $x+3.5 $y+0.9]

    # Separate the two n-wells with a VSS tap strip
    # The VDD and AVDD wells sit on separate supplies, 3.88 um apart. The strip
    # is tied on metal1 to the top of the 1.8 V NMOS ring.
    set strip [expr {$y + 4.9}]
    paint_box pwell $x+0.25 $strip-0.15 $x+6.55 $strip+0.44
    paint_box metal1 $x+0.4 $strip $x+6.4 $strip+0.29
    paint_box psd $x+0.43 $strip+0.03 $x+6.37 $strip+0.26
    paint_box locali $x+0.43 $strip+0.03 $x+6.37 $strip+0.26
    paint_box mcon $x+0.46 $strip+0.06 $x+6.34 $strip+0.23
    paint_box psc $x+0.6 $strip+0.06 $x+6.2 $strip+0.23
    paint_box metal1 $x+5.2 $y+2.9 $x+5.5 $strip+0.1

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
        paint_box metal2 $x+$column-0.16 $vss+2.335 $x+$column+0.16 $y+14.8
        dict set pins $name [paint_box metal2 \
            $x+$column-0.16 $y+14.2 $x+$column+0.16 $y+14.8]
    }

    dict set pins bbox [list $x $y [expr {$x + 19.6}] [expr {$y + 14.8}]]
    return $pins
}

# Draw, wire and label the core
proc build_core {} {
    # Start from an empty cell
    # Magic reads a left-over scaler_core.mag on load and would paint over it.
    file delete -force scaler_core.mag device_part.mag
    snap internal
    load scaler_core -silent

    # Place the blocks
    # The switch sits under the row's FOOT end at slot 3, the shifter to the
    # right of the row, and the capacitor above the shifter beside the row.
    set switch [draw_foot_switch 4.57 0]
    set divider [draw_divider 0 14]
    set shifter [draw_level_shifter 50 0]
    set capacitor [draw_tap_capacitor 56 23]
    set right 82.0

    # Join the foot to the switch drains
    lassign [dict get $divider FOOT] layer x1 y1 x2 y2
    set foot_x [expr {($x1 + $x2) / 2.0}]
    paint_box metal2 $x1 11.5 $x2 $y2

    # Run the ground bus along the bottom edge
    lassign [dict get $shifter VSS] layer shifter_x1 y1 shifter_x2 y2
    set ground [paint_box metal3 0 0 $shifter_x2 2.2]

    # Drop the ring's ground to the bus at both ends of the row
    foreach ground_x [dict get $divider grounds] {
        paint_box metal1 $ground_x-1.0 0.45 $ground_x+1.0 14.0
        place_cut_stack $ground_x 1.1 metal1 metal3
    }

    # Lift the switch sources and the shifter's ground to the bus
    lassign [dict get $switch VSS] layer x1 y1 x2 y2
    paint_box via2 $x1+0.4 0.25 $x2-0.4 0.85
    paint_box metal3 $x1 0 $x2 1.1
    paint_box via2 $shifter_x1+1.0 0.2 $shifter_x2-0.4 0.7

    # Hang the capacitor's bottom plate on the foot
    # The plate then sits at the pin with the string in power-down, so the capacitor
    # carries almost nothing there, and within a millivolt of VSS when the switch is on.
    # The run on metal4 passes over the ground drop and the shifter.
    lassign [dict get $capacitor FOOT] layer x1 y1 x2 y2
    set plate_x [expr {($x1 + $x2) / 2.0}]
    place_cut_stack $foot_x 13.5 metal2 metal4
    paint_box metal4 $foot_x-0.65 12.85 $x2 14.15
    paint_box metal4 $x1 12.85 $x2 $y1+1.3
    place_cut_stack $plate_x $y1+0.65 metal3 metal4

    # Carry the switch gate on metal3 under the ring and over the shifter
    set switch_right [lindex [dict get $switch bbox] 2]
    lassign [dict get $switch GATE5] layer x1 y1 x2 y2
    set gate_y [expr {($y1 + $y2) / 2.0}]
    paint_box metal2 $x1 $y1 $x2+1.5 $y2
    place_cut_stack $x2+0.85 $gate_y metal2 metal3
    lassign [dict get $shifter GATE5] layer x1 y1 x2 y2
    set gate_x [expr {($x1 + $x2) / 2.0}]
    place_cut_stack $gate_x 12.5 metal2 metal3
    paint_box metal3 $switch_right+0.55 12.2 $gate_x 12.8
    paint_box metal3 $switch_right+0.55 $gate_y $switch_right+1.15 12.8

    # Bring the enable pair to the right edge below the capacitor
    foreach {name level} {ENABLE5 15.4 ENABLE5_B 16.8} {
        lassign [dict get $shifter $name] layer x1 y1 x2 y2
        set column [expr {($x1 + $x2) / 2.0}]
        paint_box metal2 $x1 $y1 $x2 $level
        place_cut_stack $column $level metal2 metal3
        set enables($name) [paint_box metal3 $column-0.65 $level-0.3 $right $level+0.3]
    }

    # Bring AVDD to the right edge as a wide strap
    lassign [dict get $shifter AVDD] layer x1 y1 x2 y2
    paint_box metal1 $x1 $y1 72.3 $y2
    place_cut_stack 71.65 [expr {$y2 - 0.65}] metal1 metal3
    set supply [paint_box metal3 71.0 11.2 $right $y2]

    # Bring the enable input down to the bottom edge
    lassign [dict get $shifter ENABLE] layer x1 y1 x2 y2
    paint_box metal2 48.5 $y1 $x2 $y2
    set enable [paint_box metal2 48.5 0 48.82 $y2]

    # Tie the capacitor's top plate to the tap rail
    lassign [dict get $divider TAP] layer x1 y1 x2 y2
    lassign [dict get $capacitor TAP] layer plate_x1 plate_y1 plate_x2 plate_y2
    set rail_x [expr {($x1 + $x2) / 2.0}]
    place_cut_stack $rail_x [expr {($plate_y1 + $plate_y2) / 2.0}] metal2 metal4
    paint_box metal4 $x1 $plate_y1 $plate_x2 $plate_y2

    # Label the ports in the schematic's order
    set ports [list \
        PIN [dict get $divider PIN] \
        TAP [dict get $capacitor EDGE] \
        ENABLE $enable \
        ENABLE5 $enables(ENABLE5) \
        ENABLE5_B $enables(ENABLE5_B) \
        VDD [dict get $shifter VDD] \
        AVDD $supply \
        VSS $ground]
    set index 0
    foreach {name rectangle} $ports {
        label_port $name $rectangle [incr index]
    }
    label_net FOOT [dict get $switch FOOT]
    label_net GATE5 [dict get $shifter GATE5]

    # Write the cell
    select top cell
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    puts [format "core size: %.3f um by %.3f um, from (%.3f, %.3f)" \
        [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}] \
        [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
    foreach {name rectangle} $ports {
        puts "port $name: $rectangle"
    }
    save scaler_core
    gds write scaler_core
}

# Build the core, and fail on any error
if {[catch build_core message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
