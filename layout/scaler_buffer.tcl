# Output buffer layout

# Coordinates are in um from the buffer's lower-left corner.

source [file join [file dirname [info script]] draw.tcl]

# Draw a row of 5 V fingers sharing diffusion, centred at a point
# Every finger keeps both gate contacts, because the kit centres a finger with only one
# of them half a contact off, which breaks a shared diffusion.
proc draw_fingers {device x y w l nf} {
    place_device $device $x $y [dict create w $w l $l nf $nf guard 0]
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
# Each row has its own tap ring, the two sharing the side between the rows, since a
# single ring leaves the middle of a row more than 15 um from a tap (LU.2, LU.3).
# Fingers 1 to 8 share their drains two by two. The dummies share the end sources, and
# their gates and outer strips are tied to the ring, so where the ring is the source net
# they drop out as shorted devices. In the input pair they stay as off devices from the
# tail to the well: with their outer strips on the tail they added a quarter to the
# tail's junction and about 35 mV to the kick-back peak at tt.
# The caller names the nets and gives the x at which each bus leaves the block.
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
        # Run narrow source, drain A and drain B buses across the row, one in each third
        # Wide buses over the strips of the other nets would load the tail and first_stage,
        # so only a ground bus, which needs four cuts on each strip, is 1.6 um wide.
        set band [expr {($w - 0.8) / 3.0}]
        set buses {}
        foreach net [list $source $drain_a $drain_b] {
            set level [expr {$row - $w / 2.0 + 0.4 + ([llength $buses] / 2 + 0.5) * $band}]
            set half [expr {$net eq $ring ? 0.8 : 0.5}]
            lappend buses $net [list [expr {$level - $half}] [expr {$level + $half}]]
        }

        # Tie each strip to its bus, and a pair's outer dummy strips to the well ring
        set first {}
        for {set strip 0} {$strip <= 10} {incr strip} {
            set sx [strip_x $cx $l 10 $strip]
            if {($strip == 0 || $strip == 10) && $ring ne $source} {
                set edge [expr {$strip == 0 ? $left : $right}]
                paint_box metal1 [expr {min($edge, $sx)}] $row-3.0 [expr {max($edge, $sx)}] $row+3.0
                continue
            }
            if {$strip % 2 == 1 || $strip == 0 || $strip == 10} {
                set net $source
            } else {
                set net [dict get {A drain_a B drain_b} [lindex $pattern [expr {$strip / 2 - 1}]]]
                set net [set $net]
            }
            lassign [dict get $buses $net] low high
            tap_strip $sx $low+0.1 $high-0.1
            if {![dict exists $first $net]} {
                dict set first $net $sx
            }
        }

        # Run the buses from their first strip out to the right, or tie a ground bus to
        # both ring sides
        foreach {net span} $buses {
            lassign $span low high
            if {$net eq $ring} {
                paint_box metal2 $left $low $right $high
                place_via1_array $left+0.145 ($low+$high)/2.0
                place_via1_array $right-0.145 ($low+$high)/2.0
                continue
            }
            set end [dict get $exits $net]
            paint_box metal2 [dict get $first $net]-0.16 $low $end+0.3 $high
            place_stack $end [expr {($low + $high) / 2.0}] metal3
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

        # Tie the dummy gates to the ring through their bottom contacts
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
# sources of two fingers of l = 8 between two dummies, the pgate source nearest the
# output stage to keep that node short. Both rows take their gates from one IREF bar
# between them, and every source is strapped up or down to the ring.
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
        tap_strip $cx-2.145 $lower-1.95 $lower-0.5
        paint_box metal2 $cx-2.305 $ring_low-0.3 $cx-1.985 $lower-0.5
        place_via1_array $cx-2.145 $ring_low-0.145
        if {$unit eq "tail"} {
            tap_strip $cx+2.145 $lower-0.2 $lower+0.6
        } else {
            tap_strip $cx+2.145 $lower+1.0 $lower+1.6
            paint_box metal2 $cx+1.985 $lower+1.0 $cx+2.305 $lower+2.5
        }
    }
    dict set pins tail [paint_box metal2 $x+7.4 $lower-0.3 $x+47.0 $lower+0.7]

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
        tap_strip $sx $upper+0.2 $upper+1.95
        paint_box metal2 $sx-0.16 $upper+0.2 $sx+0.16 $ring_high+0.3
        place_via1_array $sx $ring_high+0.145
    }

    # Run the three drains out to the right on metal2
    foreach strip {2 4 6} net {control_n sink_feed pgate} level {-1.75 -1.05 -0.35} {
        set sx [expr {$x + 0.145 + $strip * 8.29}]
        tap_strip $sx $upper+$level-0.2 $upper+$level+0.2
        dict set pins $net [paint_box metal2 $sx-0.16 $upper+$level-0.2 $x+66.9 $upper+$level+0.2]
    }

    # Join the gates on one IREF bar between the rows
    dict set pins IREF [paint_box metal2 $x+0.3 $lower+2.2 [expr {$x + 66.6}] $upper-2.2]
    return $pins
}

