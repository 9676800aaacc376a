# Pin divider core layout

# Coordinates are in um from the core's lower-left corner.

# Paint one rectangle in um
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw one kit device centred at a point
proc place_device {device x y parameters} {
    box values ${x}um ${y}um ${x}um ${y}um
    set merged [dict merge [sky130::${device}_defaults] $parameters]
    sky130::${device}_draw $merged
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
