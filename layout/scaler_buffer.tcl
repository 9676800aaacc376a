# Output buffer layout

# Coordinates are in um from the buffer's lower-left corner.

source [file join [file dirname [info script]] draw.tcl]

# Draw a row of 5 V fingers sharing diffusion, centred at a point
proc draw_fingers {device x y w l nf {top 1} {bottom 1}} {
    place_device $device $x $y [dict create w $w l $l nf $nf guard 0 topc $top botc $bottom]
}

# Find the centre line of a finger or of a diffusion strip in such a row
proc finger_x {x l nf index} {
    expr {$x + ($index - ($nf - 1) / 2.0) * ($l + 0.29)}
}
proc strip_x {x l nf index} {
    expr {$x + ($index - $nf / 2.0) * ($l + 0.29)}
}

# Drop a via1 column on a diffusion strip over a span
proc tap_strip {x y1 y2} {
    paint_box metal1 $x-0.16 $y1 $x+0.16 $y2
    paint_box via1 $x-0.13 $y1+0.03 $x+0.13 $y2-0.03
}

# Drop a via1 on a gate contact, above (side 1) or below (side -1) the finger
# A gate of 1.5 um or more takes two cuts.
proc gate_via {x y w l side} {
    set half [expr {$l >= 1.5 ? 0.31 : 0.13}]
    lassign [side_span $y $side [expr {$w / 2.0 + 0.205}] [expr {$w / 2.0 + 0.545}]] y1 y2
    paint_box metal1 $x-$half-0.04 $y1 $x+$half+0.04 $y2
    paint_box via1 $x-$half $y1+0.04 $x+$half $y2-0.04
}

# Find the metal2 bar over the gate contacts of a row
proc gate_bar {y w side} {
    side_span $y $side [expr {$w / 2.0 + 0.2}] [expr {$w / 2.0 + 0.56}]
}