# Draw the pair well's capacitor as three rows of three 20 um squares
# Each row has its own n-tap ring on the well, the rings sharing their sides, so
# no channel lies more than 15 um from a tap. The gate bars leave on the right to a
# ground line at x, and a well bus in each row ties the diffusion to both ring sides.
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

        # Tie the strips to a narrow well bus, which keeps the MIM plates above it quiet
        # The bus stops short of the coupling capacitor, whose AVDD shield takes its
        # place, and the last strip reaches the ring on metal1.
        set last [strip_x $cx 20 3 3]
        paint_box metal2 $x+0.4 $cy-0.75 [strip_x $cx 20 3 2]+0.3 $cy+0.75
        for {set strip 0} {$strip <= 2} {incr strip} {
            tap_strip [strip_x $cx 20 3 $strip] $cy-0.7 $cy+0.7
        }
        paint_box metal1 $last-0.16 $cy-0.7 $last+0.16 $cy+0.7
        paint_box metal1 $last-0.16 $cy-0.35 $right $cy+0.35
        place_via1_array $x+0.545 $cy

        # Bar the gates to ground on both sides of the row
        foreach side {1 -1} {
            lassign [side_span $cy $side 10.205 10.435] bar_low bar_high
            set middle [expr {($bar_low + $bar_high) / 2.0}]
            paint_box metal1 $cx-30.43 $bar_low $right-1.8 $bar_high
            place_via1_array $right-1.6 $middle
            paint_box metal2 $right-1.97 $middle-0.37 $trunk+0.37 $middle+0.37
            place_via1_array $trunk $middle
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
# 500 kOhm with the kit's 0.35 um model. Both its ends sit at the bottom, the well
# end on the left towards the capacitor's ring and the AVDD end on the right.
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
    foreach net {well AVDD} column [list $first $last] {
        paint_box metal1 $column-0.125 $low_head-0.9 $column+0.125 $low_head+0.9
        paint_box metal1 $column-0.37 $low_head-2.6 $column+0.37 $low_head-0.8
        place_via1_array $column $low_head-2.1
    }
    dict create \
        well [list metal2 {*}[span $first-0.37 $low_head-2.47 $first+0.37 $low_head-1.73]] \
        AVDD [list metal2 {*}[span $last-0.37 $low_head-2.47 $last+0.37 $low_head-1.73]] \
        coupling_low [list metal1 {*}[span $coupling_x-0.655 $coupling_y-10.05 $coupling_x+0.655 $coupling_y-7.945]] \
        coupling_high [list metal1 {*}[span $coupling_x-0.655 $coupling_y+7.945 $coupling_x+0.655 $coupling_y+10.05]] \
        ring [list metal1 {*}[span $x $y $x+15.5 $top]]
}

