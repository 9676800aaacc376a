# Bias reference layout

# Coordinates are in um from the block's lower-left corner.

source [file join [file dirname [info script]] draw.tcl]

set width 96.5
set height 32.0

# Place a kit MOS with its gate contact on top only, and strap its ring
# Without the bottom contact the kit's generator draws the device lower than
# its origin, so the drawing is lifted by that shift and the diffusion stays
# centred at the point. The ring is given by its half width and half height.
proc place_mos {device cx cy parameters half_width half_height shift} {
    set cy [expr $cy]
    place_device $device $cx $cy+$shift [dict merge $parameters {botc 0}]
    set middle [expr {$cy + $shift}]
    strap_ring $cx-$half_width $middle-$half_height $cx+$half_width $middle+$half_height 0.29
}

# Draw the bias NMOS row
# Ten units of w = 10, l = 4. Neighbouring rings overlap by all but 0.04 um,
# since fully shared sides would put the n-tip implants under the 0.7 um of
# hvntm.2. Every unit has its source on the left, so the matched units carry
# current the same way.
proc draw_nmos_row {} {
    set cy 7.61
    set pitch 5.67
    set device sky130_fd_pr__nfet_g5v0d10v5
    set slots {dummy XMOUTA XMN2A XMN2B XMN1 XMN2C XMN2D XMOUTB XMSENSE dummy}
    for {set slot 0} {$slot < 10} {incr slot} {
        set cx [expr {4.12 + $slot * $pitch}]
        place_mos $device $cx $cy {w 10 l 4 nf 1} 2.96 5.955 0.155
        dict set source [lindex $slots $slot] [expr {$cx - 2.145}]
        dict set drain [lindex $slots $slot] [expr {$cx + 2.145}]
        dict set gate [lindex $slots $slot] $cx
    }

    # Tie both dummies off to the ring
    foreach cx [list 4.12 [expr {4.12 + 9 * $pitch}]] {
        paint_box metal1 $cx-2.96 $cy-5.0 $cx-2.03 $cy+5.0
        paint_box metal1 $cx+2.03 $cy-5.0 $cx+2.96 $cy+5.0
        paint_box metal1 $cx-1.0 $cy+5.2 $cx+1.0 $cy+5.9
    }

    # Drop the grounded sources to the ring
    foreach name {XMOUTA XMN1 XMOUTB XMSENSE} {
        set x [dict get $source $name]
        paint_box metal1 $x-0.115 $cy-5.7 $x+0.115 $cy-4.9
    }

    # Join the gates and the diode's drain on the VN track
    set vn_y [expr {$cy + 5.275}]
    foreach name {XMOUTA XMN2A XMN2B XMN1 XMN2C XMN2D XMOUTB XMSENSE} {
        place_via1 [dict get $gate $name] $vn_y
    }
    set x [dict get $drain XMN1]
    place_via1 $x $cy+4.6
    paint_box metal2 $x-0.16 $cy+4.44 $x+0.16 $vn_y
    set vn [paint_box metal2 [dict get $gate XMOUTA]-0.16 $vn_y-0.16 57.96 $vn_y+0.16]

    # Collect the degenerated units' drains on VP and sources on RS
    set vp_y [expr {$cy + 3.19}]
    set rs_y [expr {$cy - 4.21}]
    foreach name {XMN2A XMN2B XMN2C XMN2D} {
        place_via1 [dict get $drain $name] $vp_y
        place_via1 [dict get $source $name] $rs_y
    }
    set vp [paint_box metal2 [dict get $drain XMN2A]-0.16 $vp_y-0.16 [dict get $drain XMN2D]+0.16 $vp_y+0.16]
    set rs [paint_box metal2 [dict get $source XMN2A]-0.16 $rs_y-0.16 57.76 $rs_y+0.16]

    # Collect the output drains on IREF
    set iref_y [expr {$cy - 3.21}]
    foreach name {XMOUTA XMOUTB} {
        place_via1 [dict get $drain $name] $iref_y
    }
    set iref [paint_box metal2 [dict get $drain XMOUTA]-0.16 $iref_y-0.16 57.16 $iref_y+0.16]

    # Lift the sense drain to metal3
    set x [dict get $drain XMSENSE]
    set sense_y [expr {$cy - 2.21}]
    place_via1 $x $sense_y
    place_stack $x $sense_y metal3
    set sense [paint_box metal2 $x-0.3 $sense_y-0.3 $x+0.3 $sense_y+0.3]

    # Tie the ring's bottom side to the ground strap
    foreach x {10.0 30.0 50.0} {
        paint_box metal1 $x-0.65 0.35 $x+0.65 2.0
        place_cut_stack $x 1.0 metal1 metal2
        place_via2_array $x 1.0
    }

    dict create VN $vn VP $vp RS $rs IREF $iref SENSE $sense \
        sense_x [dict get $drain XMSENSE] sense_y $sense_y \
        vn_y $vn_y vp_y $vp_y rs_y $rs_y iref_y $iref_y
}

