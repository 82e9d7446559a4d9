# Template check tests

source [file join $harness::root layout template_check.tcl]

namespace eval check_tests {
    variable root $harness::root
    variable script [file join $root layout template_check.tcl]
    variable template_path [file join $root layout template.tcl]
    variable t [template::load $template_path]
    variable real_gds [file join $root build gds icc_fa_mirror.gds]
    variable unit 0.001

    # Split edge features this far in from each side
    variable piece 1.0

    # Make a scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base iccarry-template-check-tests-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    harness::cleanup [list file delete -force $scratch]
}

# Add one rectangle to a layout
proc check_tests::add {layout key rect} {
    dict update layout shapes shapes {
        dict lappend shapes $key $rect
    }
    return $layout
}

# Find a rectangle by its numbers
proc check_tests::find {layout key rect} {
    if {![dict exists $layout shapes $key]} {
        error "no shapes on $key"
    }
    set index 0
    foreach other [dict get $layout shapes $key] {
        set equal 1
        foreach a $rect b $other {
            if {abs($a - $b) > 1e-9} {
                set equal 0
            }
        }
        if {$equal} {
            return $index
        }
        incr index
    }
    error "no rectangle $rect on $key"
}

# Replace one rectangle by any number of others
proc check_tests::replace {layout key rect args} {
    set index [find $layout $key $rect]
    set rects [lreplace [dict get $layout shapes $key] $index $index {*}$args]
    dict set layout shapes $key $rects
    return $layout
}

proc check_tests::remove {layout key rect} {
    replace $layout $key $rect
}

# Rectangle of a band split into edge pieces
proc check_tests::band_pieces {x1 x2 low high} {
    variable piece
    set left [expr {$x1 + $piece}]
    set right [expr {$x2 - $piece}]
    list [list $x1 $low $left $high] [list $left $low $right $high] [list $right $low $x2 $high]
}

proc check_tests::edge_piece {side low high {bits 1}} {
    variable t
    variable piece
    set width [expr {$bits * [template::width $t]}]
    if {$side eq "left"} {
        return [list 0 $low $piece $high]
    }
    list [expr {$width - $piece}] $low $width $high
}

proc check_tests::level_band {y} {
    variable t
    set half [expr {[dict get $t level_width] / 2.0}]
    list [expr {$y - $half}] [expr {$y + $half}]
}