# Metal3 tracks between the output stage's NMOS and the top well, as level and half width
# OUT and pgate are wide, since each takes a capacitor plate through four via3 cuts.
# pgate runs between the AVDD-referenced tracks and away from OUT, since every femtofarad
# that it sees towards ground lets AVDD ripple through the output PMOS, and the quiet
# stack_n track keeps first_stage away from OUT.
# Device stubs land with one via2, so that a stub passing beside another keeps its space.
set tracks {
    first_stage {98.6 0.25} stack_n {99.5 0.25} OUT {100.8 0.7} INN {102.1 0.25}
    mirror {103.0 0.25} sink_bias {103.9 0.25} feed_p_foot {104.8 0.25} control_n {105.7 0.25}
    ENABLE5_B {106.6 0.25} control_p {107.5 0.25} pgate {108.8 0.7} stack_p {110.1 0.25}
}
set reach {}

# Run a metal2 stub from a point to a net's track and drop a via2 onto it
proc drop {net x y} {
    lassign [dict get $::tracks $net] level half
    lassign [lsort -real [list [expr $y] $level]] low high
    paint_box metal2 $x-0.16 $low $x+0.16 $high
    place_stack [expr $x] $level metal3
    dict lappend ::reach $net [expr $x]
}

# Paint every track from its leftmost to its rightmost via, or to given ends
proc paint_tracks {ends} {
    dict for {net xs} $::reach {
        lassign [dict get $::tracks $net] level half
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - 0.3}]
        set right [expr {[lindex $xs end] + 0.3}]
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] from to
            set left [expr {min($left, $from)}]
            set right [expr {max($right, $to)}]
        }
        dict set rails $net [paint_box metal3 $left $level-$half $right $level+$half]
    }
    return $rails
}

# Drop a via1 column on a strip and a stub from it to a track
proc strip_drop {net x y1 y2} {
    tap_strip $x $y1 $y2
    set level [lindex [dict get $::tracks $net] 0]
    drop $net $x [expr {$level > [expr $y1] ? [expr $y1] : [expr $y2]}]
}

# Strap a source strip down to a ring band through four cuts
proc ground_strip {x y1 y2 band} {
    tap_strip $x $y1 $y2
    paint_box metal2 $x-0.16 $band $x+0.16 $y2
    place_via1_array $x $band
}

