# Slice tiling procedures

# Draw a slice into its own cell and return to the current one
proc slice::draw_subcell {name root} {
    variable cell
    variable drawing
    variable ports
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