# Build a layout that meets the template
#
# Rails, clocks and the NWell band are drawn in three pieces, so that one
# side can be changed on its own. Each bit holds a few devices, taps and
# both straps with their vias.
proc check_tests::slice {cell {bits 1}} {
    variable t
    variable piece
    variable unit
    set pitch [template::width $t]
    set width [expr {$bits * $pitch}]
    set height [dict get $t height]
    set shapes {}

    # Draw the frame
    dict lappend shapes 189/4 [list 0 0 $width $height]
    foreach key {vss_rail vdd_rail vss_rail_top} {
        foreach rect [band_pieces 0 $width {*}[dict get $t $key]] {
            dict lappend shapes 8/0 $rect
        }
    }
    foreach rect [band_pieces 0 $width {*}[dict get $t nwell]] {
        dict lappend shapes 31/0 $rect
    }

    # Draw carry stubs and the clocks of the cell type
    lassign [level_band [dict get $t carry_y]] low high
    dict lappend shapes 8/0 [list 0 $low $piece $high]
    dict lappend shapes 8/0 [list [expr {$width - $piece}] $low $width $high]
    dict lappend shapes 8/2 [list 0 $low 0.3 $high]
    dict for {level name} [template::cell_clocks $t $cell] {
        foreach rect [band_pieces 0 $width {*}[level_band [dict get $t clock_y $level]]] {
            dict lappend shapes 8/0 $rect
        }
    }

    for {set bit 0} {$bit < $bits} {incr bit} {
        set x0 [expr {$bit * $pitch}]

        # Draw straps, vias and their Metal1 landings
        dict for {net track} [dict get $t supply_tracks] {
            set x [expr {$x0 + [template::track_x $t $track]}]
            dict lappend shapes 10/0 [list [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height]
            set rails [expr {$net eq "VDD" ? {vdd_rail} : {vss_rail vss_rail_top}}]
            foreach key $rails {
                lassign [dict get $t $key] low high
                set y [expr {($low + $high) / 2.0}]
                dict lappend shapes 19/0 [list [expr {$x - 0.095}] [expr {$y - 0.095}] [expr {$x + 0.095}] [expr {$y + 0.095}]]
                dict lappend shapes 8/0 [list [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]]
            }
        }

        # Draw a device row pair with contacts and a gate
        foreach key {nmos_band pmos_band} {
            lassign [dict get $t $key] low high
            dict lappend shapes 1/0 [list [expr {$x0 + 1.0}] $low [expr {$x0 + 4.0}] $high]
            dict lappend shapes 6/0 [list [expr {$x0 + 1.1}] [expr {$low + 0.1}] [expr {$x0 + 1.26}] [expr {$low + 0.26}]]
            dict lappend shapes 5/0 [list [expr {$x0 + 1.5}] [expr {$low - 0.18}] [expr {$x0 + 1.63}] [expr {$high + 0.18}]]
        }
        dict lappend shapes 10/0 [list [expr {$x0 + 1.34}] 1.0 [expr {$x0 + 1.54}] 4.0]

        # Draw taps under each rail
        foreach {key implant} {vss_rail 14/0 vss_rail_top 14/0 vdd_rail 7/0} {
            lassign [dict get $t $key] low high
            set rect [list [expr {$x0 + 4.5}] [expr {$low + 0.07}] [expr {$x0 + 5.3}] [expr {$high - 0.07}]]
            dict lappend shapes 1/0 $rect
            dict lappend shapes $implant $rect
        }
    }
    dict create unit $unit shapes $shapes labels [list [list CI 8/25 0.15 [dict get $t carry_y]]]
}

# Run the check and compare its findings with glob patterns
#
# Every pattern must match a finding and every finding a pattern.
proc check_tests::expect {cell layout args} {
    variable t
    set findings [template_check::check $t $cell $layout]
    foreach pattern $args {
        set hit 0
        foreach finding $findings {
            if {[string match $pattern $finding]} {
                set hit 1
            }
        }
        if {!$hit} {
            error "no finding matches '$pattern', got: [join $findings { / }]"
        }
    }
    foreach finding $findings {
        set hit 0
        foreach pattern $args {
            if {[string match $pattern $finding]} {
                set hit 1
            }
        }
        if {!$hit} {
            error "unexpected finding '$finding'"
        }
    }
    return $findings
}

proc check_tests::passes {cell layout} {
    expect $cell $layout
}

# Shift or resize a band by one database unit
proc check_tests::perturb {how low high} {
    switch -- $how {
        grow   { list $low [expr {$high + 0.001}] }
        shrink { list $low [expr {$high - 0.001}] }
        up     { list [expr {$low + 0.001}] [expr {$high + 0.001}] }
        down   { list [expr {$low - 0.001}] [expr {$high - 0.001}] }
    }
}

# Encode a GDSII eight-byte real
proc check_tests::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    binary format W [expr {($exponent << 56) | $mantissa}]
}

# Write one GDSII record
proc check_tests::record {type kind {data ""}} {
    binary format Scca* [expr {[string length $data] + 4}] $type $kind $data
}

