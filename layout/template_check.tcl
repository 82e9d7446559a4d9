# Slice template check

namespace eval template_check {
    variable directory [file dirname [file normalize [info script]]]

    # Half a database unit, so one unit off is a finding
    variable tolerance 0.0005
    variable strap_half 0.10
    variable boundary 189/4
    variable unjudged_types {2 25}

    variable names {
        1/0 Activ  5/0 GatPoly  6/0 Cont  7/0 nSD  8/0 Metal1  10/0 Metal2
        14/0 pSD  19/0 Via1  31/0 NWell
    }
    variable keepout_layers {Activ GatPoly Cont Metal1 Via1 Metal2}
    variable forbidden {
        29 Via2  30 Metal3  49 Via3  50 Metal4  66 Via4  67 Metal5
        125 TopVia1  126 TopMetal1  133 TopVia2  134 TopMetal2
    }
    variable rails {vss_rail VSS vdd_rail VDD vss_rail_top VSS}
}

source [file join $template_check::directory template_read.tcl]
source [file join $template_check::directory gds_read.tcl]

proc template_check::um {value} {
    format %.3f $value
}

proc template_check::span {axis low high} {
    return "$axis [um $low] to [um $high]"
}

proc template_check::layer_name {key} {
    variable names
    variable forbidden
    if {[dict exists $names $key]} {
        return [dict get $names $key]
    }
    lassign [split $key /] number type
    if {[dict exists $forbidden $number]} {
        return "[dict get $forbidden $number] $key"
    }
    return "layer $key"
}

proc template_check::shapes_on {shapes name} {
    variable names
    dict for {key value} $names {
        if {$value eq $name && [dict exists $shapes $key]} {
            return [dict get $shapes $key]
        }
    }
    return {}
}

# Merge y intervals that touch or overlap
proc template_check::merge {intervals} {
    variable tolerance
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval low high
        if {[llength $merged] && $low <= [lindex $merged end 1] + $tolerance} {
            if {$high > [lindex $merged end 1]} {
                lset merged end 1 $high
            }
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

proc template_check::touches {rect side width} {
    variable tolerance
    lassign $rect x1 y1 x2 y2
    if {$side eq "left"} {
        expr {$x1 <= $tolerance && $x2 >= -$tolerance}
    } else {
        expr {$x2 >= $width - $tolerance && $x1 <= $width + $tolerance}
    }
}

# Merged y intervals of the shapes that touch one side
proc template_check::edge_intervals {rects side width} {
    set intervals {}
    foreach rect $rects {
        if {[touches $rect $side $width]} {
            lappend intervals [list [lindex $rect 1] [lindex $rect 3]]
        }
    }
    merge $intervals
}

proc template_check::overlaps {low high other_low other_high} {
    variable tolerance
    expr {$low < $other_high - $tolerance && $high > $other_low + $tolerance}
}

proc template_check::same {low high other_low other_high} {
    variable tolerance
    expr {abs($low - $other_low) <= $tolerance && abs($high - $other_high) <= $tolerance}
}

# Parts of a target rectangle that no shape covers
#
# Returns a list of {x1 x2 y1 y2}, one per run of vertical slabs with the
# same uncovered y span.
proc template_check::uncovered {target rects} {
    variable tolerance
    lassign $target left bottom right top

    # Clip shapes to the target
    set clipped {}
    set xs [list $left $right]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $left + $tolerance || $x1 >= $right - $tolerance ||
            $y2 <= $bottom + $tolerance || $y1 >= $top - $tolerance} {
            continue
        }
        set x1 [expr {max($x1, $left)}]
        set x2 [expr {min($x2, $right)}]
        lappend clipped [list $x1 $y1 $x2 $y2]
        lappend xs $x1 $x2
    }

    # Walk the slabs between shape edges
    set gaps {}
    set xs [lsort -real -unique $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a <= $tolerance} {
            continue
        }
        set intervals {}
        foreach rect $clipped {
            lassign $rect x1 y1 x2 y2
            if {$x1 <= $a + $tolerance && $x2 >= $b - $tolerance} {
                lappend intervals [list $y1 $y2]
            }
        }
        set low ""
        set y $bottom
        foreach interval [merge $intervals] {
            lassign $interval y1 y2
            if {$y1 > $y + $tolerance} {
                if {$low eq ""} { set low $y }
                set high [expr {min($y1, $top)}]
            }
            set y [expr {max($y, $y2)}]
            if {$y >= $top - $tolerance} {
                break
            }
        }
        if {$y < $top - $tolerance} {
            if {$low eq ""} { set low $y }
            set high $top
        }
        if {$low eq ""} {
            continue
        }
        if {[llength $gaps] && abs([lindex $gaps end 1] - $a) <= $tolerance &&
            [same [lindex $gaps end 2] [lindex $gaps end 3] $low $high]} {
            lset gaps end 1 $b
        } else {
            lappend gaps [list $a $b $low $high]
        }
    }
    return $gaps
}