# Draw the output stage's NMOS in one ground ring below the tracks
# XMFEED_P, XMSTACK_N1 and the twelve fingers of XMSINK share one diffusion, the
# control devices on control_n sit in four islands under one gate bar, and the sink
# mirror lies below them with its sink_foot joined to the shift device's sources.
# Every signal strip rises to its track, and every ground strip falls to the ring.
proc draw_output_nmos {} {
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set band 74.145
    paint_tap_ring p 39.0 74.0 121.6 97.8

    # Place the nulling resistor on the left, its Miller end down to the capacitor
    place_device sky130_fd_pr__res_high_po_1p41 41.5 81.1 {l 3.5 guard 0}
    place_via1 41.5 84.2
    drop first_stage 41.5 84.2
    place_via1_array 41.5 78.35
    place_via2_array 41.5 78.35
    place_cut_stack 41.5 78.35 metal3 metal4
    paint_box metal4 40.85 70.0 42.15 79.0
    dict set pins miller [list metal1 {*}[span 40.845 77.27 42.155 79.43]]

    # Place the sink with its diode-pair copies: FEED_P, STACK_N1, then SINK
    set cx 54.265
    set cy 86.075
    draw_fingers $nfet $cx $cy 20 1 16
    paint_box metal1 [finger_x $cx 1 16 0]-0.48 $cy+10.205 [finger_x $cx 1 16 3]+0.48 $cy+10.435
    paint_box metal1 [finger_x $cx 1 16 4]-0.48 $cy+10.205 [finger_x $cx 1 16 15]+0.48 $cy+10.435
    place_via1 [finger_x $cx 1 16 1] $cy+10.32
    drop stack_n [finger_x $cx 1 16 1] $cy+10.32
    place_via1 [finger_x $cx 1 16 9] $cy+10.32
    drop first_stage [finger_x $cx 1 16 9] $cy+10.32
    for {set strip 0} {$strip <= 16} {incr strip} {
        set sx [strip_x $cx 1 16 $strip]
        if {$strip % 2 == 0} {
            ground_strip $sx $cy-9.8 $cy-8.3 $band
        } else {
            set net [expr {$strip == 1 ? "feed_p_foot" : $strip == 3 ? "stack_n" : "OUT"}]
            strip_drop $net $sx $cy+8.0 $cy+9.8
        }
    }

    # Place the clamps on ENABLE5_B, three islands of w = 1 and one of w = 2
    # Each island is listed with its centre, width, fingers and strip nets.
    set clamps {
        66.835 1 2 {mirror VSS first_stage}
        69.505 1 2 {control_n VSS stack_n}
        71.78 1 1 {sink_bias VSS}
        73.66 2 1 {OUT VSS}
    }
    foreach {cx w nf nets} $clamps {
        set cy [expr {96.075 - $w / 2.0}]
        draw_fingers $nfet $cx $cy $w 0.5 $nf
        foreach net $nets strip [lrange {0 1 2} 0 $nf] {
            set sx [strip_x $cx 0.5 $nf $strip]
            if {$net eq "VSS"} {
                ground_strip $sx $cy-$w/2.0+0.1 $cy+$w/2.0-0.1 $band
            } else {
                strip_drop $net $sx $cy-$w/2.0+0.1 $cy+$w/2.0-0.1
            }
        }
    }
    paint_box metal1 65.14 96.28 74.1 96.51
    place_via1 65.3 96.44
    drop ENABLE5_B 65.3 96.44

    # Place the control devices on control_n, each island with its strip nets
    set controls {
        76.69 1 {first_stage pgate}
        81.215 2 {stack_n control_n stack_n}
        86.885 2 {sink_foot sink_bias sink_foot}
        92.555 2 {feed_p_foot control_p feed_p_foot}
    }
    set cy 91.075
    foreach {cx nf nets} $controls {
        draw_fingers $nfet $cx $cy 10 2 $nf
        foreach net $nets strip [lrange {0 1 2} 0 $nf] {
            set sx [strip_x $cx 2 $nf $strip]
            if {$net eq "sink_foot"} {
                tap_strip $sx $cy-4.6 $cy-3.6
                paint_box metal2 $sx-0.16 82.8 $sx+0.16 $cy-3.6
            } elseif {$net eq "stack_n" && $strip == 0} {
                tap_strip $sx $cy-4.6 $cy-3.6
                paint_box metal2 $sx-0.16 $cy-4.6 [strip_x $cx 2 $nf 2]+0.16 $cy-3.6
            } elseif {$net eq "stack_n"} {
                tap_strip $sx $cy-4.6 $cy-3.6
                strip_drop $net $sx $cy+3.6 $cy+4.6
            } else {
                strip_drop $net $sx $cy+3.6 $cy+4.6
            }
        }
    }
    paint_box metal1 75.7 96.28 94.8 96.51
    place_via1 76.69 96.395
    drop control_n 76.69 96.395

    # Place the sink mirror below, two fingers each of XMSINK_DIODE and XMCONTROL_SINK
    set cx 92.125
    set cy 77.73
    draw_fingers $nfet $cx $cy 4 8 4
    foreach strip {0 2 4} {
        ground_strip [strip_x $cx 8 4 $strip] $cy-1.9 $cy-0.4 $band
    }
    set sx [strip_x $cx 8 4 1]
    tap_strip $sx $cy+1.3 $cy+1.9
    paint_box metal2 $sx-0.16 $cy+1.3 $sx+0.16 83.2
    paint_box metal2 $sx-0.16 82.8 89.335 83.2
    strip_drop first_stage [strip_x $cx 8 4 3] $cy+1.3 $cy+1.9
    paint_box metal1 75.7 75.295 110.16 75.525
    place_via1 110.0 75.41
    drop sink_bias 110.0 75.41

    return $pins
}