# Draw the PMOS mirror row
# D A B B A D, XMP1 as A and XMP2 as B, sources on the left as in the NMOS row.
proc draw_pmos_row {} {
    set cy 18.505
    set pitch 9.67
    set device sky130_fd_pr__pfet_g5v0d10v5
    set slots {dummy XMP1 XMP2 XMP2 XMP1 dummy}
    for {set slot 0} {$slot < 6} {incr slot} {
        set cx [expr {5.46 + $slot * $pitch}]
        place_mos $device $cx $cy {w 4 l 8 nf 1} 4.96 2.98 0.18
        lappend centres $cx
    }

    # Tie both dummies off to the ring
    foreach cx [list [lindex $centres 0] [lindex $centres 5]] {
        paint_box metal1 $cx-4.96 $cy-2.0 $cx-4.03 $cy+2.0
        paint_box metal1 $cx+4.03 $cy-2.0 $cx+4.96 $cy+2.0
        paint_box metal1 $cx-1.0 $cy+2.3 $cx+1.0 $cy+2.95
    }

    # Drop the sources to the ring at AVDD
    foreach slot {1 2 3 4} {
        set x [expr {[lindex $centres $slot] - 4.145}]
        paint_box metal1 $x-0.115 $cy-2.75 $x+0.115 $cy-1.9
    }

    # Join the gates and XMP2's drains on the VP track
    set vp_y [expr {$cy + 2.32}]
    foreach slot {1 2 3 4} {
        place_via1 [lindex $centres $slot] $vp_y
    }
    foreach slot {2 3} {
        set x [expr {[lindex $centres $slot] + 4.145}]
        place_via1 $x $cy+1.6
        paint_box metal2 $x-0.16 $cy+1.44 $x+0.16 $vp_y
    }
    set vp [paint_box metal2 [lindex $centres 1]-3.98 $vp_y-0.16 58.1 $vp_y+0.16]

    # Collect XMP1's drains on VN
    set vn_y [expr {$cy - 1.305}]
    foreach slot {1 4} {
        place_via1 [expr {[lindex $centres $slot] + 4.145}] $vn_y
    }
    set vn [paint_box metal2 [lindex $centres 1]+3.985 $vn_y-0.16 [lindex $centres 4]+4.305 $vn_y+0.16]

    dict create VN $vn VP $vp vn_y $vn_y vp_y $vp_y
}