# Draw a matched pair in two rows of ten fingers, ABBA over BAAB with end dummies
# Each row has its own tap ring, the two sharing the side between the rows, since
# a single ring leaves the middle of a row more than 15 um from a tap (LU.2, LU.3).
# Fingers 1 to 8 share their drains two by two. The dummies share the end sources and
# have their outer strips on the source, so they drop out as shorted devices, and
# their gates are tied to the ring. The caller gives the source and drain nets, the
# gate nets (one net on the top bars, or A on top and B below) and the x at which
# each net's bus leaves the block.
proc draw_matched_pair {device type x y w nets exits} {
    set l 2.5
    set cx [expr {$x + 16.4}]
    set rows [list [expr {$y + 2.25 + $w / 2.0}] {B A A B}]
    lappend rows [expr {$y + 2.25 + 1.5 * $w + 4.0}] {A B B A}
    set ring_top [expr {$y + 2 * $w + 8.1}]
    set middle [expr {$y + 4.25 + $w}]
    set left [expr {$x + 0.4}]
    set right [expr {$x + 32.4}]
    dict with nets {}

    # Draw the fingers, the ring and, for a PMOS, the well
    foreach {row pattern} $rows {
        draw_fingers $device $cx $row $w $l 10
    }
    paint_tap_ring $type $left [expr {$y + 0.4}] $right $middle+0.145
    paint_tap_ring $type $left $middle-0.145 $right $ring_top
    if {$type eq "n"} {
        paint_box nwell $x $y $x+32.8 $ring_top+0.4
    }

    foreach {row pattern} $rows {
        # Split the row's height into source, drain A and drain B buses
        set band [expr {($w - 0.8) / 3.0}]
        set buses {}
        foreach net [list $source $drain_a $drain_b] {
            set low [expr {$row - $w / 2.0 + 0.7 + [llength $buses] / 2 * $band}]
            lappend buses $net [list $low [expr {$low + $band - 0.6}]]
        }

        # Tie each strip to its bus
        for {set strip 0} {$strip <= 10} {incr strip} {
            if {$strip % 2 == 1 || $strip == 0 || $strip == 10} {
                set net $source
            } else {
                set net [dict get {A drain_a B drain_b} [lindex $pattern [expr {$strip / 2 - 1}]]]
                set net [set $net]
            }
            lassign [dict get $buses $net] low high
            tap_strip [strip_x $cx $l 10 $strip] $low+0.1 $high-0.1
        }

        # Run the buses out to the right, or tie a ground bus to both ring sides
        foreach {net span} $buses {
            lassign $span low high
            if {$net eq $ring} {
                paint_box metal2 $left $low $right $high
                for {set step [expr {$low + 0.6}]} {$step < $high - 0.5} {set step [expr {$step + 1.2}]} {
                    place_via1_array $left+0.145 $step
                    place_via1_array $right-0.145 $step
                }
                continue
            }
            set end [dict get $exits $net]
            paint_box metal2 $left $low $end+0.3 $high
            place_stack $end [expr {$high - 0.3}] metal3
        }

        # Strap the gates, A on the top bar and B on the bottom one (or all on top)
        for {set finger 1} {$finger <= 8} {incr finger} {
            set letter [lindex $pattern [expr {($finger - 1) / 2}]]
            set side [expr {$letter eq "B" && $gate_b ne $gate_a ? -1 : 1}]
            gate_via [finger_x $cx $l 10 $finger] $row $w $l $side
        }
        foreach side {1 -1} net [list $gate_a $gate_b] {
            if {$side == -1 && $gate_b eq $gate_a} continue
            lassign [gate_bar $row $w $side] low high
            set end [dict get $exits $net]
            set from [expr {$end < $cx ? $end - 0.3 : [finger_x $cx $l 10 1] - 1.25}]
            set to [expr {$end < $cx ? [finger_x $cx $l 10 8] + 1.25 : $end + 0.3}]
            paint_box metal2 $from $low $to $high
            place_stack $end [expr {$side == 1 ? $high - 0.3 : $low + 0.3}] metal3
        }

        # Tie the dummy gates to the ring with their bottom contacts
        set low [expr {$row - $w / 2.0 - 0.435}]
        set high [expr {$row - $w / 2.0 - 0.205}]
        paint_box metal1 $left $low [finger_x $cx $l 10 0] $high
        paint_box metal1 [finger_x $cx $l 10 9] $low $right $high
    }

    dict create ring [list metal1 {*}[rectangle $left [expr {$y + 0.4}] $right $ring_top]] \
        bbox [rectangle $x $y [expr {$x + 32.8}] [expr {$ring_top + 0.4}]]
}

