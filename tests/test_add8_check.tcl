# Ripple bench check tests

source [file join $harness::root benches add8_check.tcl]

namespace eval add8_check_tests {
    variable probe [file join $harness::root tests cases add8_check]

    # Pick the scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable folder [file join $base iccarry-add8-check-tests-[pid]]
    file delete -force $folder
    harness::cleanup [list file delete -force $folder]

    # Give the probe library's predictions, worked by hand from its tables.
    # At a load of 0.005 pF the rising delay is 0.104 + 0.2 * (slew - 0.01)
    # / 0.99 ns, the falling delay 0.3 ns, the rising slew 0.05 ns and the
    # falling slew 0.20 ns. A positive-unate carry rises at the rising slew.
    # A negative-unate carry rises after a falling stage, so at 0.20 ns, and
    # its figure is the mean of that and the falling delay. The event is
    # 0.010 + 0.002 pJ plus 5 fF times 1.2 V squared.
    variable rise [expr {(0.104 + 0.2 * 0.04 / 0.99) * 1000.0}]
    variable fall 300.0
    variable mean [expr {((0.104 + 0.2 * 0.19 / 0.99) * 1000.0 + $fall) / 2.0}]
    variable event 19.2

    # Give the Type B slice's predictions from the cell below, which the
    # probe library gains in the scratch folder. Its carry rises slowly, in
    # 0.4 ns at any slew, and falls in 0.084 + 0.2 * (slew - 0.01) / 0.99 ns
    # at the falling slew of 0.06 ns. The event is 0.020 + 0.004 pJ plus
    # 5 fF times 1.2 V squared.
    variable rise_b 400.0
    variable fall_b [expr {(0.084 + 0.2 * 0.05 / 0.99) * 1000.0}]
    variable event_b 31.2
    variable dmlb_cell {
  cell (icc_fa_dmlb) {
    area : 50.9184;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.005;
    }
    pin (CO) {
      direction : output;
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        cell_rise (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.4, 0.4", \
                  "0.4, 0.4");
        }
        rise_transition (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.25, 0.25", \
                  "0.25, 0.25");
        }
        cell_fall (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.08, 0.18", \
                  "0.28, 0.38");
        }
        fall_transition (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.06, 0.06", \
                  "0.06, 0.06");
        }
      }
    }
    pin (S) {
      direction : output;
      internal_power () {
        related_pin : "A";
        when : "!B&!CI";
        rise_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.020, 0.020", \
                  "0.020, 0.020");
        }
        fall_power (probe_2x2) {
          index_1 ("0.01, 1.0");
          index_2 ("0.001, 0.101");
          values ("0.004, 0.004", \
                  "0.004, 0.004");
        }
      }
    }
  }
}

    # Add the Type B cell to the probe library in the scratch folder
    variable liberty_folder [file join $folder liberty]
    file mkdir $liberty_folder
    set handle [open [file join $probe iccarry_tt.lib] r]
    set text [string trimright [read $handle]]
    close $handle
    if {[string index $text end] ne "\}"} {
        error "the probe library does not end with its closing brace"
    }
    set handle [open [file join $liberty_folder iccarry_tt.lib] w]
    puts $handle "[string range $text 0 end-1]$dmlb_cell\}"
    close $handle
}

# Write one run's post.log for every array at tt
#
# changes is a dict of array and a dict of figures that replace the probe's
# predictions; a figure given as "drop" is left out.
proc add8_check_tests::runs {name changes} {
    variable folder
    variable rise
    variable fall
    variable mean
    variable event
    variable rise_b
    variable fall_b
    variable event_b
    set top [file join $folder $name]
    file delete -force $top
    dict for {array settings} $add8::arrays {
        set figures [dict create errors 0 energy_fj_per_add 100]
        switch -- $array {
            mirror { dict set figures rise_ps_per_bit $mean; dict set figures fall_ps_per_bit $mean }
            dmlb { dict set figures rise_ps_per_bit $rise_b; dict set figures fall_ps_per_bit $fall_b }
            default { dict set figures rise_ps_per_bit $rise; dict set figures fall_ps_per_bit $fall }
        }
        dict set figures ci_to_s7_ps 1000
        dict set figures area_um2_per_bit 50.9184
        if {[dict get $settings kind] eq "static"} {
            dict set figures event_fj [expr {$array eq "dmlb" ? $event_b : $event}]
        }
        if {[dict exists $changes $array]} {
            dict for {key value} [dict get $changes $array] {
                if {$value eq "drop"} {
                    dict unset figures $key
                } else {
                    dict set figures $key $value
                }
            }
        }
        set run [file join $top [dict get $settings deck] tt]
        file mkdir $run
        set handle [open [file join $run post.log] w]
        puts $handle "measure: reading add8.data for $array"
        dict for {key value} $figures {
            puts $handle "$key = $value"
        }
        close $handle
    }
    return $top
}