# Draw the sense pull-ups and the PMOS clamp in the mirror's n-well
# Six pull-ups in three rows of two, chained in a serpentine from AVDD to SENSE.
proc draw_pullups {} {
    set device sky130_fd_pr__pfet_g5v0d10v5
    set columns {11.46 33.13}
    set rows {22.425 24.555 26.685}
    foreach cy $rows {
        foreach cx $columns {
            place_mos $device $cx $cy {w 0.42 l 20 nf 1} 10.96 1.19 0.18
        }
    }
    lassign $columns left right
    lassign $rows row1 row2 row3

    # Tie the chain's top to the ring
    paint_box metal1 0.6 $row1-0.21 [expr {$left - 10.03}] $row1+0.21

    # Chain the pull-ups
    # Each entry is a link's two terminal points.
    set inner_left [expr {$left + 10.145}]
    set inner_right [expr {$right - 10.145}]
    set outer_left [expr {$left - 10.145}]
    set outer_right [expr {$right + 10.145}]
    foreach {x1 y1 x2 y2} [list \
            $inner_left $row1 $inner_right $row1 \
            $outer_right $row1 $outer_right $row2 \
            $inner_right $row2 $inner_left $row2 \
            $outer_left $row2 $outer_left $row3 \
            $inner_left $row3 $inner_right $row3] {
        place_via1 $x1 $y1
        place_via1 $x2 $y2
        paint_box metal2 [expr {min($x1, $x2) - 0.16}] [expr {min($y1, $y2) - 0.16}] \
            [expr {max($x1, $x2) + 0.16}] [expr {max($y1, $y2) + 0.16}]
    }

    # Run the chain's end to the sense riser
    place_via1 $outer_right $row3
    set sense [paint_box metal2 $outer_right-0.16 $row3-0.16 51.925 $row3+0.16]

    # Join the gates on ENABLE5_B along the top
    foreach cx $columns {
        foreach cy $rows {
            place_via1 $cx $cy+0.53
        }
        paint_box metal2 $cx-0.16 $row1+0.37 $cx+0.16 29.76
    }
    set enable_b [paint_box metal2 [lindex $columns 0]-0.16 29.44 59.56 29.76]

    # Place the VP clamp beside the pull-ups
    set cx 45.3
    set cy 22.715
    place_mos $device $cx $cy {w 1 l 1 nf 1} 1.46 1.48 0.18
    paint_box metal1 $cx-1.46 $cy-0.5 $cx-0.53 $cy+0.5
    place_via1 $cx+0.645 $cy
    paint_box metal2 $cx+0.485 20.665 $cx+0.805 $cy+0.16
    place_via1 $cx $cy+0.82
    paint_box metal2 $cx-0.16 $cy+0.66 $cx+0.16 25.66
    set enable [paint_box metal2 $cx-0.16 25.34 58.76 25.66]

    # Tie the well's top side to the supply strap
    foreach x {3.0 7.0} {
        paint_box metal1 $x-0.65 27.8 $x+0.65 31.05
        place_cut_stack $x 30.4 metal1 metal2
        place_via2_array $x 30.4
    }

    dict create SENSE $sense ENABLE5_B $enable_b ENABLE5 $enable sense_y $row3
}

# Draw the degeneration resistor
# Six units turned to lie along x and stacked with shared ring sides: a dummy,
# XR1A to XR1D in series, and a dummy. The ends alternate, so each link is short.
proc draw_resistor {} {
    set cx 78.28
    set pitch 2.54
    set device sky130_fd_pr__res_high_po_1p41
    for {set slot 0} {$slot < 6} {incr slot} {
        set cy [expr {2.855 + $slot * $pitch}]
        place_device $device $cx $cy {w 1.41 l 30.5 guard 1} 90
        strap_ring $cx-17.98 $cy-1.355 $cx+17.98 $cy+1.355 0.17
        lappend rows $cy
    }
    set left [expr {$cx - 16.25}]
    set right [expr {$cx + 16.25}]

    # Tie the dummies and the grounded end to the ring
    foreach {slot side} {0 -1 0 1 5 -1 5 1 4 -1} {
        set cy [lindex $rows $slot]
        lassign [side_span $cx $side 15.2 17.98] x1 x2
        paint_box metal1 $x1 $cy-0.655 $x2 $cy+0.655
    }

    # Link the units in series
    foreach {x from to} [list $right 1 2 $left 2 3 $right 3 4] {
        set y1 [lindex $rows $from]
        set y2 [lindex $rows $to]
        place_via1 $x $y1
        place_via1 $x $y2
        paint_box metal2 $x-0.25 $y1 $x+0.25 $y2
    }

    # Bring the RS end down to metal3 below the stack
    set y [lindex $rows 1]
    place_via1 $left $y
    paint_box metal2 $left-0.16 3.1 $left+0.16 $y
    place_stack $left 3.4 metal3

    # Tie the ring's bottom side to the ground strap
    foreach x {70.0 85.0} {
        paint_box metal1 $x-0.65 0.35 $x+0.65 1.67
        place_cut_stack $x 1.0 metal1 metal2
        place_via2_array $x 1.0
    }

    dict create RS_x $left top [expr {[lindex $rows 5] + 1.355}]
}