# Draw the current-source units in the top AVDD well
# The lower row holds the units of w = 4, l = 4 as islands of one finger, the diode
# among the tail units. The upper row shares one diffusion, with the three control
# sources of two fingers of l = 8 between two dummies. Both rows take their gates
# from one IREF bar between them, and every source is strapped up or down to the ring.
# Every finger keeps both gate contacts, because the kit centres a finger with only
# one of them half a contact off, which breaks a shared diffusion.
proc draw_units {x y ring_low ring_high} {
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set lower [expr {$y + 2.0}]
    set upper [expr {$y + 7.6}]

    # Place the lower row, dummies at the ends and the diode fifth
    set order {dummy tail tail tail IREF tail tail tail tail dummy}
    for {set index 0} {$index < 10} {incr index} {
        set unit [lindex $order $index]
        set cx [expr {$x + 2.29 + $index * 5.2}]
        draw_fingers $pfet $cx $lower 4 4 1
        if {$unit eq "dummy"} {
            paint_box metal1 $cx-2.26 $ring_low $cx+2.26 $lower-2.0
            continue
        }
        gate_via $cx $lower 4 4 1
        tap_strip $cx-2.145 $lower-1.6 $lower-1.0
        paint_box metal2 $cx-2.305 $ring_low-0.3 $cx-1.985 $lower-1.0
        place_via1_array $cx-2.145 $ring_low-0.145
        if {$unit eq "tail"} {
            tap_strip $cx+2.145 $lower-0.45 $lower+0.45
        } else {
            tap_strip $cx+2.145 $lower+1.0 $lower+1.6
            paint_box metal2 $cx+1.985 $lower+1.0 $cx+2.305 $lower+2.5
        }
    }
    dict set pins tail [paint_box metal2 $x+7.4 $lower-0.5 $x+47.0 $lower+0.5]

    # Place the upper row: dummy, two fingers each of the three sources, dummy
    for {set finger 0} {$finger < 8} {incr finger} {
        set cx [expr {$x + 4.29 + $finger * 8.29}]
        draw_fingers $pfet $cx $upper 4 8 1
        if {$finger == 0 || $finger == 7} {
            paint_box metal1 $cx-3.98 $upper+2.205 $cx+3.98 $ring_high
        } else {
            gate_via $cx $upper 4 8 -1
        }
    }
    foreach strip {0 1 3 5 7 8} {
        set sx [expr {$x + 0.145 + $strip * 8.29}]
        tap_strip $sx $upper+1.6 $upper+2.0
        paint_box metal2 $sx-0.16 $upper+1.6 $sx+0.16 $ring_high+0.3
        place_via1_array $sx $ring_high+0.145
    }

    # Run the three drains out to the right on metal2
    foreach strip {2 4 6} net {pgate sink_feed control_n} level {1.0 -0.1 -1.2} {
        set sx [expr {$x + 0.145 + $strip * 8.29}]
        tap_strip $sx $upper+$level-0.3 $upper+$level+0.3
        dict set pins $net [paint_box metal2 $sx-0.16 $upper+$level-0.3 $x+66.9 $upper+$level+0.3]
    }

    # Join the gates on one IREF bar between the rows
    dict set pins IREF [paint_box metal2 $x+0.3 $lower+2.2 [expr {$x + 66.6}] $upper-2.2]
    return $pins
}

# Draw the pair well's capacitor as three rows of three 20 um squares
# Each row has its own n-tap ring on the well, the rings sharing their sides, so
# no channel lies more than 15 um from a tap. The gate bars leave on the right to
# the ground trunk, and a well bus in each row ties the diffusion to both ring sides.
proc draw_well_capacitor {x y trunk} {
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    set cx [expr {$x + 31.87}]
    set right [expr {$x + 65.14}]
    paint_box nwell $x $y [expr {$right + 0.4}] [expr {$y + 70.57}]
    for {set row 0} {$row < 3} {incr row} {
        set low [expr {$y + 0.4 + $row * 23.16}]
        set cy [expr {$low + 11.725}]
        paint_tap_ring n $x+0.4 $low $right [expr {$low + 23.45}]
        draw_fingers $pfet $cx $cy 20 20 3

        # Tie the strips to the well bus
        paint_box metal2 $x+0.4 $cy-2.0 $right $cy+2.0
        for {set strip 0} {$strip <= 3} {incr strip} {
            tap_strip [strip_x $cx 20 3 $strip] $cy-1.9 $cy+1.9
        }
        foreach step {-1.2 0 1.2} {
            place_via1_array $x+0.545 $cy+$step
            place_via1_array $right-0.145 $cy+$step
        }

        # Bar the gates to ground on both sides of the row
        foreach side {1 -1} {
            lassign [side_span $cy $side 10.205 10.435] bar_low bar_high
            set middle [expr {($bar_low + $bar_high) / 2.0}]
            paint_box metal1 $cx-30.43 $bar_low $right-1.8 $bar_high
            place_via1_array $right-1.6 $middle
            paint_box metal2 $right-1.97 $middle-0.37 $trunk $middle+0.37
        }
    }
    dict create well [list metal1 {*}[rectangle [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.69}] [expr {$y + 70.17}]]] \
        bbox [rectangle $x $y [expr {$right + 0.4}] [expr {$y + 70.57}]]
}

# Evaluate a rectangle given as expressions
proc span {x1 y1 x2 y2} {
    rectangle [expr $x1] [expr $y1] [expr $x2] [expr $y2]
}

