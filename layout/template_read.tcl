# Slice template reader

namespace eval template {
    variable required {
        height track_pitch track_offset pitch_tracks rail_width
        vss_rail vdd_rail vss_rail_top nwell taps tap_edge
        nmos_band pmos_band levels level_width carry_y clock_y clocks
        supply_tracks pin_tracks edge_keepout
    }
    variable clock_levels {K KS}

    # Drive of the kit's _1 cells, the least band a device row may have
    variable width_floor {nmos_band 0.74 pmos_band 1.12}
}

proc template::fail {path message} {
    error "template $path: $message"
}

proc template::number {path key value} {
    if {![string is double -strict $value]} {
        fail $path "$key is not a number: '$value'"
    }
    return $value
}

proc template::pair {path key value} {
    if {[llength $value] != 2} {
        fail $path "$key needs two numbers, got '$value'"
    }
    foreach v $value { number $path $key $v }
    lassign $value low high
    if {$low >= $high} {
        fail $path "$key runs from $low to $high, not upwards"
    }
    return $value
}

# Read and validate one template file
proc template::load {path} {
    variable required
    variable clock_levels
    variable width_floor

    if {![file readable $path]} {
        error "template $path: file not found"
    }

    # Evaluate in a safe interpreter so a template can hold nothing but data
    set child [interp create -safe]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {$child eval $text} t]} {
        interp delete $child
        fail $path "does not evaluate: $t"
    }
    interp delete $child
    if {[catch {dict size $t}]} {
        fail $path "does not return a dict"
    }

    # Check presence
    foreach key $required {
        if {![dict exists $t $key]} {
            fail $path "missing key '$key'"
        }
    }
    foreach key [dict keys $t] {
        if {$key ni $required} {
            fail $path "unknown key '$key'"
        }
    }

    # Check scalars
    foreach key {height track_pitch track_offset rail_width
                 level_width carry_y edge_keepout tap_edge} {
        if {[number $path $key [dict get $t $key]] <= 0} {
            fail $path "$key must be positive"
        }
    }
    set tracks [dict get $t pitch_tracks]
    if {![string is integer -strict $tracks] || $tracks < 1} {
        fail $path "pitch_tracks must be a whole number of tracks, got '$tracks'"
    }
    set height [dict get $t height]

    # Check bands
    foreach key {vss_rail vdd_rail vss_rail_top nwell nmos_band pmos_band} {
        lassign [pair $path $key [dict get $t $key]] low high
        if {$low < 0 || $high > $height + 1e-9} {
            fail $path "$key ($low to $high) lies outside the slice height $height"
        }
    }
    dict for {key floor} $width_floor {
        lassign [dict get $t $key] low high
        if {$high - $low < $floor - 1e-6} {
            fail $path "$key ($low to $high) is narrower than the width floor $floor"
        }
    }
    foreach key {vss_rail vdd_rail vss_rail_top} {
        lassign [dict get $t $key] low high
        if {abs(($high - $low) - [dict get $t rail_width]) > 1e-6} {
            fail $path "$key is [expr {$high - $low}] wide, not rail_width"
        }
    }
    if {[lindex [dict get $t vss_rail] 0] != 0 ||
        abs([lindex [dict get $t vss_rail_top] 1] - $height) > 1e-6} {
        fail $path "VSS rails must sit on the bottom and top edges"
    }

    # Check taps
    set taps [dict get $t taps]
    if {[catch {dict size $taps}] || [lsort [dict keys $taps]] ne {VDD VSS}} {
        fail $path "taps must give exactly VDD and VSS"
    }
    dict for {net tap} $taps {
        if {[llength $tap] != 3} {
            fail $path "taps $net needs left, right and height, got '$tap'"
        }
        lassign $tap low high tall
        pair $path "taps $net" [list $low $high]
        if {[number $path "taps $net" $tall] <= 0} {
            fail $path "taps $net height must be positive"
        }
        if {$low < [dict get $t edge_keepout] || $high > [template::width $t] - [dict get $t edge_keepout]} {
            fail $path "taps $net ($low to $high) comes closer than edge_keepout to a side"
        }
    }

    # Check levels
    set previous -1
    foreach y [dict get $t levels] {
        number $path levels $y
        if {$y <= $previous} {
            fail $path "levels must rise, $y follows $previous"
        }
        set previous $y
    }
    set found 0
    foreach y [dict get $t levels] {
        if {abs($y - [dict get $t carry_y]) < 1e-6} {
            set found 1
        }
        if {$y <= 0 || $y >= $height / 2.0} {
            fail $path "level $y lies outside the lower row"
        }
    }
    if {!$found} {
        fail $path "carry_y [dict get $t carry_y] is not one of the levels"
    }

    # Check the two clock levels
    set clock [dict get $t clock_y]
    if {[catch {dict size $clock}] || [lsort [dict keys $clock]] ne [lsort $clock_levels]} {
        fail $path "clock_y must give exactly the levels $clock_levels"
    }
    dict for {name y} $clock {
        number $path "clock_y $name" $y
    }
    set lower [dict get $clock K]
    set upper [expr {$height - [dict get $clock KS]}]
    foreach {name y} [list K $lower KS $upper] {
        set found 0
        foreach level [dict get $t levels] {
            if {abs($y - $level) < 1e-6} {
                set found 1
            }
        }
        if {!$found} {
            fail $path "clock $name at [dict get $clock $name] is not on a level of its row"
        }
    }
    if {abs($lower - [dict get $t carry_y]) < 1e-6 || abs($upper - [dict get $t carry_y]) < 1e-6} {
        fail $path "a clock level is the carry level"
    }

    # Check the clock pins of each slice type
    set types [dict get $t clocks]
    if {[catch {dict size $types}]} {
        fail $path "clocks is not a list of slice types and their clock pins"
    }
    dict for {type pins} $types {
        if {[catch {dict size $pins}]} {
            fail $path "clocks of $type is not a list of levels and pin names"
        }
        set names {}
        dict for {level pin} $pins {
            if {$level ni $clock_levels} {
                fail $path "clocks of $type names an unknown level '$level'"
            }
            if {![regexp {^[A-Z][A-Z0-9]*$} $pin] || $pin in $names} {
                fail $path "clocks of $type gives a bad or repeated pin name '$pin'"
            }
            lappend names $pin
        }
    }

    # Check tracks
    foreach key {supply_tracks pin_tracks} {
        set value [dict get $t $key]
        if {[catch {dict size $value}]} {
            fail $path "$key is not a list of names and tracks"
        }
        dict for {name k} $value {
            if {![string is integer -strict $k] || $k < 0 || $k >= $tracks} {
                fail $path "$key $name on track '$k' is outside 0 to [expr {$tracks - 1}]"
            }
        }
    }
    set used {}
    foreach key {supply_tracks pin_tracks} {
        dict for {name k} [dict get $t $key] {
            if {$k in $used} {
                fail $path "track $k is given twice"
            }
            lappend used $k
        }
    }
    return $t
}

# Slice width from the template
proc template::width {t} {
    expr {[dict get $t pitch_tracks] * [dict get $t track_pitch]}
}

# Track centre x of track k
proc template::track_x {t k} {
    expr {[dict get $t track_offset] + $k * [dict get $t track_pitch]}
}

# Mirror a lower-row y into the upper row
proc template::upper {t y} {
    expr {[dict get $t height] - $y}
}

# Slice type of a cell, from its name
proc template::cell_type {cell} {
    switch -regexp -matchvar match -- $cell {
        {^icc_(?:fa|add8)_([a-z]+)$} { return [lindex $match 1] }
        {^icc_(?:maj|carry8)_([a-z]+)$} { return maj_[lindex $match 1] }
    }
    error "template: $cell is not a slice or an array of slices"
}

# Clock pins that a cell carries, as a dict of level and pin name
proc template::cell_clocks {t cell} {
    set type [cell_type $cell]
    if {![dict exists $t clocks $type]} {
        error "template: no clocks entry for slice type $type of $cell"
    }
    dict get $t clocks $type
}