# Run the check on written runs and return its failure count
proc add8_check_tests::failures {name {changes {}}} {
    variable liberty_folder
    lindex [check::run [runs $name $changes] $liberty_folder tt 1.2] 0
}

namespace eval add8_check_tests {

    # Predict from the probe library as worked by hand
    test add8_check.predict.rise {
        set library [libread::read [file join $probe iccarry_tt.lib]]
        check_near [check::predicted_per_bit $library icc_fa_dmla rise] $rise 1e-9
    } ok

    test add8_check.predict.fall {
        set library [libread::read [file join $probe iccarry_tt.lib]]
        check_near [check::predicted_per_bit $library icc_fa_dmla fall] $fall 1e-9
    } ok

    test add8_check.predict.negative_unate {
        set library [libread::read [file join $probe iccarry_tt.lib]]
        check_near [check::predicted_per_bit $library icc_fa_mirror rise] $mean 1e-9
        check_near [check::predicted_per_bit $library icc_fa_mirror fall] $mean 1e-9
    } ok

    test add8_check.predict.event {
        set library [libread::read [file join $probe iccarry_tt.lib]]
        check_near [check::predicted_event $library icc_fa_dmla 1.2 0.005] $event 1e-9
    } ok

    # Pass figures equal to the second sources
    test add8_check.equal {
        check_equal [failures equal] 0
    } ok

    # Hold the delay at 30% on both sides
    test add8_check.delay.past_above {
        check_equal [failures past_above [dict create dmla [dict create rise_ps_per_bit [expr {$rise * 1.31}]]]] 1
    } ok

    test add8_check.delay.within_above {
        check_equal [failures within_above [dict create dmla [dict create rise_ps_per_bit [expr {$rise * 1.29}]]]] 0
    } ok

    test add8_check.delay.within_below {
        check_equal [failures within_below [dict create mirror [dict create fall_ps_per_bit [expr {$mean * 0.71}]]]] 0
    } ok

    test add8_check.delay.past_below {
        check_equal [failures past_below [dict create mirror [dict create fall_ps_per_bit [expr {$mean * 0.69}]]]] 1
    } ok

    # Catch rising and falling delays swapped
    test add8_check.delay.swapped {
        check_equal [failures swapped [dict create dmla [dict create rise_ps_per_bit $fall fall_ps_per_bit $rise]]] 2
    } ok

    # Hold the event energy at 25% on both sides, and catch a factor of 2
    test add8_check.event.past_above {
        check_equal [failures event_above [dict create mirror [dict create event_fj [expr {$event * 1.26}]]]] 1
    } ok

    test add8_check.event.within_above {
        check_equal [failures event_within_above [dict create mirror [dict create event_fj [expr {$event * 1.24}]]]] 0
    } ok

    test add8_check.event.past_below {
        check_equal [failures event_below [dict create mirror [dict create event_fj [expr {$event * 0.74}]]]] 1
    } ok

    test add8_check.event.within_below {
        check_equal [failures event_within [dict create mirror [dict create event_fj [expr {$event * 0.76}]]]] 0
    } ok

    test add8_check.event.half {
        check_equal [failures event_half [dict create dmla [dict create event_fj [expr {$event / 2}]]]] 1
    } ok

    # Fail a kit ripple that adds wrong
    test add8_check.kit_errors {
        check_equal [failures kit_errors [dict create kit_aoi [dict create errors 1]]] 1
    } ok

    # Refuse missing and garbled runs
    test add8_check.missing_figure {
        failures missing_figure [dict create dmla [dict create event_fj drop]]
    } error "check: * has no event_fj"

    test add8_check.garbled_figure {
        failures garbled_figure [dict create kit_fa [dict create energy_fj_per_add 1.2.3]]
    } error "check: * gives energy_fj_per_add as '1.2.3', which is not a number"

    test add8_check.missing_run {
        set top [runs missing_run {}]
        file delete -force [file join $top add8_kit_fa tt]
        check::run $top $liberty_folder tt 1.2
    } error "check: no bench log *add8_kit_fa*"

    test add8_check.missing_liberty {
        check::run [runs missing_liberty {}] [file join $folder none] tt 1.2
    } error "liberty: cannot read *"