proc check_tests::name_data {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc check_tests::boundary {key points} {
    lassign [split $key /] layer type
    set xy {}
    foreach v $points {
        lappend xy [expr {round($v * 1000)}]
    }
    string cat [record 0x08 0] [record 0x0D 2 [binary format S $layer]] \
        [record 0x0E 2 [binary format S $type]] [record 0x10 3 [binary format I* $xy]] \
        [record 0x11 0]
}

proc check_tests::rect_element {key rect} {
    lassign $rect x1 y1 x2 y2
    boundary $key [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
}

proc check_tests::sref {name x y} {
    string cat [record 0x0A 0] [record 0x12 6 [name_data $name]] \
        [record 0x10 3 [binary format I2 [list [expr {round($x * 1000)}] [expr {round($y * 1000)}]]]] \
        [record 0x11 0]
}

proc check_tests::path_element {key points} {
    lassign [split $key /] layer type
    set xy {}
    foreach v $points {
        lappend xy [expr {round($v * 1000)}]
    }
    string cat [record 0x09 0] [record 0x0D 2 [binary format S $layer]] \
        [record 0x0E 2 [binary format S $type]] [record 0x0F 3 [binary format I 200]] \
        [record 0x10 3 [binary format I* $xy]] [record 0x11 0]
}

proc check_tests::text_element {text key x y} {
    lassign [split $key /] layer type
    string cat [record 0x0C 0] [record 0x0D 2 [binary format S $layer]] \
        [record 0x16 2 [binary format S $type]] \
        [record 0x10 3 [binary format I2 [list [expr {round($x * 1000)}] [expr {round($y * 1000)}]]]] \
        [record 0x19 6 [name_data $text]] [record 0x11 0]
}

# Wrap elements into a library with one structure
proc check_tests::library {structure elements} {
    set stamp [binary format S12 {2024 1 1 0 0 0 2024 1 1 0 0 0}]
    string cat [record 0x00 2 [binary format S 600]] [record 0x01 2 $stamp] \
        [record 0x02 6 [name_data ICCTEST]] [record 0x03 5 "[real8 0.001][real8 1e-9]"] \
        [record 0x05 2 $stamp] [record 0x06 6 [name_data $structure]] \
        $elements [record 0x07 0] [record 0x04 0]
}

proc check_tests::layout_elements {layout} {
    set elements ""
    dict for {key rects} [dict get $layout shapes] {
        foreach rect $rects {
            append elements [rect_element $key $rect]
        }
    }
    foreach label [dict get $layout labels] {
        lassign $label text key x y
        append elements [text_element $text $key $x $y]
    }
    return $elements
}

# Write bytes into the scratch folder
proc check_tests::write_bytes {name bytes} {
    variable scratch
    set path [file join $scratch $name]
    set handle [open $path wb]
    puts -nonewline $handle $bytes
    close $handle
    return $path
}

proc check_tests::write_gds {name structure layout} {
    write_bytes $name.gds [library $structure [layout_elements $layout]]
}

# Run the check script and return its exit status and last line
proc check_tests::run_script {template_path cell gds_path} {
    variable script
    set status 0
    if {[catch {exec [info nameofexecutable] $script $template_path $cell $gds_path} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "check script did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $status [lindex $lines end] $output
}

namespace eval check_tests {
    set width [template::width $t]
    set keepout [dict get $t edge_keepout]
    set mirror [slice icc_fa_mirror]
    set dmla [slice icc_fa_dmla]

    # Pass a layout that meets the template
    test template_check.synthetic.mirror {
        passes icc_fa_mirror $mirror
    } ok

    test template_check.synthetic.dmla {
        passes icc_fa_dmla $dmla
    } ok

    test template_check.synthetic.maj_dmlb {
        passes icc_maj_dmlb [slice icc_maj_dmlb]
    } ok

    # Move rails and the NWell edge by one unit on each side
    foreach {layer key} {8/0 vss_rail 8/0 vdd_rail 8/0 vss_rail_top 31/0 nwell} {
        set name [template_check::layer_name $layer]
        foreach side {left right} {
            lassign [dict get $t $key] low high
            set old [edge_piece $side $low $high]
            foreach how {grow shrink up down} {
                test template_check.$key.$side.$how {
                    set new [edge_piece $side {*}[perturb $how $low $high]]
                    expect icc_fa_mirror [replace $mirror $layer $old $new] "$side $name * ($key)"
                } ok
            }

            # Redraw the edge piece in two halves meeting exactly
            test template_check.$key.$side.exact {
                set middle [expr {($low + $high) / 2.0}]
                passes icc_fa_mirror [replace $mirror $layer $old \
                    [edge_piece $side $low $middle] [edge_piece $side $middle $high]]
            } ok
        }
    }

    # Split a rail in the middle by one unit
    test template_check.vdd_rail.gap {
        lassign [dict get $t vdd_rail] low high
        set middle [lindex [band_pieces 0 $width $low $high] 1]
        set x [expr {$width / 2.0}]
        expect icc_fa_mirror [replace $mirror 8/0 $middle \
            [list 1.0 $low $x $high] [list [expr {$x + 0.001}] $low [expr {$width - 1.0}] $high]] \
            "Metal1 leaves x 3.360 to 3.361 y 3.860 to 4.300 open (vdd_rail)"
    } ok

    test template_check.nwell.second_band {
        expect icc_fa_mirror [add $mirror 31/0 [list 0 6.5 0.5 7.0]] \
            "left NWell at y 2.250 to 5.910, expected * (nwell)" \
            "left NWell at y 6.500 to 7.000, expected * (nwell)"
    } ok

    test template_check.nwell.missing_right {
        lassign [dict get $t nwell] low high
        expect icc_fa_mirror [remove $mirror 31/0 [edge_piece right $low $high]] \
            "right NWell missing at y 2.250 to 5.910 (nwell)"
    } ok

    test template_check.nwell.past_edge {
        lassign [dict get $t nwell] low high
        expect icc_fa_mirror [replace $mirror 31/0 [edge_piece left $low $high] [list -0.001 $low 1.0 $high]] \
            "left NWell at x -0.001 to 1.000 * extends past the edge (edge_keepout)"
    } ok

    # Move each carry stub by one unit
    lassign [level_band [dict get $t carry_y]] low high
    foreach side {left right} {
        set old [edge_piece $side $low $high]
        foreach how {grow shrink up down} {
            test template_check.carry_y.$side.$how {
                set new [edge_piece $side {*}[perturb $how $low $high]]
                expect icc_fa_mirror [replace $mirror 8/0 $old $new] "$side Metal1 * (carry_y)"
            } ok
        }
        test template_check.carry_y.$side.exact {
            set middle [expr {($low + $high) / 2.0}]
            passes icc_fa_mirror [replace $mirror 8/0 $old \
                [edge_piece $side $low $middle] [edge_piece $side $middle $high]]
        } ok
        test template_check.carry_y.$side.missing {
            expect icc_fa_mirror [remove $mirror 8/0 $old] "$side Metal1 missing at y 1.850 to 2.070 (carry_y)"
        } ok
    }

    test template_check.carry_y.left.off_edge {
        expect icc_fa_mirror [replace $mirror 8/0 [edge_piece left $low $high] [list 0.001 $low 1.0 $high]] \
            "left Metal1 missing at y 1.850 to 2.070 (carry_y)"
    } ok

    # Move each clock track of a Type A slice by one unit
    foreach level {K KS} {
        lassign [level_band [dict get $t clock_y $level]] low high
        foreach side {left right} {
            set old [edge_piece $side $low $high]
            foreach how {grow shrink up down} {
                test template_check.clock_y.$level.$side.$how {
                    set new [edge_piece $side {*}[perturb $how $low $high]]
                    expect icc_fa_dmla [replace $dmla 8/0 $old $new] "$side Metal1 * (clock_y $level)"
                } ok
            }
            test template_check.clock_y.$level.$side.exact {
                set middle [expr {($low + $high) / 2.0}]
                passes icc_fa_dmla [replace $dmla 8/0 $old \
                    [edge_piece $side $low $middle] [edge_piece $side $middle $high]]
            } ok
        }
    }

    test template_check.clock_y.K.gap {
        lassign [level_band [dict get $t clock_y K]] low high
        set middle [lindex [band_pieces 0 $width $low $high] 1]
        expect icc_fa_dmla [replace $dmla 8/0 $middle \
            [list 1.0 $low 3.0 $high] [list 3.001 $low [expr {$width - 1.0}] $high]] \
            "Metal1 leaves x 3.000 to 3.001 y 2.270 to 2.490 open (clock_y K)"
    } ok

    # Check clocks against the slice type
    test template_check.clock_y.dmla_lacks_KS {
        set layout $dmla
        foreach rect [band_pieces 0 $width {*}[level_band [dict get $t clock_y KS]]] {
            set layout [remove $layout 8/0 $rect]
        }
        expect icc_fa_dmla $layout \
            "left Metal1 missing at y 5.670 to 5.890 (clock_y KS)" \
            "right Metal1 missing at y 5.670 to 5.890 (clock_y KS)" \
            "left Metal1 leaves x 0.000 to 6.720 y 5.670 to 5.890 open (clock_y KS)"
    } ok

    test template_check.clock_y.mirror_has_K {
        lassign [level_band [dict get $t clock_y K]] low high
        expect icc_fa_mirror [add $mirror 8/0 [list 0 $low 0.6 $high]] \
            "left Metal1 at y 2.270 to 2.490 reaches the edge on a level that mirror does not carry (clock_y K)"
    } ok

    test template_check.clock_y.mirror_cell_of_dmla_layout {
        expect icc_fa_mirror $dmla \
            "left Metal1 at y * on a level that mirror does not carry (clock_y K)" \
            "right Metal1 at y * on a level that mirror does not carry (clock_y K)" \
            "left Metal1 at y * on a level that mirror does not carry (clock_y KS)" \
            "right Metal1 at y * on a level that mirror does not carry (clock_y KS)"
    } ok

    test template_check.clock_y.maj_dmla_has_KS {
        expect icc_maj_dmla $dmla \
            "left Metal1 at y 5.670 to 5.890 reaches the edge on a level that maj_dmla does not carry (clock_y KS)" \
            "right Metal1 at y 5.670 to 5.890 reaches the edge on a level that maj_dmla does not carry (clock_y KS)"
    } ok

    test template_check.clock_y.unknown_cell {
        template_check::check $t icc_modedrv $mirror
    } error "template: icc_modedrv is not a slice*"

    # Move and shorten each strap by one unit
    foreach {net track} [dict get $t supply_tracks] {
        set x [template::track_x $t $track]
        set height [dict get $t height]
        set old [list [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height]
        foreach {how dx1 dy1 dx2 dy2} {
            left -0.001 0 -0.001 0
            right 0.001 0 0.001 0
            bottom 0 0.001 0 0
            top 0 0 0 -0.001
        } {
            test template_check.strap.$net.$how {
                set new {}
                foreach v $old d [list $dx1 $dy1 $dx2 $dy2] {
                    lappend new [expr {$v + $d}]
                }
                set layout [replace $mirror 10/0 $old $new]
                set findings [template_check::check $t icc_fa_mirror $layout]
                set strap [lsearch -all -inline $findings "bit 0 Metal2 strap $net leaves * (supply_tracks $net)"]
                check_equal [llength $strap] 1
                foreach finding $findings {
                    check_true {$finding in $strap || [string match "* Metal2 at * (edge_keepout)" $finding]} \
                        "unexpected finding '$finding'"
                }
            } ok
        }
        test template_check.strap.$net.exact {
            set middle [expr {$height / 2.0}]
            passes icc_fa_mirror [replace $mirror 10/0 $old \
                [list [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $middle] \
                [list [expr {$x - 0.1}] $middle [expr {$x + 0.1}] $height]]
        } ok
    }

    # Break strap vias
    test template_check.strap.VDD.no_via {
        set x [template::track_x $t [dict get $t supply_tracks VDD]]
        lassign [dict get $t vdd_rail] low high
        set y [expr {($low + $high) / 2.0}]
        expect icc_fa_mirror [remove $mirror 19/0 [list [expr {$x - 0.095}] [expr {$y - 0.095}] [expr {$x + 0.095}] [expr {$y + 0.095}]]] \
            "bit 0 Via1 missing where the VDD strap at x 6.380 to 6.580 crosses vdd_rail * (supply_tracks VDD)"
    } ok

    test template_check.strap.VSS.no_top_via {
        set x [template::track_x $t [dict get $t supply_tracks VSS]]
        lassign [dict get $t vss_rail_top] low high
        set y [expr {($low + $high) / 2.0}]
        expect icc_fa_mirror [remove $mirror 19/0 [list [expr {$x - 0.095}] [expr {$y - 0.095}] [expr {$x + 0.095}] [expr {$y + 0.095}]]] \
            "bit 0 Via1 missing where the VSS strap * crosses vss_rail_top * (supply_tracks VSS)"
    } ok

    test template_check.strap.VDD.via_to_vss {
        set x [template::track_x $t [dict get $t supply_tracks VDD]]
        expect icc_fa_mirror [add $mirror 19/0 [list [expr {$x - 0.095}] 0.125 [expr {$x + 0.095}] 0.315]] \
            "bit 0 Via1 at x 6.385 to 6.575 y 0.125 to 0.315 joins the VDD strap to vss_rail (supply_tracks VDD)"
    } ok

    # Hold Activ and Metal2 to the keepout on each side
    foreach {layer name} {1/0 Activ 10/0 Metal2 5/0 GatPoly 6/0 Cont 19/0 Via1} {
        test template_check.keepout.$name.left.inside {
            expect icc_fa_mirror [add $mirror $layer [list [expr {$keepout - 0.001}] 6.5 1.0 6.7]] \
                "left $name at x 0.139 to 1.000 y 6.500 to 6.700 is closer than 0.140 to the edge (edge_keepout)"
        } ok
        test template_check.keepout.$name.left.at {
            passes icc_fa_mirror [add $mirror $layer [list $keepout 6.5 1.0 6.7]]
        } ok
        test template_check.keepout.$name.right.inside {
            expect icc_fa_mirror [add $mirror $layer [list 5.0 6.5 [expr {$width - $keepout + 0.001}] 6.7]] \
                "right $name at x 5.000 to 6.581 y 6.500 to 6.700 is closer than 0.140 to the edge (edge_keepout)"
        } ok
        test template_check.keepout.$name.right.at {
            passes icc_fa_mirror [add $mirror $layer [list 5.0 6.5 [expr {$width - $keepout}] 6.7]]
        } ok
    }

    test template_check.keepout.Metal1.off_band {
        expect icc_fa_mirror [add $mirror 8/0 [list 0.1 6.5 1.0 6.7]] \
            "left Metal1 at x 0.100 to 1.000 y 6.500 to 6.700 is closer than 0.140 to the edge (edge_keepout)"
    } ok

    test template_check.keepout.Metal1.on_rail {
        passes icc_fa_mirror [add $mirror 8/0 [list 0.05 0.1 0.3 0.4]]
    } ok

    test template_check.keepout.Metal1.wider_than_rail {
        expect icc_fa_mirror [add $mirror 8/0 [list 0.05 0.1 0.3 0.5]] \
            "left Metal1 at x 0.050 to 0.300 y 0.100 to 0.500 is closer than 0.140 to the edge (edge_keepout)"
    } ok

    test template_check.keepout.Metal1.stray_at_edge {
        expect icc_fa_mirror [add $mirror 8/0 [list 5.5 6.5 $width 6.7]] \
            "right Metal1 at y 6.500 to 6.700 reaches the edge (edge_keepout)"
    } ok

    test template_check.keepout.rail_past_edge {
        lassign [dict get $t vss_rail] low high
        expect icc_fa_mirror [replace $mirror 8/0 [edge_piece left $low $high] [list -0.001 $low 1.0 $high]] \
            "left Metal1 at x -0.001 to 1.000 y 0.000 to 0.440 extends past the edge (edge_keepout)"
    } ok

    # Keep implants and unknown layers off the edges
    foreach {layer name side rect} {
        14/0 pSD left {0 6.5 1.0 6.7}
        7/0 nSD right {5.0 6.5 6.72 6.7}
        235/4 {layer 235/4} left {0 6.5 1.0 6.7}
    } {
        test template_check.edge.[string map {"layer " "" / _} $name].$side {
            expect icc_fa_mirror [add $mirror $layer $rect] "$side $name at * touches the edge (edge_keepout)"
        } ok
    }

    test template_check.edge.pSD.one_unit_in {
        passes icc_fa_mirror [add $mirror 14/0 {0.001 6.5 1.0 6.7}]
    } ok

    test template_check.edge.nSD.crosses {
        expect icc_fa_mirror [add $mirror 7/0 [list 5.0 6.5 [expr {$width + 0.5}] 6.7]] \
            "right nSD at x 5.000 to 7.220 y 6.500 to 6.700 extends past the edge (edge_keepout)"
    } ok

    # Reject upper layers anywhere
    foreach {layer name} {30/0 Metal3 29/0 Via2 30/2 Metal3 134/0 TopMetal2} {
        test template_check.forbidden.$layer {
            expect icc_fa_mirror [add $mirror $layer {3.0 3.0 3.5 3.5}] \
                "$name $layer holds 1 shape, the first at x 3.000 to 3.500 y 3.000 to 3.500 (slices use Metal1 and Metal2 only)"
        } ok
    }

    # Check the frame
    test template_check.frame.no_boundary {
        set layout $mirror
        dict unset layout shapes 189/4
        expect icc_fa_mirror $layout "cell has no prBoundary (189/4)"
    } ok

    test template_check.frame.height {
        set height [dict get $t height]
        expect icc_fa_mirror [replace $mirror 189/4 [list 0 0 $width $height] [list 0 0 $width [expr {$height + 0.001}]]] \
            "prBoundary is 8.161 um tall, not 8.160 (height)"
    } ok

    test template_check.frame.width {
        set height [dict get $t height]
        expect icc_fa_mirror [replace $mirror 189/4 [list 0 0 $width $height] [list 0 0 [expr {$width + 0.001}] $height]] \
            "prBoundary is 6.721 um wide, not a whole number of 6.720 um bits (pitch_tracks)"
    } ok

    test template_check.frame.two_boundaries {
        expect icc_fa_mirror [add $mirror 189/4 {0 0 1 1}] "cell has 2 prBoundary shapes, not one"
    } ok

    # Check a two-bit array
    set array [slice icc_add8_mirror 2]

    test template_check.array.two_bits {
        passes icc_add8_mirror $array
    } ok

    test template_check.array.second_strap_missing {
        set x [expr {$width + [template::track_x $t [dict get $t supply_tracks VSS]]}]
        expect icc_add8_mirror [remove $array 10/0 [list [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [dict get $t height]]] \
            "bit 1 Metal2 strap VSS leaves x 6.860 to 7.060 y 0.000 to 8.160 open (supply_tracks VSS)"
    } ok

    # Read the real mirror slice
    test template_check.gds.real_mirror {
        set layout [gds::load $real_gds icc_fa_mirror]
        check_near [dict get $layout unit] 0.001 1e-12
        check_equal [llength [dict get $layout shapes 189/4]] 1
        lassign [lindex [dict get $layout shapes 189/4] 0] x1 y1 x2 y2
        check_near $y2 [dict get $t height] 0.0005
        check_true {[llength [dict get $layout shapes 8/0]] > 10} "too few Metal1 shapes"
        check_true {[llength [dict get $layout labels]] > 0} "no labels"
    } ok

    # Round-trip a written GDS
    test template_check.gds.round_trip {
        set path [write_gds round_trip icc_fa_dmla $dmla]
        set layout [gds::load $path icc_fa_dmla]
        foreach key [dict keys [dict get $dmla shapes]] {
            check_equal [llength [dict get $layout shapes $key]] [llength [dict get $dmla shapes $key]]
        }
        check_equal [dict get $layout labels] [list [list CI 8/25 0.15 [dict get $t carry_y]]]
        passes icc_fa_dmla $layout
    } ok

    # Reject broken or hierarchical files
    set good [library icc_fa_mirror [layout_elements $mirror]]

    test template_check.gds.missing_file {
        gds::load [file join $scratch absent.gds] icc_fa_mirror
    } error "gds */absent.gds: file not found or not readable"

    test template_check.gds.truncated {
        gds::load [write_bytes truncated.gds [string range $good 0 end-10]] icc_fa_mirror
    } error "gds */truncated.gds: truncated at byte *"

    test template_check.gds.empty {
        gds::load [write_bytes empty.gds ""] icc_fa_mirror
    } error "gds */empty.gds: truncated at byte 0, no ENDLIB record"

    test template_check.gds.odd_length {
        set bytes [string replace $good 6 7 [binary format S 7]]
        gds::load [write_bytes odd_length.gds $bytes] icc_fa_mirror
    } error "gds */odd_length.gds: bad record length 7 at byte 6"

    test template_check.gds.zero_length {
        set bytes [string replace $good 6 7 [binary format S 0]]
        gds::load [write_bytes zero_length.gds $bytes] icc_fa_mirror
    } error "gds */zero_length.gds: bad record length 0 at byte 6"

    test template_check.gds.long_record {
        set bytes [string replace $good 6 7 [binary format S 40000]]
        gds::load [write_bytes long_record.gds $bytes] icc_fa_mirror
    } error "gds */long_record.gds: truncated at byte 6, record of 40000 bytes runs past the end *"

    test template_check.gds.bad_xy_length {
        set element [string cat [record 0x08 0] [record 0x0D 2 [binary format S 8]] \
            [record 0x0E 2 [binary format S 0]] [record 0x10 3 [binary format I3 {0 0 5}]] [record 0x11 0]]
        gds::load [write_bytes bad_xy.gds [library icc_fa_mirror $element]] icc_fa_mirror
    } error "gds */bad_xy.gds: XY record at byte * has a bad length of 16 bytes"

    test template_check.gds.sref {
        set elements "[layout_elements $mirror][sref icc_fa_dmla 0 0]"
        gds::load [write_bytes sref.gds [library icc_fa_mirror $elements]] icc_fa_mirror
    } error "gds */sref.gds: structure icc_fa_mirror is not flat, SREF at byte *"

    test template_check.gds.aref {
        set element [string cat [record 0x0B 0] [record 0x12 6 [name_data icc_fa_dmla]] \
            [record 0x13 2 [binary format S2 {2 1}]] [record 0x10 3 [binary format I6 {0 0 2000 0 0 1000}]] \
            [record 0x11 0]]
        gds::load [write_bytes aref.gds [library icc_fa_mirror $element]] icc_fa_mirror
    } error "gds */aref.gds: structure icc_fa_mirror is not flat, AREF at byte *"

    test template_check.gds.path {
        set elements "[layout_elements $mirror][path_element 8/0 {0 1 3 1}]"
        gds::load [write_bytes path.gds [library icc_fa_mirror $elements]] icc_fa_mirror
    } error "gds */path.gds: structure icc_fa_mirror holds a PATH element at byte *"

    test template_check.gds.l_shape {
        set element [boundary 8/0 {0 0 2 0 2 1 1 1 1 2 0 2 0 0}]
        gds::load [write_bytes l_shape.gds [library icc_fa_mirror $element]] icc_fa_mirror
    } error "gds */l_shape.gds: boundary at byte * is not a rectangle (6 corners)"

    test template_check.gds.diagonal {
        set element [boundary 8/0 {0 0 2 0 1 1 0 0}]
        gds::load [write_bytes diagonal.gds [library icc_fa_mirror $element]] icc_fa_mirror
    } error "gds */diagonal.gds: boundary at byte * is not Manhattan (2000,0 to 1000,1000)"

    test template_check.gds.open_polygon {
        set element [boundary 8/0 {0 0 2 0 2 1 0 1 0 0.5}]
        gds::load [write_bytes open.gds [library icc_fa_mirror $element]] icc_fa_mirror
    } error "gds */open.gds: boundary at byte * is not a closed polygon"

    test template_check.gds.missing_structure {
        gds::load [write_bytes other.gds $good] icc_fa_dmla
    } error "gds */other.gds: no structure named icc_fa_dmla"

    # Run the script on files
    test template_check.script.pass {
        set path [write_gds script_pass icc_fa_mirror $mirror]
        lassign [run_script $template_path icc_fa_mirror $path] status last
        check_equal $status 0
        check_equal $last "template check icc_fa_mirror: pass"
    } ok

    test template_check.script.findings {
        set path [write_gds script_fail icc_fa_mirror [add $mirror 30/0 {3 3 4 4}]]
        lassign [run_script $template_path icc_fa_mirror $path] status last output
        check_equal $status 1
        check_equal $last "template check icc_fa_mirror: 1 findings"
        check_true {[string match "*template check icc_fa_mirror: Metal3 30/0 holds 1 shape*" $output]} "no Metal3 finding printed"
    } ok

    test template_check.script.missing_gds {
        lassign [run_script $template_path icc_fa_mirror [file join $scratch absent.gds]] status last output
        check_equal $status 1
        check_true {[string match "*gds */absent.gds: file not found or not readable*" $output]} "no message: $output"
    } ok

    test template_check.script.truncated_gds {
        set path [write_bytes script_truncated.gds [string range $good 0 end-10]]
        lassign [run_script $template_path icc_fa_mirror $path] status last output
        check_equal $status 1
        check_true {[string match "*truncated at byte*" $output]} "no message: $output"
    } ok

    test template_check.script.bad_template {
        set broken [write_bytes broken_template.tcl "dict create height \{8.16\n"]
        set path [write_gds script_template icc_fa_mirror $mirror]
        lassign [run_script $broken icc_fa_mirror $path] status last output
        check_equal $status 1
        check_true {[string match "*template */broken_template.tcl: does not evaluate:*" $output]} "no message: $output"
    } ok

    test template_check.files.bad_template {
        set broken [write_bytes broken_template2.tcl "list height 8.16 track_pitch\n"]
        template_check::check_files $broken icc_fa_mirror [write_gds files_template icc_fa_mirror $mirror]
    } error "template */broken_template2.tcl: does not return a dict"

    test template_check.files.pass {
        check_equal [template_check::check_files $template_path icc_fa_mirror [write_gds files_pass icc_fa_mirror $mirror]] {}
    } ok
}