# Draw the start-up and clamp NMOS
# XMCLAMP_N, XMSTART_EN, XMSTART and XMSENSE_OFF in one row with shared ring sides.
proc draw_startup {} {
    set cy 21.5
    set device sky130_fd_pr__nfet_g5v0d10v5
    set clamp 62.96
    set enable 65.63
    set start 68.8
    set sense_off 71.97
    foreach {cx length half} [list $clamp 1 1.46 $enable 1 1.46 $start 2 1.96 $sense_off 1 1.46] {
        place_mos $device $cx $cy [list w 1 l $length nf 1] $half 1.455 0.155
    }

    # Ground the clamp sources
    foreach x [list [expr {$clamp - 0.645}] [expr {$sense_off + 0.645}]] {
        paint_box metal1 $x-0.115 $cy-1.2 $x+0.115 $cy-0.4
    }

    # Tie the ring to the resistor's ring below
    paint_box metal1 72.5 16.8 73.3 20.5

    # Join VN between the clamp's drain and the switch's source
    place_via1 $clamp+0.645 $cy
    place_via1 $enable-0.645 $cy
    paint_box metal2 $clamp+0.485 $cy-0.16 $enable-0.485 $cy+0.16
    paint_box metal2 64.14 14.285 64.46 $cy+0.16
    place_stack 64.3 14.285 metal3

    # Join START between the switch and the start-up device
    place_via1 $enable+0.645 $cy
    place_via1 $start-1.145 $cy
    set start_net [paint_box metal2 $enable+0.485 $cy-0.16 $start-0.985 $cy+0.16]

    # Bring VP to the start-up drain on metal3
    set x [expr {$start + 1.145}]
    place_via1 $x $cy-0.2
    place_stack $x $cy-0.2 metal3

    # Gate the clamps from ENABLE5_B
    set gate_y [expr {$cy + 0.775}]
    foreach x [list $clamp $sense_off] {
        place_via1 $x $gate_y
        paint_box metal2 $x-0.16 $gate_y $x+0.16 24.36
    }
    paint_box metal2 59.24 24.04 $sense_off+0.16 24.36

    # Gate the switch from ENABLE5 and the start-up device from SENSE
    place_via1 $enable $gate_y
    place_stack $enable $gate_y metal3
    place_via1 $start $gate_y
    place_stack $start $gate_y metal3

    # Run SENSE to the sense clamp's drain
    set x [expr {$sense_off - 0.645}]
    place_via1 $x $cy+0.1
    paint_box metal2 $start $gate_y-0.16 $x+0.16 $gate_y+0.16
    paint_box metal2 $x-0.16 $cy-0.06 $x+0.16 $gate_y+0.16

    dict create START $start_net enable_x $enable start_x $start vp_x [expr {$start + 1.145}] \
        vp_y [expr {$cy - 0.2}] gate_y $gate_y
}