# Read the cell frame from its boundary
#
# Returns {width height bits findings}. Findings here stop the check,
# because the side edges are not known.
proc template_check::frame {t shapes} {
    variable tolerance
    variable boundary

    if {![dict exists $shapes $boundary]} {
        return [list 0 0 0 [list "cell has no prBoundary ($boundary)"]]
    }
    set boxes [dict get $shapes $boundary]
    if {[llength $boxes] != 1} {
        return [list 0 0 0 [list "cell has [llength $boxes] prBoundary shapes, not one"]]
    }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    set findings {}
    if {abs($x1) > $tolerance || abs($y1) > $tolerance} {
        lappend findings "prBoundary starts at x [um $x1] y [um $y1], not at the origin"
    }
    set height [dict get $t height]
    if {abs($y2 - $y1 - $height) > $tolerance} {
        lappend findings "prBoundary is [um [expr {$y2 - $y1}]] um tall, not [um $height] (height)"
    }
    set width [expr {$x2 - $x1}]
    set pitch [template::width $t]
    set bits [expr {round($width / $pitch)}]
    if {$bits < 1 || abs($bits * $pitch - $width) > $tolerance} {
        lappend findings "prBoundary is [um $width] um wide, not a whole number of [um $pitch] um bits (pitch_tracks)"
    }
    list $x2 $height $bits $findings
}

# Metal1 intervals that may reach a side edge
#
# Returns {allowed absent}: allowed is a list of {key low high} that must
# touch both edges, absent those of the clock levels the cell lacks.
proc template_check::metal1_bands {t cell} {
    variable rails
    set half [expr {[dict get $t level_width] / 2.0}]
    set allowed {}
    foreach key [dict keys $rails] {
        lassign [dict get $t $key] low high
        lappend allowed [list $key $low $high]
    }
    set y [dict get $t carry_y]
    lappend allowed [list carry_y [expr {$y - $half}] [expr {$y + $half}]]

    set absent {}
    set clocks [template::cell_clocks $t $cell]
    foreach level $template::clock_levels {
        set y [dict get $t clock_y $level]
        set band [list "clock_y $level" [expr {$y - $half}] [expr {$y + $half}]]
        if {[dict exists $clocks $level]} {
            lappend allowed $band
        } else {
            lappend absent $band
        }
    }
    list $allowed $absent
}

# Compare the shapes at one side with a list of expected bands
proc template_check::compare_edge {side layer intervals bands} {
    set findings {}
    set matched {}
    foreach band $bands {
        lassign $band key low high
        set hits {}
        foreach interval $intervals {
            lassign $interval y1 y2
            if {[overlaps $y1 $y2 $low $high]} {
                lappend hits $interval
                lappend matched $interval
            }
        }
        if {![llength $hits]} {
            lappend findings "$side $layer missing at [span y $low $high] ($key)"
        } elseif {[llength $hits] > 1 || ![same {*}[lindex $hits 0] $low $high]} {
            foreach interval $hits {
                lappend findings "$side $layer at [span y {*}$interval], expected [span y $low $high] ($key)"
            }
        }
    }
    list $findings $matched
}

# Check Metal1 at the side edges and across the width
proc template_check::check_metal1 {t cell shapes width} {
    set metal1 [shapes_on $shapes Metal1]
    lassign [metal1_bands $t $cell] allowed absent
    set type [template::cell_type $cell]
    set findings {}

    # Compare each edge with the rails, carry stub and clocks
    foreach side {left right} {
        set intervals [edge_intervals $metal1 $side $width]
        lassign [compare_edge $side Metal1 $intervals $allowed] found matched
        lappend findings {*}$found
        foreach interval $intervals {
            if {$interval in $matched} {
                continue
            }
            set key edge_keepout
            set reason "reaches the edge"
            foreach band $absent {
                lassign $band level low high
                if {[overlaps {*}$interval $low $high]} {
                    set key $level
                    set reason "reaches the edge on a level that $type does not carry"
                }
            }
            lappend findings "$side Metal1 at [span y {*}$interval] $reason ($key)"
        }
    }

    # Check rails and clocks across the full width
    foreach band $allowed {
        lassign $band key low high
        if {$key eq "carry_y"} {
            continue
        }
        foreach gap [uncovered [list 0 $low $width $high] $metal1] {
            lassign $gap x1 x2 y1 y2
            lappend findings "[side_of $x1 $x2 $width]Metal1 leaves [span x $x1 $x2] [span y $y1 $y2] open ($key)"
        }
    }
    return $findings
}

