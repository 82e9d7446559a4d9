# Slice tiling procedures

# Draw a slice into its own cell and return to the current one
#
# The slice's pin boxes are kept in tile_pins, so that an array can label
# each bit on the slice's own pin metal.
proc slice::draw_subcell {name root} {
    variable cell
    variable drawing
    variable ports
    variable pin_boxes
    variable tile_pins
    set outer $cell
    set outer_drawing $drawing
    set outer_ports $ports
    set source [file join $root cells $name $name.tcl]
    if {![file readable $source]} {
        error "no layout source for $name ($source)"
    }
    begin ${name}_tile $slice::t $name
    uplevel #0 [list source $source]

    # Drop the slice's own labels so that only the array's ports remain
    select top cell
    erase labels
    set tile_pins $pin_boxes
    set pin_boxes {}
    set cell $outer
    set drawing $outer_drawing
    set ports $outer_ports
    load $outer_drawing -silent
    return ${name}_tile
}

# Tile a slice cell count times at the template pitch
#
# Slices abut with no wire between them, so every connection from one bit to
# the next is made by the template's carry stubs, clock tracks, rails and well.
proc slice::tile {subcell count} {
    set pitch [template::width $slice::t]
    for {set k 0} {$k < $count} {incr k} {
        place $subcell [expr {$k * $pitch}]
    }
    return $pitch
}

# Place one use of a slice cell at x, flipped about its vertical axis if asked
proc slice::place {subcell x {flip 0}} {
    box_um $x 0 $x 0
    getcell $subcell child 0 0
    if {$flip} {
        sideways
    }
    select clear
}

# Label one bit's pin on the tiled slice's pin metal
#
# The label is a 0.2 um square at the centre of the slice's pin box, moved
# to the bit at x0, and mirrored within the bit where the bit is flipped.
proc slice::bit_pin {slice_pin label x0 class {flip 0}} {
    variable tile_pins
    if {![dict exists $tile_pins $slice_pin]} {
        error "the tiled slice has no pin $slice_pin"
    }
    lassign [dict get $tile_pins $slice_pin] layer x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    if {$flip} {
        set centre [expr {[width] - $centre}]
    }
    set x [expr {$x0 + $centre}]
    set y [expr {($y1 + $y2) / 2.0}]
    pin $label $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $class
}