# Draw the output stage's PMOS at the right end of the top well
# The control PMOS on control_p hang from one top gate bar, the clamps on ENABLE5
# stand on a bottom bar, and XMSTACK_P1 shares one diffusion with XMSOURCE. Every
# signal strip falls to its track, and every AVDD strip rises to the strap.
proc draw_output_pmos {strap enable} {
    set pfet sky130_fd_pr__pfet_g5v0d10v5

    # Place the control PMOS, tops aligned, each with its strip nets
    set controls {
        74.79 10 {sink_feed sink_bias}
        78.17 10 {stack_p control_p}
        81.55 5 {pgate first_stage}
    }
    foreach {cx w nets} $controls {
        set cy [expr {122.85 - $w / 2.0}]
        draw_fingers $pfet $cx $cy $w 2 1
        foreach net $nets strip {0 1} {
            set sx [strip_x $cx 2 1 $strip]
            if {$net eq "sink_feed"} {
                tap_strip $sx 119.15 119.55
            } else {
                strip_drop $net $sx $cy-$w/2.0+0.2 $cy-$w/2.0+1.2
            }
        }
    }
    paint_box metal1 73.9 123.055 82.4 123.285
    place_via1 81.55 123.17
    drop control_p 81.55 123.17

    # Place the clamps on ENABLE5
    set clamps {
        85.275 2 {pgate AVDD control_p}
        87.55 1 {AVDD stack_p}
    }
    set cy 113.5
    foreach {cx nf nets} $clamps {
        draw_fingers $pfet $cx $cy 1 0.5 $nf
        foreach net $nets strip {0 1 2} {
            if {$net eq ""} continue
            set sx [strip_x $cx 0.5 $nf $strip]
            if {$net eq "AVDD"} {
                tap_strip $sx $cy-0.4 $cy+0.4
                paint_box metal2 $sx-0.16 $cy-0.4 $sx+0.16 $strap
            } else {
                strip_drop $net $sx $cy-0.4 $cy+0.4
            }
        }
    }
    paint_box metal1 83.14 112.565 87.8 112.795
    place_via1 83.3 112.68
    paint_box metal2 83.14 112.68 83.46 $enable
    place_stack 83.3 $enable metal3

    # Place XMSTACK_P1, drain first, and XMSOURCE in one diffusion
    set cx 96.64
    set cy 117.85
    draw_fingers $pfet $cx $cy 8.4 0.5 19
    paint_box metal1 [finger_x $cx 0.5 19 0]-0.23 $cy-4.635 [finger_x $cx 0.5 19 6]+0.23 $cy-4.405
    paint_box metal1 [finger_x $cx 0.5 19 7]-0.23 $cy-4.635 [finger_x $cx 0.5 19 18]+0.23 $cy-4.405
    for {set strip 0} {$strip <= 19} {incr strip} {
        set sx [strip_x $cx 0.5 19 $strip]
        if {$strip % 2 == 1} {
            tap_strip $sx $cy+2.6 $cy+4.1
            paint_box metal2 $sx-0.16 $cy+2.6 $sx+0.16 $strap
        } else {
            tap_strip $sx $cy-3.55 $cy-2.95
        }
    }
    paint_box metal2 [strip_x $cx 0.5 19 0]-0.16 $cy-3.55 [strip_x $cx 0.5 19 6]+0.16 $cy-2.95
    paint_box metal2 [strip_x $cx 0.5 19 8]-0.16 $cy-3.55 [strip_x $cx 0.5 19 18]+0.16 $cy-2.95
    drop stack_p [finger_x $cx 0.5 19 1] $cy-3.25
    place_via1 [finger_x $cx 0.5 19 3] $cy-4.52
    paint_box metal2 [finger_x $cx 0.5 19 3]-0.16 $cy-4.52 [finger_x $cx 0.5 19 3]+0.16 $cy-3.25
    foreach finger {11 15} {
        drop OUT [finger_x $cx 0.5 19 $finger] $cy-3.25
    }
    place_via1 [finger_x $cx 0.5 19 9] $cy-4.52
    drop pgate [finger_x $cx 0.5 19 9] $cy-4.52
}

