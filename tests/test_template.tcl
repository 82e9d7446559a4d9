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
        check_near [dict get $t height] 8.16
        check_equal [dict get $t pitch_tracks] 14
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
        template::load [write_text not_dict "list height 8.16 track_pitch\n"]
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

    test template.garbled_number.height {
        load_with height_dots height 8.16.0
    } error "template */height_dots.tcl: height is not a number: '8.16.0'"

    test template.non_numeric.nwell {
        load_with nwell_word nwell {2.25 top}
    } error "template */nwell_word.tcl: nwell is not a number: 'top'"

    test template.garbled_number.level {
        load_with level_comma levels {1.54 1,96 2.38}
    } error "template */level_comma.tcl: levels is not a number: '1,96'"

    test template.garbled_number.clock {
        load_with clock_garbled clock_y {K 2.3x KS 5.78}
    } error "template */clock_garbled.tcl: clock_y K is not a number: '2.3x'"

    test template.garbled_number.tap {
        load_with tap_garbled taps {VSS {5.67 6.05 0.52} VDD {5.67 6.00 0.4o}}
    } error "template */tap_garbled.tcl: taps VDD is not a number: '0.4o'"

    test template.fractional_pitch_tracks {
        load_with pitch_half pitch_tracks 13.5
    } error "template */pitch_half.tcl: pitch_tracks must be a whole number of tracks, got '13.5'"

    # Check pin tracks at the edges of the slice
    test template.pin_track.last {
        set t [load_with pin_last supply_tracks {VSS 0 VDD 11} pin_tracks {A 3 B 7 S 12}]
        check_equal [dict get $t pin_tracks] {A 3 B 7 S 12}
    } ok

    test template.pin_track.past {
        load_with pin_past pin_tracks {A 3 B 7 S 14}
    } error "template */pin_past.tcl: pin_tracks S on track '14' is outside 0 to 13"

    test template.pin_track.negative {
        load_with pin_negative pin_tracks {A -1 B 7 S 1}
    } error "template */pin_negative.tcl: pin_tracks A on track '-1' is outside 0 to 13"

    test template.supply_track.past {
        load_with supply_past supply_tracks {VSS 0 VDD 14}
    } error "template */supply_past.tcl: supply_tracks VDD on track '14' is outside 0 to 13"

    # Check rail widths
    test template.rail_width.exact {
        load_with rail_exact vdd_rail {3.87 4.31}
    } ok

    test template.rail_width.wide {
        load_with rail_wide vdd_rail {3.86 4.305}
    } error "template */rail_wide.tcl: vdd_rail is * wide, not rail_width"

    test template.rail_width.narrow {
        load_with rail_narrow vss_rail {0.00 0.435}
    } error "template */rail_narrow.tcl: vss_rail is * wide, not rail_width"

    # Check bands against the slice height
    test template.band.at_height {
        load_with band_at nwell {2.25 8.16}
    } ok

    test template.band.past_height.nwell {
        load_with nwell_past nwell {2.25 8.165}
    } error "template */nwell_past.tcl: nwell (2.25 to 8.165) lies outside the slice height 8.16"

    test template.band.past_height.pmos_band {
        load_with pmos_past pmos_band {2.60 8.165}
    } error "template */pmos_past.tcl: pmos_band (2.60 to 8.165) lies outside the slice height 8.16"

    test template.band.below_zero {
        load_with nmos_below nmos_band {-0.005 0.74}
    } error "template */nmos_below.tcl: nmos_band (-0.005 to 0.74) lies outside the slice height 8.16"

    test template.band.reversed {
        load_with pmos_reversed pmos_band {3.72 2.60}
    } error "template */pmos_reversed.tcl: pmos_band runs from 3.72 to 2.60, not upwards"

    # Hold device bands to the width floor
    test template.floor.nmos_at_floor {
        load_with nmos_floor nmos_band {0.58 1.32}
    } ok

    test template.floor.nmos_narrow {
        load_with nmos_narrow nmos_band {0.58 1.319}
    } error "template */nmos_narrow.tcl: nmos_band (0.58 to 1.319) is narrower than the width floor 0.74"

    test template.floor.pmos_at_floor {
        load_with pmos_floor pmos_band {2.61 3.73}
    } ok

    test template.floor.pmos_narrow {
        load_with pmos_narrow pmos_band {2.601 3.72}
    } error "template */pmos_narrow.tcl: pmos_band (2.601 to 3.72) is narrower than the width floor 1.12"

    # Check levels and the carry level
    test template.levels.falling {
        load_with levels_falling levels {1.54 2.38 1.96}
    } error "template */levels_falling.tcl: levels must rise, 1.96 follows 2.38"

    test template.levels.repeated {
        load_with levels_repeated levels {1.54 1.54 1.96 2.38}
    } error "template */levels_repeated.tcl: levels must rise, 1.54 follows 1.54"

    test template.carry_y.not_a_level {
        load_with carry_off carry_y 1.97
    } error "template */carry_off.tcl: carry_y 1.97 is not one of the levels"

    test template.carry_y.same_number {
        load_with carry_long carry_y 1.960
    } ok

    # Accept two clock levels and refuse any other set
    test template.clock_y.two_levels {
        check_equal [lsort [dict keys [dict get [template::load $real_path] clock_y]]] {K KS}
    } ok

    test template.clock_y.third_level {
        load_with clock_third clock_y {K 2.38 KS 5.78 KX 1.54}
    } error "template */clock_third.tcl: clock_y must give exactly the levels K KS"

    foreach level {K KS} {
        test template.clock_y.missing.$level {
            load_with clock_no_$level clock_y [dict remove [dict get $real clock_y] $level]
        } error "template */clock_no_$level.tcl: clock_y must give exactly the levels K KS"
    }

    test template.clock_y.old_names {
        load_with clock_old clock_y {KA 2.38 KB 1.54 KSA 5.78 KSB 6.62}
    } error "template */clock_old.tcl: clock_y must give exactly the levels K KS"

    test template.clock_y.lower_off_level {
        load_with clock_lower_off clock_y {K 2.379 KS 5.78}
    } error "template */clock_lower_off.tcl: clock K at 2.379 is not on a level of its row"

    test template.clock_y.upper_off_level {
        load_with clock_upper_off clock_y {K 2.38 KS 5.781}
    } error "template */clock_upper_off.tcl: clock KS at 5.781 is not on a level of its row"

    test template.clock_y.upper_in_lower_row {
        load_with clock_upper_low clock_y {K 2.38 KS 2.38}
    } error "template */clock_upper_low.tcl: clock KS at 2.38 is not on a level of its row"

    test template.clock_y.on_carry_level {
        load_with clock_on_carry clock_y {K 1.96 KS 5.78}
    } error "template */clock_on_carry.tcl: a clock level is the carry level"

    # Check the clocks map of slice types
    test template.clocks.unknown_level {
        load_with clocks_unknown clocks [dict replace [dict get $real clocks] dmla {K KA KX KSA}]
    } error "template */clocks_unknown.tcl: clocks of dmla names an unknown level 'KX'"

    test template.clocks.repeated_pin {
        load_with clocks_repeated clocks [dict replace [dict get $real clocks] dmlb {K KB KS KB}]
    } error "template */clocks_repeated.tcl: clocks of dmlb gives a bad or repeated pin name 'KB'"

    test template.clocks.odd_entry {
        load_with clocks_odd clocks [dict replace [dict get $real clocks] domino {K KA KS}]
    } error "template */clocks_odd.tcl: clocks of domino is not a list of levels and pin names"

    test template.clocks.by_cell {
        set t [template::load $real_path]
        check_equal [template::cell_clocks $t icc_fa_mirror] {}
        check_equal [template::cell_clocks $t icc_add8_mirror] {}
        check_equal [template::cell_clocks $t icc_fa_dmla] {K KA KS KSA}
        check_equal [template::cell_clocks $t icc_add8_dmlb] {K KB KS KSB}
        check_equal [template::cell_clocks $t icc_maj_dmla] {K KA}
        check_equal [template::cell_clocks $t icc_carry8_dmlb] {K KB}
    } ok

    test template.clocks.row_cell {
        template::cell_clocks $real icc_nand3_dmlb_1
    } error "template: icc_nand3_dmlb_1 is not a slice or an array of slices"

    test template.clocks.type_without_entry {
        template::cell_clocks [dict replace $real clocks {mirror {}}] icc_fa_domino
    } error "template: no clocks entry for slice type domino of icc_fa_domino"

    # Check the taps against the edge keepout
    test template.taps.left.at_keepout {
        load_with tap_left_at taps {VSS {0.14 0.82 0.52} VDD {5.67 6.00 0.40}}
    } ok

    test template.taps.left.inside {
        load_with tap_left_in taps {VSS {0.139 0.82 0.52} VDD {5.67 6.00 0.40}}
    } error "template */tap_left_in.tcl: taps VSS (0.139 to 0.82) comes closer than edge_keepout to a side"

    test template.taps.right.at_keepout {
        load_with tap_right_at taps {VSS {6.15 6.58 0.52} VDD {6.15 6.58 0.40}}
    } ok

    test template.taps.right.inside {
        load_with tap_right_in taps {VSS {6.15 6.581 0.52} VDD {6.15 6.48 0.40}}
    } error "template */tap_right_in.tcl: taps VSS (6.15 to 6.581) comes closer than edge_keepout to a side"

    test template.tap_edge.garbled {
        load_with tap_edge_word tap_edge 0.l9
    } error "template */tap_edge_word.tcl: tap_edge is not a number: '0.l9'"

    test template.taps.one_net {
        load_with taps_one taps {VSS {5.67 6.05 0.52}}
    } error "template */taps_one.tcl: taps must give exactly VDD and VSS"

    test template.taps.no_height {
        load_with taps_short taps {VSS {5.67 6.05} VDD {5.67 6.00 0.40}}
    } error "template */taps_short.tcl: taps VSS needs left, right and height, got '5.67 6.05'"

    # Reject a track used twice
    test template.tracks.pins_twice {
        load_with pins_twice pin_tracks {A 3 B 3 S 1}
    } error "template */pins_twice.tcl: track 3 is given twice"

    test template.tracks.pin_on_supply {
        load_with pin_on_supply pin_tracks {A 3 B 7 S 13}
    } error "template */pin_on_supply.tcl: track 13 is given twice"

    # Check geometry helpers against hand values
    test template.width {
        check_near [template::width $real] 6.72
    } ok

    test template.track_x.first {
        check_near [template::track_x $real 0] 0.24
    } ok

    test template.track_x.ninth {
        check_near [template::track_x $real 9] 4.56
    } ok

    test template.upper {
        check_near [template::upper $real 2.38] 5.78
    } ok

    test template.upper.clock {
        check_near [template::upper $real [dict get $real clock_y K]] [dict get $real clock_y KS]
    } ok
}
