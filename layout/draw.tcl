# Shared drawing procedures

# Coordinates are in um from the drawn cell's lower-left corner.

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

# Draw one kit device centred at a point, turned clockwise by a multiple of 90
proc place_device {device x y parameters {turn 0}} {
    set parent [cellname list self]

    # Draw in a scratch cell, since the kit draws at the origin
    load device_part -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]

    # Flatten it in at the point
    load $parent
    set x [format %.3f [expr $x]]
    set y [format %.3f [expr $y]]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$turn == 0} {
        getcell device_part child 0 0
    } else {
        getcell device_part $turn child 0 0
    }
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

# Drop a stacked via from metal2 up to a given metal, centred at a point
proc place_stack {x y top} {
    paint_box metal2 $x-0.3 $y-0.3 $x+0.3 $y+0.3
    paint_box via2 $x-0.2 $y-0.2 $x+0.2 $y+0.2
    paint_box metal3 $x-0.3 $y-0.3 $x+0.3 $y+0.3
    if {$top eq "metal4"} {
        paint_box via3 $x-0.2 $y-0.2 $x+0.2 $y+0.2
        paint_box metal4 $x-0.3 $y-0.3 $x+0.3 $y+0.3
    }
}

# Drop a via2 array of four cuts with its metal pads, centred at a point
proc place_via2_array {x y} {
    paint_box metal2 $x-0.65 $y-0.65 $x+0.65 $y+0.65
    paint_box via2 $x-0.5 $y-0.5 $x+0.5 $y+0.5
    paint_box metal3 $x-0.65 $y-0.65 $x+0.65 $y+0.65
}

# Label a terminal rectangle as a port
proc label_port {name rectangle index} {
    lassign $rectangle layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Name an inner net
proc label_net {name rectangle} {
    lassign $rectangle layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Find the centre of a terminal rectangle
proc centre {rectangle} {
    lassign $rectangle layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Strap a tap ring to metal1 on all four sides
# The ring is given by its outer corners and the width of its sides; the
# contact strips stop short of the corners, as in the kit's own guard ring.
proc strap_ring {x1 y1 x2 y2 side} {
    set x1 [expr $x1]
    set y1 [expr $y1]
    set x2 [expr $x2]
    set y2 [expr $y2]
    set half [expr {$side / 2.0}]
    set bar [expr {max($side, 0.29) / 2.0}]
    foreach {vertical centre} [list 1 [expr {$x1 + $half}] 1 [expr {$x2 - $half}] \
            0 [expr {$y1 + $half}] 0 [expr {$y2 - $half}]] {
        if {$vertical} {
            paint_box metal1 $centre-$bar $y1 $centre+$bar $y2
            paint_box mcon $centre-0.085 $y1+0.5 $centre+0.085 $y2-0.5
        } else {
            paint_box metal1 $x1 $centre-$bar $x2 $centre+$bar
            paint_box mcon $x1+0.5 $centre-0.085 $x2-0.5 $centre+0.085
        }
    }
}

# Drop at least four cuts at every via level between two metals, centred at a point
# Each cut box is large enough for two cuts a side wherever Magic's cut grid falls.
proc place_cut_stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    set sizes {0.9 1.0 1.0}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level < $last} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        paint_box [lindex $metals $level] $x-0.65 $y-0.65 $x+0.65 $y+0.65
        paint_box [lindex $metals $level+1] $x-0.65 $y-0.65 $x+0.65 $y+0.65
        paint_box [lindex $vias $level] $x-$half $y-$half $x+$half $y+$half
    }
}

# Drop a via1 array of four cuts with its metal pads, centred at a point
proc place_via1_array {x y} {
    paint_box metal1 $x-0.37 $y-0.37 $x+0.37 $y+0.37
    paint_box via1 $x-0.31 $y-0.31 $x+0.31 $y+0.31
    paint_box metal2 $x-0.37 $y-0.37 $x+0.37 $y+0.37
}

# Paint a 5 V tap ring of 0.29 um, contacted and covered in metal1 on all four sides
# The contacts stop 0.57 um short of each corner, as in the kit's own guard ring,
# since a contact run through a corner fails li.5 and licon.7. The caller paints
# the n-well around an n-tap ring.
proc paint_tap_ring {type x1 y1 x2 y2} {
    set x1 [expr $x1]
    set y1 [expr $y1]
    set x2 [expr $x2]
    set y2 [expr $y2]
    set tap [dict get {p mvpsd n mvnsd} $type]
    set contact [dict get {p mvpsc n mvnsc} $type]
    set sides [list \
        $x1 $y1 [expr {$x1 + 0.29}] $y2 \
        [expr {$x2 - 0.29}] $y1 $x2 $y2 \
        $x1 $y1 $x2 [expr {$y1 + 0.29}] \
        $x1 [expr {$y2 - 0.29}] $x2 $y2]
    foreach {a b c d} $sides {
        paint_box metal1 $a $b $c $d
        paint_box $tap $a+0.03 $b+0.03 $c-0.03 $d-0.03
        paint_box locali $a+0.03 $b+0.03 $c-0.03 $d-0.03
        paint_box mcon $a+0.06 $b+0.06 $c-0.06 $d-0.06
    }
    paint_box $contact $x1+0.06 $y1+0.57 $x1+0.23 $y2-0.57
    paint_box $contact $x2-0.23 $y1+0.57 $x2-0.06 $y2-0.57
    paint_box $contact $x1+0.57 $y1+0.06 $x2-0.57 $y1+0.23
    paint_box $contact $x1+0.57 $y2-0.23 $x2-0.57 $y2-0.06
}