# Name the side that a gap reaches, if any
proc template_check::side_of {x1 x2 width} {
    variable tolerance
    if {$x1 <= $tolerance} {
        return "left "
    }
    if {$x2 >= $width - $tolerance} {
        return "right "
    }
    return ""
}

# Check the NWell band at each side
proc template_check::check_nwell {t shapes width} {
    set nwell [shapes_on $shapes NWell]
    lassign [dict get $t nwell] low high
    set findings {}
    foreach side {left right} {
        set intervals [edge_intervals $nwell $side $width]
        if {![llength $intervals]} {
            lappend findings "$side NWell missing at [span y $low $high] (nwell)"
            continue
        }
        if {[llength $intervals] == 1 && [same {*}[lindex $intervals 0] $low $high]} {
            continue
        }
        foreach interval $intervals {
            lappend findings "$side NWell at [span y {*}$interval], expected [span y $low $high] (nwell)"
        }
    }
    return $findings
}

# Check the supply straps and their vias in every bit
proc template_check::check_straps {t shapes width bits} {
    variable strap_half
    variable rails
    variable tolerance
    set metal2 [shapes_on $shapes Metal2]
    set via1 [shapes_on $shapes Via1]
    set height [dict get $t height]
    set pitch [template::width $t]
    set findings {}

    for {set bit 0} {$bit < $bits} {incr bit} {
        dict for {net track} [dict get $t supply_tracks] {
            if {$net ni [dict values $rails]} {
                error "template: supply track $net is neither VSS nor VDD"
            }
            set key "supply_tracks $net"
            set x [expr {$bit * $pitch + [template::track_x $t $track]}]
            set x1 [expr {$x - $strap_half}]
            set x2 [expr {$x + $strap_half}]
            set where "bit $bit"

            # Check the strap over the full height
            foreach gap [uncovered [list $x1 0 $x2 $height] $metal2] {
                lassign $gap gap_x1 gap_x2 gap_y1 gap_y2
                lappend findings "$where Metal2 strap $net leaves [span x $gap_x1 $gap_x2] [span y $gap_y1 $gap_y2] open ($key)"
            }

            # Check Via1 onto each rail it crosses
            dict for {rail rail_net} $rails {
                lassign [dict get $t $rail] low high
                set vias {}
                foreach rect $via1 {
                    lassign $rect via_x1 via_y1 via_x2 via_y2
                    if {[overlaps $via_x1 $via_x2 $x1 $x2] && [overlaps $via_y1 $via_y2 $low $high]} {
                        lappend vias $rect
                    }
                }
                if {$rail_net eq $net && ![llength $vias]} {
                    lappend findings "$where Via1 missing where the $net strap at [span x $x1 $x2] crosses $rail at [span y $low $high] ($key)"
                }
                if {$rail_net ne $net} {
                    foreach rect $vias {
                        lassign $rect via_x1 via_y1 via_x2 via_y2
                        lappend findings "$where Via1 at [span x $via_x1 $via_x2] [span y $via_y1 $via_y2] joins the $net strap to $rail ($key)"
                    }
                }
            }
        }
    }
    return $findings
}