    # Fail where the Liberty has no Type B slice yet
    test add8_check.dmlb.no_slice {
        check::run [runs no_slice {}] $probe tt 1.2
    } error "check: the Liberty holds 0 cells named icc_fa_dmlb"

    # Refuse a lookup outside the grid on every side
    foreach {name slew load message} {
        slew_above 2.0 0.005 "slew 2.0 lies outside the table's index (0.01 to 1.0)"
        slew_below 0.005 0.005 "slew 0.005 lies outside the table's index (0.01 to 1.0)"
        load_above 0.05 0.2 "load 0.2 lies outside the table's index (0.001 to 0.101)"
        load_below 0.05 0.0005 "load 0.0005 lies outside the table's index (0.001 to 0.101)"
    } {
        test add8_check.lookup.$name {
            set library [libread::read [file join $probe iccarry_tt.lib]]
            lassign [check::carry_arc $library icc_fa_dmla] group timing
            libread::lookup [check::table $timing cell_rise] $slew $load
        } error "liberty: $message"
    }

    # Interpolate inside the grid as worked by hand
    test add8_check.lookup.inside {
        set library [libread::read [file join $probe iccarry_tt.lib]]
        lassign [check::carry_arc $library icc_fa_dmla] group timing
        check_near [libread::lookup [check::table $timing cell_rise] 0.505 0.051] [expr {0.1 + 0.5 * 0.2 + 0.5 * 0.1}] 1e-12
    } ok
}

namespace eval add8_check_tests {

    # Predict the Type B slice as worked by hand
    test add8_check.dmlb.predict {
        set library [libread::read [file join $liberty_folder iccarry_tt.lib]]
        check_near [check::predicted_per_bit $library icc_fa_dmlb rise] $rise_b 1e-9
        check_near [check::predicted_per_bit $library icc_fa_dmlb fall] $fall_b 1e-9
        check_near [check::predicted_event $library icc_fa_dmlb 1.2 0.005] $event_b 1e-9
    } ok

    # Hold the Type B delays at 30% on both sides
    foreach {label sense factor count} {
        rise_past_above rise 1.31 1 rise_within_above rise 1.29 0
        fall_within_below fall 0.71 0 fall_past_below fall 0.69 1
    } {
        test add8_check.dmlb.$label {
            set value [expr {[set ${sense}_b] * $factor}]
            check_equal [failures dmlb_$label [dict create dmlb [dict create ${sense}_ps_per_bit $value]]] $count
        } ok
    }

    # Hold the Type B event at 25% on both sides
    foreach {label factor count} {past_above 1.26 1 within_above 1.24 0 within_below 0.76 0 past_below 0.74 1} {
        test add8_check.dmlb.event_$label {
            check_equal [failures dmlb_event_$label [dict create dmlb [dict create event_fj [expr {$event_b * $factor}]]]] $count
        } ok
    }

    # Catch either array held against the other's slice
    test add8_check.dmlb.type_a_figures {
        check_equal [failures dmlb_as_a [dict create dmlb [dict create rise_ps_per_bit $rise fall_ps_per_bit $fall event_fj $event]]] 3
    } ok

    test add8_check.dmlb.type_b_figures_on_a {
        check_equal [failures dmla_as_b [dict create dmla [dict create rise_ps_per_bit $rise_b fall_ps_per_bit $fall_b event_fj $event_b]]] 3
    } ok

    # Fail a Type B array that adds wrong
    test add8_check.dmlb.errors {
        check_equal [failures dmlb_errors [dict create dmlb [dict create errors 2]]] 1
    } ok

    test add8_check.dmlb.missing_figure {
        failures dmlb_missing [dict create dmlb [dict create fall_ps_per_bit drop]]
    } error "check: *add8_static_dmlb* has no fall_ps_per_bit"

    test add8_check.dmlb.garbled_figure {
        failures dmlb_garbled [dict create dmlb [dict create event_fj 3l.2]]
    } error "check: * gives event_fj as '3l.2', which is not a number"

    test add8_check.dmlb.missing_run {
        set top [runs dmlb_missing_run {}]
        file delete -force [file join $top add8_static_dmlb tt]
        check::run $top $liberty_folder tt 1.2
    } error "check: no bench log *add8_static_dmlb*"

    # Give the Type B array a row of its own in the table
    test add8_check.dmlb.table_row {
        lassign [check::run [runs table {}] $liberty_folder tt 1.2] failures lines runs
        set text [check::table_text $runs tt]
        check_true {[regexp -line {^\| DML Type B, static \(icc_add8_dmlb\) \| tt \| 400\.0 \| } $text]} "no Type B row"
    } ok
}
