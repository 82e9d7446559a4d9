# Slice template reader

namespace eval template {
    variable required {
        height track_pitch track_offset pitch_tracks rail_width
        vss_rail vdd_rail vss_rail_top nwell tap_height tap_x
        nmos_band pmos_band levels level_width carry_y clock_y
        supply_tracks pin_tracks edge_keepout
    }
    variable clocks {KA KB KSA KSB}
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
    variable clocks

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
    foreach key {height track_pitch track_offset rail_width tap_height
                 level_width carry_y edge_keepout} {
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

    lassign [pair $path tap_x [dict get $t tap_x]] low high
    if {$low < [dict get $t edge_keepout] || $high > [template::width $t] - [dict get $t edge_keepout]} {
        fail $path "tap_x ($low to $high) comes closer than edge_keepout to a side"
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

    # Check clocks
    set clock [dict get $t clock_y]
    if {[catch {dict size $clock}] || [lsort [dict keys $clock]] ne [lsort $clocks]} {
        fail $path "clock_y must give exactly $clocks"
    }
    dict for {name y} $clock {
        number $path "clock_y $name" $y
        if {$y <= 0 || $y >= $height} {
            fail $path "clock $name at $y lies outside the slice"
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