# Draw the well filter's resistor and the coupling resistor in one ground ring
# The well resistor is ten segments of l = 45 um in series, which keeps it near
# 500 kOhm with the kit's 0.35 um model. Its two ends and the coupling resistor's
# lower end sit at the bottom, where the AVDD trunk comes down.
proc draw_resistors {x y} {
    set top [expr {$y + 56.0}]
    paint_tap_ring p $x $y $x+15.5 $top
    set first [expr {$x + 1.8}]
    set middle [expr {$y + 28.0}]
    for {set segment 0} {$segment < 10} {incr segment} {
        place_device sky130_fd_pr__res_high_po_0p35 [expr {$first + $segment * 0.83}] $middle \
            {l 45 guard 0}
    }

    # Join the heads in a meander
    set head [expr {22.42 + 1.08}]
    for {set segment 0} {$segment < 9} {incr segment} {
        set side [expr {$segment % 2 == 0 ? 1 : -1}]
        lassign [side_span $middle $side [expr {$head - 0.8}] [expr {$head + 0.8}]] low high
        set left [expr {$first + $segment * 0.83}]
        paint_box metal1 $left-0.125 $low $left+0.955 $high
    }

    # Place the coupling resistor on the right
    set coupling_x [expr {$x + 13.0}]
    set coupling_y [expr {$y + 45.0}]
    place_device sky130_fd_pr__res_high_po_1p41 $coupling_x $coupling_y {l 16 guard 0}

    # Bring the ends down to metal2 pads
    set low_head [expr {$middle - $head}]
    set last [expr {$first + 9 * 0.83}]
    foreach net {AVDD well} column [list $first $last] {
        paint_box metal1 $column-0.125 $low_head-0.9 $column+0.125 $low_head+0.9
        paint_box metal1 $column-0.37 $low_head-2.6 $column+0.37 $low_head-0.8
        place_via1_array $column $low_head-2.1
    }
    dict create \
        AVDD [list metal2 {*}[span $first-0.37 $low_head-2.47 $first+0.37 $low_head-1.73]] \
        well [list metal2 {*}[span $last-0.37 $low_head-2.47 $last+0.37 $low_head-1.73]] \
        coupling_low [list metal1 {*}[span $coupling_x-0.655 $coupling_y-10.05 $coupling_x+0.655 $coupling_y-7.945]] \
        coupling_high [list metal1 {*}[span $coupling_x-0.655 $coupling_y+7.945 $coupling_x+0.655 $coupling_y+10.05]] \
        ring [list metal1 {*}[span $x $y $x+15.5 $top]]
}

# Draw, wire and label the buffer
proc build_buffer {} {
    # Start from an empty cell
    file delete -force scaler_buffer.mag device_part.mag
    snap internal
    load scaler_buffer -silent

    # Place the mirror load above the ground strap and the input pair above it
    set channel {34.0 35.2 36.4 37.6}
    set load [draw_matched_pair sky130_fd_pr__nfet_g5v0d10v5 p 0.5 3.0 23.5 \
        {ring VSS source VSS drain_a mirror drain_b first_stage gate_a mirror gate_b mirror} \
        [dict create first_stage [lindex $channel 1] mirror [lindex $channel 2]]]
    set pair [draw_matched_pair sky130_fd_pr__pfet_g5v0d10v5 n 0.5 60.0 20 \
        {ring well source tail drain_a first_stage drain_b mirror gate_a INP gate_b INN} \
        [dict create tail [lindex $channel 0] first_stage [lindex $channel 1] \
            mirror [lindex $channel 2] INP 0.3 INN [lindex $channel 3]]]

    # Fill the top AVDD well with the current sources and the output stage's PMOS
    paint_box nwell 0.5 110.7 123.5 125.0
    paint_tap_ring n 0.9 111.1 123.1 124.6
    set units [draw_units 5.5 112.8 111.39 124.31]

    # Place the well capacitor and the resistors under the two MIM capacitors
    set capacitor [draw_well_capacitor 38.6 2.6 105.2]
    set resistors [draw_resistors 106.0 3.0]

    # Write the cell
    select top cell
    puts "buffer size: [box size]"
    save scaler_buffer
    gds write scaler_buffer
}

# Build the buffer, and fail on any error
if {[catch build_buffer message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