# Check every other shape against the side edges
proc template_check::check_keepout {t cell shapes width} {
    variable tolerance
    variable boundary
    variable unjudged_types
    variable forbidden
    variable keepout_layers
    set keepout [dict get $t edge_keepout]
    lassign [metal1_bands $t $cell] allowed
    set findings {}

    dict for {key rects} $shapes {
        lassign [split $key /] number type
        set layer [layer_name $key]

        # Reject upper layers outright
        if {[dict exists $forbidden $number]} {
            lassign [lindex $rects 0] x1 y1 x2 y2
            set count [llength $rects]
            set noun [expr {$count == 1 ? "shape" : "shapes"}]
            lappend findings "$layer holds $count $noun, the first at [span x $x1 $x2] [span y $y1 $y2] (slices use Metal1 and Metal2 only)"
            continue
        }
        if {$key eq $boundary || $type in $unjudged_types} {
            continue
        }

        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set place "[span x $x1 $x2] [span y $y1 $y2]"

            # Catch shapes past the boundary
            set crossed 0
            if {$x1 < -$tolerance} {
                lappend findings "left $layer at $place extends past the edge (edge_keepout)"
                set crossed 1
            }
            if {$x2 > $width + $tolerance} {
                lappend findings "right $layer at $place extends past the edge (edge_keepout)"
                set crossed 1
            }
            if {$crossed || $layer eq "NWell"} {
                continue
            }

            # Hold wiring layers to the keepout
            if {$layer in $keepout_layers} {
                if {$layer eq "Metal1" && [metal1_allowed $rect $allowed $width]} {
                    continue
                }
                if {$x1 < $keepout - $tolerance} {
                    lappend findings "left $layer at $place is closer than [um $keepout] to the edge (edge_keepout)"
                }
                if {$x2 > $width - $keepout + $tolerance} {
                    lappend findings "right $layer at $place is closer than [um $keepout] to the edge (edge_keepout)"
                }
                continue
            }

            # Keep implants and unknown layers off the edges
            foreach side {left right} {
                if {[touches $rect $side $width]} {
                    lappend findings "$side $layer at $place touches the edge (edge_keepout)"
                }
            }
        }
    }
    return $findings
}

# Metal1 near an edge is judged by the edge bands if it touches the edge,
# and passes if it lies within one of them
proc template_check::metal1_allowed {rect allowed width} {
    variable tolerance
    lassign $rect x1 y1 x2 y2
    if {[touches $rect left $width] || [touches $rect right $width]} {
        return 1
    }
    foreach band $allowed {
        lassign $band key low high
        if {$y1 >= $low - $tolerance && $y2 <= $high + $tolerance} {
            return 1
        }
    }
    return 0
}

# Check a layout dict against a loaded template
#
# Returns the list of findings, empty when the layout meets the template.
proc template_check::check {t cell layout} {
    set shapes [dict get $layout shapes]
    template::cell_clocks $t $cell

    lassign [frame $t $shapes] width height bits findings
    if {[llength $findings]} {
        return $findings
    }
    concat \
        [check_metal1 $t $cell $shapes $width] \
        [check_nwell $t $shapes $width] \
        [check_straps $t $shapes $width $bits] \
        [check_keepout $t $cell $shapes $width]
}

# Check a template and a GDS file
#
# Returns the findings. Any input that cannot be read raises an error. The
# optional report command is called with each progress line.
proc template_check::check_files {template_path cell gds_path {report {}}} {
    set t [template::load $template_path]
    set type [template::cell_type $cell]
    set clocks [template::cell_clocks $t $cell]
    if {[llength $report]} {
        {*}$report "read $template_path"
    }
    set layout [gds::load $gds_path $cell]
    if {[llength $report]} {
        set count 0
        dict for {key rects} [dict get $layout shapes] {
            incr count [llength $rects]
        }
        {*}$report "read $gds_path, $count shapes"
        lassign [frame $t [dict get $layout shapes]] width height bits
        if {$bits > 0} {
            set names [expr {[llength $clocks] ? [join [dict values $clocks] ", "] : "none"}]
            {*}$report "[um $width] by [um $height] um, bits $bits, type $type, clocks $names"
        }
    }
    check $t $cell $layout
}

# Run the check on files and print the outcome
#
# Returns the exit status.
proc template_check::run {template_path cell gds_path} {
    set prefix "template check $cell"
    if {[catch {
        check_files $template_path $cell $gds_path [list apply {{prefix line} {
            puts "$prefix: $line"
        }} $prefix]
    } findings]} {
        puts "$prefix: $findings"
        puts "$prefix: error"
        return 1
    }
    foreach finding $findings {
        puts "$prefix: $finding"
    }
    if {[llength $findings]} {
        puts "$prefix: [llength $findings] findings"
        return 1
    }
    puts "$prefix: pass"
    return 0
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh layout/template_check.tcl TEMPLATE CELL GDS"
        exit 1
    }
    exit [template_check::run {*}$::argv]
}
