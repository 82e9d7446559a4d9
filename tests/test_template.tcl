# Template reader tests

source [file join $harness::root layout template_read.tcl]

namespace eval template_tests {
    variable root $harness::root
    variable real_path [file join $root layout template.tcl]
    variable real [template::load $real_path]

    # Make a scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base iccarry-template-tests-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    harness::cleanup [list file delete -force $scratch]
}

# Write a template dict in the layout of the real file
proc template_tests::write {name t} {
    variable scratch
    set lines [list "# Slice template" "" "dict create \\"]
    dict for {key value} $t {
        lappend lines "    [list $key] [list $value] \\"
    }
    set last [lindex $lines end]
    lset lines end [string range $last 0 end-2]
    set path [file join $scratch $name.tcl]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Read a whole file
proc template_tests::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write raw text as a template file
proc template_tests::write_text {name text} {
    variable scratch
    set path [file join $scratch $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Load a copy of the real template with some keys changed
proc template_tests::load_with {name args} {
    variable real
    template::load [write $name [dict merge $real $args]]
}

proc template_tests::load_without {name key} {
    variable real
    template::load [write $name [dict remove $real $key]]
}

namespace eval template_tests {

    # Load the real template
    test template.real_loads {
        set t [template::load $real_path]
        check_equal [lsort [dict keys $t]] [lsort $template::required]
        check_near [dict get $t height] 9.24
        check_equal [dict get $t pitch_tracks] 15
    } ok

    test template.copy_loads {
        check_equal [template::load [write copy $real]] $real
    } ok

    # Remove each required key
    foreach key $template::required {
        test template.missing.$key {
            load_without missing_$key $key
        } error "template */missing_$key.tcl: missing key '$key'"
    }

    # Reject broken files
    test template.garbled_brace {
        set text [read_file $real_path]
        set broken [string map [list "\{0.00 0.44\}" "\{0.00 0.44"] $text]
        check_true {$broken ne $text} "no brace to remove"
        template::load [write_text garbled $broken]
    } error "template */garbled.tcl: does not evaluate: *"

    test template.not_a_dict {
        template::load [write_text not_dict "list height 9.24 track_pitch\n"]
    } error "template */not_dict.tcl: does not return a dict"

    test template.missing_file {
        template::load [file join $scratch absent.tcl]
    } error "template */absent.tcl: file not found"

    test template.runs_command {
        template::load [write_text runs_command "exec true\n[read_file $real_path]"]
    } error "template */runs_command.tcl: does not evaluate: *"

    test template.unknown_key {
        load_with unknown_key cell_name icc_fa_mirror
    } error "template */unknown_key.tcl: unknown key 'cell_name'"

    # Reject values that are not numbers
    test template.non_numeric.height {
        load_with height_word height tall
    } error "template */height_word.tcl: height is not a number: 'tall'"

    test template.non_numeric.nwell {
        load_with nwell_word nwell {3.10 top}
    } error "template */nwell_word.tcl: nwell is not a number: 'top'"

    test template.non_numeric.level {
        load_with level_word levels {1.30 1.70 2.10 2.50 mid 3.30}
    } error "template */level_word.tcl: levels is not a number: 'mid'"

    test template.non_numeric.clock {
        load_with clock_word clock_y {KA 2.90 KB high KSA 6.34 KSB 5.94}
    } error "template */clock_word.tcl: clock_y KB is not a number: 'high'"

    test template.fractional_pitch_tracks {
        load_with pitch_half pitch_tracks 15.5
    } error "template */pitch_half.tcl: pitch_tracks must be a whole number of tracks, got '15.5'"

    # Check pin tracks at the edges of the slice
    test template.pin_track.last {
        set t [load_with pin_last supply_tracks {VSS 0 VDD 13} pin_tracks {A 1 B 2 S 14}]
        check_equal [dict get $t pin_tracks] {A 1 B 2 S 14}
    } ok

    test template.pin_track.past {
        load_with pin_past pin_tracks {A 1 B 2 S 15}
    } error "template */pin_past.tcl: pin_tracks S on track '15' is outside 0 to 14"

    test template.pin_track.negative {
        load_with pin_negative pin_tracks {A -1 B 2 S 9}
    } error "template */pin_negative.tcl: pin_tracks A on track '-1' is outside 0 to 14"

    test template.supply_track.past {
        load_with supply_past supply_tracks {VSS 0 VDD 15}
    } error "template */supply_past.tcl: supply_tracks VDD on track '15' is outside 0 to 14"

    # Check rail widths
    test template.rail_width.exact {
        load_with rail_exact vdd_rail {4.41 4.85}
    } ok

    test template.rail_width.wide {
        load_with rail_wide vdd_rail {4.40 4.845}
    } error "template */rail_wide.tcl: vdd_rail is * wide, not rail_width"

    test template.rail_width.narrow {
        load_with rail_narrow vss_rail {0.00 0.435}
    } error "template */rail_narrow.tcl: vss_rail is * wide, not rail_width"

    # Check bands against the slice height
    test template.band.at_height {
        load_with band_at nwell {3.10 9.24}
    } ok

    test template.band.past_height.nwell {
        load_with nwell_past nwell {3.10 9.245}
    } error "template */nwell_past.tcl: nwell (3.10 to 9.245) lies outside the slice height 9.24"

    test template.band.past_height.pmos_band {
        load_with pmos_past pmos_band {3.52 9.245}
    } error "template */pmos_past.tcl: pmos_band (3.52 to 9.245) lies outside the slice height 9.24"

    test template.band.below_zero {
        load_with nmos_below nmos_band {-0.005 1.08}
    } error "template */nmos_below.tcl: nmos_band (-0.005 to 1.08) lies outside the slice height 9.24"

    test template.band.reversed {
        load_with pmos_reversed pmos_band {4.22 3.52}
    } error "template */pmos_reversed.tcl: pmos_band runs from 4.22 to 3.52, not upwards"

    # Check levels and the carry level
    test template.levels.falling {
        load_with levels_falling levels {1.30 1.70 2.10 2.50 3.30 2.90}
    } error "template */levels_falling.tcl: levels must rise, 2.90 follows 3.30"

    test template.levels.repeated {
        load_with levels_repeated levels {1.30 1.70 2.10 2.10 2.90 3.30}
    } error "template */levels_repeated.tcl: levels must rise, 2.10 follows 2.10"

    test template.carry_y.not_a_level {
        load_with carry_off carry_y 2.15
    } error "template */carry_off.tcl: carry_y 2.15 is not one of the levels"

    test template.carry_y.same_number {
        load_with carry_short carry_y 2.1
    } ok

    # Remove each clock in turn
    foreach clock {KA KB KSA KSB} {
        test template.clock_y.missing.$clock {
            load_with clock_no_$clock clock_y [dict remove [dict get $real clock_y] $clock]
        } error "template */clock_no_$clock.tcl: clock_y must give exactly KA KB KSA KSB"
    }

    test template.clock_y.outside {
        load_with clock_outside clock_y {KA 2.90 KB 3.30 KSA 6.34 KSB 9.24}
    } error "template */clock_outside.tcl: clock KSB at 9.24 lies outside the slice"

    # Reject a track used twice
    test template.tracks.pins_twice {
        load_with pins_twice pin_tracks {A 1 B 1 S 9}
    } error "template */pins_twice.tcl: track 1 is given twice"

    test template.tracks.pin_on_supply {
        load_with pin_on_supply pin_tracks {A 1 B 2 S 14}
    } error "template */pin_on_supply.tcl: track 14 is given twice"

    # Check the tap against the edge keepout
    test template.tap_x.left.at_keepout {
        load_with tap_left_at tap_x {0.14 1.90}
    } ok

    test template.tap_x.left.inside {
        load_with tap_left_in tap_x {0.135 1.90}
    } error "template */tap_left_in.tcl: tap_x (0.135 to 1.90) comes closer than edge_keepout to a side"

    test template.tap_x.right.at_keepout {
        load_with tap_right_at tap_x {5.30 7.06}
    } ok

    test template.tap_x.right.inside {
        load_with tap_right_in tap_x {5.30 7.065}
    } error "template */tap_right_in.tcl: tap_x (5.30 to 7.065) comes closer than edge_keepout to a side"

    # Check geometry helpers against hand values
    test template.width {
        check_near [template::width $real] 7.20
    } ok

    test template.track_x.first {
        check_near [template::track_x $real 0] 0.24
    } ok

    test template.track_x.ninth {
        check_near [template::track_x $real 9] 4.56
    } ok

    test template.upper {
        check_near [template::upper $real 2.90] 6.34
    } ok

    test template.upper.clock {
        check_near [template::upper $real [dict get $real clock_y KA]] [dict get $real clock_y KSA]
    } ok
}