# Draw, wire and label the buffer
proc build_buffer {} {
    # Start from an empty cell
    file delete -force scaler_buffer.mag device_part.mag
    snap internal
    load scaler_buffer -silent

    # Place the mirror load above the ground strap and the input pair above it
    set channel {33.85 35.2 36.55 37.75}
    set load [draw_matched_pair sky130_fd_pr__nfet_g5v0d10v5 p 0.5 3.0 23.5 \
        {ring VSS source VSS drain_a mirror drain_b first_stage gate_a mirror gate_b mirror} \
        [dict create first_stage [lindex $channel 1] mirror [lindex $channel 2]]]
    set pair [draw_matched_pair sky130_fd_pr__pfet_g5v0d10v5 n 0.5 60.0 20 \
        {ring well source tail drain_a first_stage drain_b mirror gate_a INP gate_b INN} \
        [dict create tail [lindex $channel 0] first_stage [lindex $channel 1] \
            mirror [lindex $channel 2] INP 0.3 INN [lindex $channel 3]]]

    # Fill the top AVDD well with the current sources and the output stage's PMOS
    paint_box nwell 0.5 110.7 106.0 125.0

    # Reach the well down under the AVDD-referenced tracks, so that what pgate sees
    # below them is AVDD rather than the substrate
    paint_box nwell 38.6 107.0 106.0 110.7
    paint_tap_ring n 0.9 111.1 105.6 124.6
    set units [draw_units 5.5 112.8 111.39 124.31]
    draw_output_pmos 124.0 119.0

    # Place the well capacitor and the resistors under the two MIM capacitors
    set capacitor [draw_well_capacitor 38.6 2.6 106.145]
    set resistors [draw_resistors 106.0 3.0]
    place_device sky130_fd_pr__cap_mim_m3_1 60.5 51.0 {w 40 l 40}
    place_device sky130_fd_pr__cap_mim_m3_1 101.9 51.5 {w 36.7 l 36.7}
    set nmos [draw_output_nmos]

    # Lay the supply straps
    set vss [paint_box metal2 0 0 124.0 2.5]
    set avdd [paint_box metal2 0 123.5 124.0 126.0]

    # Tie the rings to the straps through four cuts at each tap
    foreach x {3.0 9.0 15.0 21.0 27.0 32.0} {
        paint_box metal2 $x-0.37 2.0 $x+0.37 3.545
        place_via1_array $x 3.545
    }
    foreach x {108.0 113.0 119.0} {
        paint_box metal2 $x-0.37 2.0 $x+0.37 3.145
        place_via1_array $x 3.145
    }
    foreach x {3.0 20.0 40.0 60.0 75.0 90.0 102.0} {
        place_via1_array $x 124.455
    }

    # Tie the NMOS ring down to the resistors' ground ring, which also takes the
    # capacitor's gates and the top gate bar of its upper row
    paint_box metal2 105.775 58.33 106.515 74.515
    place_via1_array 106.145 58.7
    place_via1_array 106.145 74.145

    # Shield the coupling capacitor's bottom plate with AVDD on metal2
    # The bottom plate is pgate, whose ground load lets AVDD ripple through the output
    # PMOS, so it must see AVDD below rather than ground or the well. The coupling node
    # takes the top plate, since any load there slows the kick-back recovery and, to
    # ground, costs rejection. The shield stops short of the gate lines.
    paint_box metal2 107.3 33.3 118.2 56.2
    paint_box metal2 118.2 38.63 118.7 39.37
    paint_box metal2 83.0 39.0 107.3 47.5
    paint_box metal2 83.0 47.5 101.4 51.4
    paint_box metal2 83.0 51.4 107.3 56.2
    paint_box metal2 83.0 56.2 105.4 59.95
    paint_box metal2 83.0 59.95 105.4 62.15
    paint_box metal2 83.0 62.15 105.4 70.3
    paint_box metal2 107.3 56.2 118.2 70.3
    paint_box metal2 83.0 32.7 107.3 36.75
    paint_box metal2 83.0 36.75 107.3 39.0
    paint_box metal2 118.2 33.3 121.4 56.0

    # Run the AVDD trunk down the right edge to the resistors on metal4
    paint_box metal4 122.6 4.75 123.6 125.4
    place_via2_array 123.1 124.75
    place_cut_stack 123.1 124.75 metal3 metal4
    lassign [centre [dict get $resistors coupling_low]] coupling_x low_y
    lassign [centre [dict get $resistors coupling_high]] coupling_x high_y
    foreach level [list 5.4 $low_y] {
        place_cut_stack 123.1 $level metal3 metal4
        place_via2_array 123.1 $level
    }
    lassign [dict get $resistors AVDD] layer x1 y1 x2 y2
    paint_box metal2 $x1 $y1 123.1 $y2
    paint_box metal2 $coupling_x $low_y-0.37 123.1 $low_y+0.37
    place_via1_array $coupling_x $low_y

    # Hang the coupling resistor's upper end on the coupling capacitor's top plate
    # The stack sits above the bottom plate, 1.34 um from the MIM layer (capm.11).
    place_via1_array $coupling_x $high_y
    paint_box metal2 $coupling_x-0.37 $high_y $coupling_x+0.37 71.9
    place_via2_array $coupling_x 71.9
    place_cut_stack $coupling_x 71.9 metal3 metal4
    paint_box metal4 $coupling_x-0.65 69.0 $coupling_x+0.3 71.9

    # Tie the well resistor to the capacitor's ring on metal3
    lassign [dict get $resistors well] layer x1 y1 x2 y2
    set well_x [expr {($x1 + $x2) / 2.0}]
    place_via2_array $well_x 5.4
    paint_box metal3 102.945 4.75 $well_x+0.65 6.85
    place_via2_array 103.595 6.2
    place_via1_array 103.595 6.2

    # Tie the pair's well ring to the capacitor's ring
    paint_box metal2 32.755 60.63 39.145 61.37
    place_via1_array 32.755 61.0
    place_via1_array 39.145 61.0

    # Run the pair's nets up the channel beside it on metal3, spaced for first_stage's sake
    paint_box metal3 33.65 66.0 34.05 107.3
    place_stack 33.85 107.0 metal4
    paint_box metal4 33.55 106.7 34.15 115.1
    place_stack 33.85 114.8 metal4
    paint_box metal3 35.0 24.7 35.4 98.9
    place_stack 35.2 98.6 metal3
    paint_box metal2 35.2 98.35 39.7 98.85
    drop first_stage 39.7 98.6
    paint_box metal3 36.35 17.1 36.75 105.55
    dict lappend ::reach mirror 36.55
    paint_box metal3 37.55 61.69 37.95 102.35
    dict lappend ::reach INN 37.75

    # Hang the Miller capacitor's bottom plate on OUT and the coupling capacitor's bottom plate on pgate
    paint_box metal4 80.52 70.0 81.82 101.45
    place_cut_stack 81.17 100.8 metal3 metal4
    paint_box metal3 100.4 69.9 101.7 72.45
    place_cut_stack 101.05 71.8 metal3 metal4
    paint_box metal4 100.4 71.15 101.7 109.45
    place_cut_stack 101.05 108.8 metal3 metal4
    dict lappend ::reach pgate 101.05

    # Bring the row's drains out to the tracks and to the shift device
    paint_box metal2 72.4 118.45 72.91 118.85
    drop control_n 72.75 118.65
    paint_box metal2 72.4 119.15 73.805 119.55
    paint_box metal2 72.4 119.85 74.76 120.25
    drop pgate 74.6 120.05

    # Place the clamps of the well and the bias line at the left end of the upper row
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    draw_fingers $pfet 3.135 121.0 1 0.5 2
    tap_strip 2.345 120.6 121.4
    paint_box metal2 2.185 107.955 2.505 121.4
    place_via1_array 2.345 107.955
    tap_strip 3.135 120.6 121.4
    paint_box metal2 2.975 120.6 3.295 124.0
    tap_strip 3.925 120.6 121.4
    paint_box metal2 3.765 117.3 4.085 121.4
    paint_box metal2 3.765 117.3 5.9 117.9
    paint_box metal1 2.51 120.065 3.76 120.295
    place_via1 3.135 120.18
    paint_box metal2 2.975 119.0 3.295 120.34
    place_stack 3.135 119.0 metal3

    # Lay the enable lines from the left edge and the tracks
    set enable [paint_box metal3 0 118.75 88.0 119.25]
    set enable_b [paint_box metal3 0 109.85 39.2 110.35]
    place_stack 38.9 110.1 metal3
    drop ENABLE5_B 38.9 110.1
    set rails [paint_tracks {OUT {1e9 124.0} INN {1e9 124.0}}]

    # Bring the input and bias lines to the left edge
    paint_box metal3 0 30.0 0.6 107.11
    set inp [rectangle 0 30.0 0.6 36.0]
    place_stack 6.1 117.6 metal3
    set iref [paint_box metal3 0 117.3 6.4 117.9]

    # Label the ports in the schematic's order
    set index 0
    lassign [dict get $rails OUT] layer x1 y1 x2 y2
    set out [list metal3 {*}[rectangle [expr {$x2 - 1.0}] $y1 $x2 $y2]]
    lassign [dict get $rails INN] layer x1 y1 x2 y2
    set inn [list metal3 {*}[rectangle [expr {$x2 - 1.0}] $y1 $x2 $y2]]
    lassign $enable layer x1 y1 x2 y2
    set enable5 [list metal3 {*}[rectangle 0 $y1 1.0 $y2]]
    lassign $enable_b layer x1 y1 x2 y2
    set enable5_b [list metal3 {*}[rectangle 0 $y1 1.0 $y2]]
    lassign $iref layer x1 y1 x2 y2
    set iref [list metal3 {*}[rectangle 0 $y1 1.0 $y2]]
    foreach {name rectangle} [list INP [list metal3 {*}$inp] INN $inn OUT $out IREF $iref \
            ENABLE5 $enable5 ENABLE5_B $enable5_b AVDD $avdd VSS $vss] {
        label_port $name $rectangle [incr index]
        puts "port $name: $rectangle"
    }

    # Label the nets that the benches probe
    label_net well [dict get $capacitor well]
    label_net tail [dict get $units tail]
    label_net miller [dict get $nmos miller]
    label_net coupling [dict get $resistors coupling_high]
    foreach net {pgate first_stage control_n control_p mirror} {
        label_net $net [dict get $rails $net]
    }

    # Write the cell
    select top cell
    lassign [box size] width height
    puts [format "buffer size: %.3f um by %.3f um" [expr {$width * 0.005}] [expr {$height * 0.005}]]
    save scaler_buffer
    gds write scaler_buffer
}

# Build the buffer, and fail on any error
if {[catch build_buffer message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
