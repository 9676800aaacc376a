# Scaler macro layout

# Coordinates are in um from the macro's lower-left corner. The core stands on the
# left, the bias turned a quarter in the channel beside it and the buffer on the right.
# VSS runs along the bottom edge and AVDD along the top edge, both on metal4.

source [file join [file dirname [info script]] draw.tcl]

set width 254.0
set height 135.0

# Read a port's rectangle from a block's saved cell, in the block's own um
proc block_port {cell name} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $name} {
            lassign $line kind layer x1 y1 x2 y2
            return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]]
        }
    }
    error "no port $name in $cell.mag"
}

# Place a block with its own origin at a point, turned clockwise by a multiple of 90
proc place_block {cell instance x y turn} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$turn == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $turn child 0 0
    }
    identify $instance
    dict create x $x y $y turn $turn
}

# Find a block's port in the macro's um
# Magic turns clockwise, so a quarter turn takes (x, y) to (y, -x).
proc block_pin {cell placement name} {
    lassign [block_port $cell $name] layer x1 y1 x2 y2
    set x [dict get $placement x]
    set y [dict get $placement y]
    switch [dict get $placement turn] {
        0 {set corners [list $x1 $y1 $x2 $y2]}
        270 {set corners [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
        default {error "turn [dict get $placement turn] not handled"}
    }
    lassign $corners x1 y1 x2 y2
    list $layer {*}[rectangle [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Stop unless a port lies where the wiring below was drawn for
proc expect_port {rectangle layer x1 y1 x2 y2} {
    set wanted [list $layer {*}[rectangle $x1 $y1 $x2 $y2]]
    if {$rectangle ne $wanted} {
        error "port at $rectangle, the wiring expects $wanted"
    }
}

# Drop a row of cut stacks along a strap
proc stack_row {x1 x2 y from to} {
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 6.0}]} {
        place_cut_stack $x $y $from $to
    }
}

proc build_top {} {
    global width height

    # Start from an empty cell
    file delete -force scaler_top.mag
    snap internal
    load scaler_top -silent

    # Place the blocks
    # A turned bias keeps its AVDD strap towards the core and its VSS strap,
    # with the enable ports under it, towards the buffer.
    set core [place_block scaler_core XCORE 4.0 5.0 0]
    set bias [place_block scaler_bias XBIAS 122.0 34.0 270]
    set buffer [place_block scaler_buffer XBUFFER 128.0 5.0 0]

    # Check the ports that the wiring meets
    expect_port [block_pin scaler_core $core PIN] metal2 4.0 20.0 4.7 23.0
    expect_port [block_pin scaler_core $core TAP] metal4 79.1 26.5 86.0 27.9
    expect_port [block_pin scaler_core $core ENABLE] metal2 52.5 5.0 52.82 11.795
    expect_port [block_pin scaler_core $core ENABLE5] metal3 66.295 20.1 86.0 20.7
    expect_port [block_pin scaler_core $core ENABLE5_B] metal3 68.465 21.5 86.0 22.1
    expect_port [block_pin scaler_core $core VDD] metal2 54.0 5.0 57.5 5.9
    expect_port [block_pin scaler_core $core AVDD] metal3 75.0 16.2 86.0 19.5
    expect_port [block_pin scaler_core $core VSS] metal3 4.0 5.0 73.6 7.2
    expect_port [block_pin scaler_bias $bias IREF] metal3 117.6 129.5 117.9 130.5
    expect_port [block_pin scaler_bias $bias ENABLE5] metal2 121.0 92.44 122.0 92.76
    expect_port [block_pin scaler_bias $bias ENABLE5_B] metal2 121.0 93.24 122.0 93.56
    expect_port [block_pin scaler_bias $bias AVDD] metal3 90.0 34.0 92.0 130.5
    expect_port [block_pin scaler_bias $bias VSS] metal3 120.0 34.0 122.0 130.5
    expect_port [block_pin scaler_buffer $buffer INP] metal3 128.0 35.0 128.6 41.0
    expect_port [block_pin scaler_buffer $buffer IREF] metal3 128.0 122.3 129.0 122.9
    expect_port [block_pin scaler_buffer $buffer ENABLE5] metal3 128.0 123.75 129.0 124.25
    expect_port [block_pin scaler_buffer $buffer ENABLE5_B] metal3 128.0 114.85 129.0 115.35
    expect_port [block_pin scaler_buffer $buffer AVDD] metal2 128.0 128.5 252.0 131.0
    expect_port [block_pin scaler_buffer $buffer VSS] metal2 128.0 5.0 252.0 7.5

    # Lay the supply straps
    set vss [paint_box metal4 0 0 $width 3.0]
    set avdd [paint_box metal4 0 131.5 $width $height]
    paint_box metal4 128.0 128.5 252.0 $height

    # Drop the core's ground to the strap
    # ENABLE and VDD leave the core on metal2 under its ground strap, so the drop
    # stops short of them on both sides.
    paint_box metal3 4.0 0 50.5 7.2
    paint_box metal3 59.5 0 73.6 7.2
    stack_row 6.0 48.0 1.5 metal3 metal4
    stack_row 62.0 72.0 1.5 metal3 metal4

    # Drop the buffer's ground to the strap
    paint_box metal2 128.0 0 252.0 7.5
    stack_row 131.0 250.0 1.5 metal2 metal4

    # Drop the bias's ground strap beside the buffer
    paint_box metal3 120.0 0 122.0 34.0
    place_cut_stack 121.0 1.5 metal3 metal4

    # Join the buffer's AVDD strap to the macro's
    stack_row 131.0 250.0 129.75 metal2 metal4

    # Feed the core's AVDD through the bias's strap
    paint_box metal3 86.0 16.2 89.5 19.5
    place_cut_stack 88.0 17.85 metal2 metal3
    paint_box metal2 86.5 16.2 89.5 37.0
    place_cut_stack 88.0 36.0 metal2 metal3
    paint_box metal3 86.5 35.2 90.5 36.8

    # Lift the bias's AVDD strap into the macro's
    paint_box metal3 90.0 130.5 92.0 $height
    place_cut_stack 91.0 133.25 metal3 metal4

    # Run the tap to the buffer's input on metal4
    paint_box metal4 86.0 26.5 126.9 27.9
    paint_box metal4 125.5 26.5 126.9 38.7
    place_cut_stack 126.2 38.0 metal3 metal4
    paint_box metal3 125.55 37.35 128.6 38.65

    # Carry the enable pair across the bias's ground on metal2
    paint_box metal3 86.0 20.1 95.3 20.7
    paint_box metal3 86.0 21.5 95.3 22.1
    place_stack 95.0 20.4 metal3
    place_stack 95.0 21.8 metal3
    paint_box metal2 95.0 20.24 123.36 20.56
    paint_box metal2 95.0 21.64 124.56 21.96
    place_stack 123.2 20.4 metal3
    place_stack 124.4 21.8 metal3

    # Raise the enable pair in the channel and tap the bias on the way
    paint_box metal3 123.04 20.1 123.36 124.25
    paint_box metal3 124.24 21.5 124.56 115.35
    paint_box metal2 121.0 92.44 123.36 92.76
    place_stack 123.2 92.6 metal3
    paint_box metal2 121.0 93.24 124.56 93.56
    place_stack 124.4 93.4 metal3
    paint_box metal3 123.04 123.75 129.0 124.25
    paint_box metal3 124.24 114.85 129.0 115.35

    # Bring the reference line over the bias and down to the buffer
    paint_box metal3 117.6 129.5 117.9 132.1
    place_stack 117.75 131.8 metal3
    paint_box metal2 117.45 131.5 126.8 132.1
    paint_box metal2 126.34 122.3 126.66 132.1
    place_stack 126.5 122.6 metal3
    paint_box metal3 126.2 122.3 129.0 122.9

    # Bring the pin to the left edge on metal3
    paint_box metal2 0 20.0 4.7 23.0
    place_cut_stack 1.5 21.5 metal2 metal3
    set pin [paint_box metal3 0 20.85 2.15 22.15]

    # Tie the buffer's feedback input to OUT at the right edge
    lassign [block_pin scaler_buffer $buffer OUT] layer edge out_low x2 out_high
    lassign [block_pin scaler_buffer $buffer INN] layer x1 inn_low x2 inn_high
    set out [paint_box metal3 $edge [expr {min($out_low, $inn_low)}] $width [expr {max($out_high, $inn_high)}]]

    # Bring ENABLE and VDD to the bottom edge on metal3
    paint_box metal2 52.5 0 52.82 5.0
    place_cut_stack 52.66 1.5 metal2 metal3
    set enable [paint_box metal3 52.01 0 53.31 2.15]
    paint_box metal2 54.0 0 57.5 5.0
    place_cut_stack 55.75 1.5 metal2 metal3
    set vdd [paint_box metal3 54.0 0 57.5 2.15]

    # Label the ports in the schematic's order, with their direction and use for the abstract
    set index 0
    foreach {name rectangle direction use} [list \
            PIN $pin input signal  OUT $out output signal  ENABLE $enable input signal \
            VDD $vdd inout power  AVDD $avdd inout power  VSS $vss inout ground] {
        label_port $name $rectangle [incr index]
        port class $direction
        port use $use
    }

    # Name the nets between the blocks
    label_net TAP [list metal4 90.0 26.5 100.0 27.9]
    label_net IREF [list metal2 120.0 131.5 125.0 132.1]
    label_net ENABLE5 [list metal2 100.0 20.24 110.0 20.56]
    label_net ENABLE5_B [list metal2 100.0 21.64 110.0 21.96]

    # Write the cell, its GDS and its abstract
    select top cell
    puts "macro size: [box size]"
    save scaler_top
    gds write scaler_top
    lef write scaler_top -hide
}

# Build the macro, and fail on any error
if {[catch build_top message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