# Draw, wire and label the bias
proc build_bias {} {
    global width height

    # Start from an empty cell
    file delete -force scaler_bias.mag device_part.mag
    snap internal
    load scaler_bias -silent

    # Place the regions
    set nmos [draw_nmos_row]
    set pmos [draw_pmos_row]
    set pullups [draw_pullups]
    set resistor [draw_resistor]
    set startup [draw_startup]

    # Lay the supply straps
    set vss [paint_box metal3 0 0 $width 2.0]
    set avdd [paint_box metal3 0 [expr {$height - 2.0}] $width $height]

    # Raise VN and VP from the NMOS row to the PMOS row
    foreach {net x} {VN 29.0 VP 33.0} {
        set low [dict get $nmos [string tolower $net]_y]
        set high [dict get $pmos [string tolower $net]_y]
        place_stack $x $low metal3
        place_stack $x $high metal3
        paint_box metal3 $x-0.3 $low $x+0.3 $high
    }

    # Carry VN across the gap to the start-up row
    place_stack 57.66 [dict get $nmos vn_y] metal3
    paint_box metal3 57.36 [dict get $nmos vn_y] 57.96 14.435
    paint_box metal3 57.36 14.135 64.3 14.435

    # Carry VP across the gap to the start-up device
    set vp_y [dict get $pmos vp_y]
    place_stack 57.8 $vp_y metal3
    set x [dict get $startup vp_x]
    paint_box metal3 57.5 $vp_y-0.15 $x+0.3 $vp_y+0.15
    paint_box metal3 $x-0.3 $vp_y-0.15 $x+0.3 [dict get $startup vp_y]

    # Join RS to the resistor's first unit
    set rs_y [dict get $nmos rs_y]
    place_stack 57.6 $rs_y metal3
    paint_box metal3 57.3 $rs_y-0.16 [dict get $resistor RS_x] $rs_y+0.16

    # Run IREF out to the right edge
    set iref_y [dict get $nmos iref_y]
    place_stack 57.0 $iref_y metal3
    paint_box metal3 56.7 $iref_y-0.3 57.3 4.4
    paint_box metal3 56.7 4.1 $width 4.4
    set iref [paint_box metal3 [expr {$width - 1.0}] 4.1 $width 4.4]

    # Raise SENSE to the pull-ups and on to the start-up device
    set x [dict get $nmos sense_x]
    set top [dict get $pullups sense_y]
    paint_box metal3 $x-0.3 [dict get $nmos sense_y] $x+0.3 $top
    place_stack $x $top metal3
    set start_x [dict get $startup start_x]
    paint_box metal3 $x-0.3 $top-0.15 $start_x+0.3 $top+0.15
    paint_box metal3 $start_x-0.3 [dict get $startup gate_y] $start_x+0.3 $top+0.15

    # Bring the enables up from the bottom edge
    set enable5 [paint_box metal2 58.44 0 58.76 1.0]
    set enable5_b [paint_box metal2 59.24 0 59.56 1.0]
    paint_box metal2 58.44 0 58.76 25.66
    paint_box metal2 59.24 0 59.56 29.76
    place_stack 58.6 25.5 metal3
    set x [dict get $startup enable_x]
    paint_box metal3 58.3 25.35 $x+0.3 25.65
    paint_box metal3 $x-0.3 [dict get $startup gate_y] $x+0.3 25.65

    # Label the ports in the schematic's order
    set index 0
    label_port IREF $iref [incr index]
    label_port ENABLE5 $enable5 [incr index]
    label_port ENABLE5_B $enable5_b [incr index]
    label_port AVDD $avdd [incr index]
    label_port VSS $vss [incr index]
    label_net VN [dict get $nmos VN]
    label_net VP [dict get $nmos VP]
    label_net RS [dict get $nmos RS]
    label_net SENSE [dict get $nmos SENSE]
    label_net START [dict get $startup START]

    # Write the cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "bias size: %.3f by %.3f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
    foreach {name rectangle} [list IREF $iref ENABLE5 $enable5 ENABLE5_B $enable5_b AVDD $avdd VSS $vss] {
        puts "port $name: $rectangle"
    }
    save scaler_bias
    gds write scaler_bias
}

# Build the bias, and fail on any error
if {[catch build_bias message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
