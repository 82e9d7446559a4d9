# Slice tiling procedures

# Draw a slice into its own cell and return to the current one
proc slice::draw_subcell {name root} {
    variable cell
    variable ports
    set outer $cell
    set outer_ports $ports
    set source [file join $root cells $name $name.tcl]
    if {![file readable $source]} {
        error "no layout source for $name ($source)"
    }
    begin ${name}_tile $slice::t
    uplevel #0 [list source $source]
    set cell $outer
    set ports $outer_ports
    load $outer -silent
    return ${name}_tile
}

# Tile a slice cell count times at the template pitch
#
# Slices abut with no wire between them, so every connection from one bit to
# the next is made by the template's carry stubs, clock tracks, rails and well.
proc slice::tile {subcell count} {
    set pitch [template::width $slice::t]
    set uses {}
    for {set k 0} {$k < $count} {incr k} {
        box_um [expr {$k * $pitch}] 0 [expr {$k * $pitch}] 0
        getcell $subcell child 0 0
        lappend uses [lindex [select list] end]
    }
    return $pitch
}
