# Pin divider core layout

# Coordinates are in um from the core's lower-left corner.

# Paint one rectangle in um
proc paint_box {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# Draw one kit device centred at a point
proc place_device {device x y parameters} {
    set parent [cellname list self]

    # Draw in a scratch cell, since the kit draws at the origin
    load device_part -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]

    # Flatten it in at the point
    load $parent
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    getcell device_part child 0 0
    flatten -doinplace

    # Empty the scratch cell rather than delete it, which crashes a later drc check
    load device_part
    select top cell
    erase *
    load $parent
}

# Round a rectangle to the nanometre
proc rectangle {args} {
    lmap value $args {format %.3f $value}
}

# Order two offsets from a centre line on one side
proc side_span {centre side near far} {
    lsort -real [list [expr {$centre + $side * $near}] [expr {$centre + $side * $far}]]
}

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
    # Both ends of leg A sit on top heads and both ends of leg B on bottom ones,
    # so TAP shows on both sides and the right-hand rail joins them.
    set straps {
        PIN   1 1 1 2    a2  1 1 3 5    a4 1 1 6 9    a6 1 1 10 12
        TAP   1 1 13 14  b1  1 2 4 7    b3 1 2 8 11
        a1   -1 1 2 3    a3 -1 1 5 6    b2 -1 1 7 8   a5 -1 1 9 10
        a7   -1 1 12 13  TAP -1 2 4 14
    }
    foreach {net side track start end} $straps {
        set near [expr {$head + 0.5 + ($track - 1) * 1.1}]
        lassign [side_span $centre $side $near [expr {$near + 0.6}]] y1 y2
        set x1 [expr {$first + ($start - 1) * $pitch - 0.4}]
        set x2 [expr {$first + ($end - 1) * $pitch + 0.4}]
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.06}] [expr {$x1 + 0.7}] [expr {$y2 - 0.06}]
        paint_box via1 [expr {$x2 - 0.7}] [expr {$y1 + 0.06}] [expr {$x2 - 0.1}] [expr {$y2 - 0.06}]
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
        paint_box metal2 $rail1 $y $rail2 $high
    }

    # Drop the foot below the ring
    set foot [expr {$first + 10 * $pitch}]
    paint_box metal2 [expr {$foot - 0.4}] $y [expr {$foot + 0.4}] [expr {$centre - $head}]

    # Tap the ring for the ground terminal
    set ground [expr {$first + 11.5 * $pitch}]
    paint_box metal1 [expr {$ground - 0.6}] $y [expr {$ground + 0.6}] [expr {$centre - $outer + 0.1}]
    paint_box via1 [expr {$ground - 0.5}] [expr {$y + 0.1}] [expr {$ground + 0.5}] [expr {$y + 0.9}]
    paint_box metal2 [expr {$ground - 0.6}] $y [expr {$ground + 0.6}] [expr {$y + 1.0}]

    # Return the terminals below the ring
    set bottom [expr {$y + 1.0}]
    dict create \
        PIN [list metal2 {*}[rectangle $x $y [expr {$x + 0.7}] $bottom]] \
        TAP [list metal2 {*}[rectangle [expr {$x + $width - 0.7}] $y [expr {$x + $width}] $bottom]] \
        FOOT [list metal2 {*}[rectangle [expr {$foot - 0.4}] $y [expr {$foot + 0.4}] $bottom]] \
        VSS [list metal2 {*}[rectangle [expr {$ground - 0.6}] $y [expr {$ground + 0.6}] $bottom]] \
        bbox [rectangle $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# Draw the tap capacitor
proc draw_tap_capacitor {x y} {
    set centre_x [expr {$x + 13.1}]
    set centre_y [expr {$y + 12.35}]
    place_device sky130_fd_pr__cap_mim_m3_1 $centre_x $centre_y {w 22.3 l 22.3}

    # Bring both plates out past the bottom plate's edge
    set top [rectangle $x [expr {$centre_y - 1.0}] [expr {$centre_x - 11.0}] [expr {$centre_y + 1.0}]]
    set bottom [rectangle [expr {$centre_x - 1.0}] $y [expr {$centre_x + 1.0}] [expr {$centre_y - 11.0}]]
    paint_box metal4 {*}$top
    paint_box metal3 {*}$bottom

    dict create TAP [list metal4 {*}$top] VSS [list metal3 {*}$bottom] \
        bbox [rectangle $x $y [expr {$centre_x + 12.08}] [expr {$centre_y + 11.35}]]
}

# Draw the foot switch
proc draw_foot_switch {x y} {
    return [dict create]
}

# Draw the level shifter
proc draw_level_shifter {x y} {
    return [dict create]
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
