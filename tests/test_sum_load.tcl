# Sum load bench tests

source [file join $harness::root benches sum_load.tcl]

namespace eval sumload_tests {
    # Pick the scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable folder [file join $base iccarry-sumload-tests-[pid]]
    file delete -force $folder
    file mkdir $folder
    harness::cleanup [list file delete -force $folder]

    # A Liberty of the mirror slice with two CI to SN groups: one without a
    # third index (A&!B), one with the load on CON as its third (!A&B).
    # Every table rises by 0.1 ns a ns of slew, 3 ns a pF on SN and 2 ns a
    # pF on CON, from 0.1 ns, so each lookup can be worked by hand and a
    # swapped index gives another figure.
    variable liberty {library (probe) {
  cell (icc_fa_mirror) {
    pin (CI) { direction : input; capacitance : 0.011; }
    pin (SN) {
      direction : output;
      timing () {
        related_pin : "CI";
        when : "A&!B";
        cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.001, 0.011"); values ("0.1, 0.13", "0.11, 0.14"); }
        cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.001, 0.011"); values ("0.2, 0.23", "0.21, 0.24"); }
      }
      timing () {
        related_pin : "CI";
        related_output_pin : "CON";
        when : "!A&B";
        cell_rise (delay_2x2x2) { index_1 ("0.05, 0.15"); index_2 ("0.001, 0.011"); index_3 ("0.001, 0.301");
          values ("0.1, 0.7", "0.13, 0.73", "0.11, 0.71", "0.14, 0.74"); }
        cell_fall (delay_2x2x2) { index_1 ("0.05, 0.15"); index_2 ("0.001, 0.011"); index_3 ("0.001, 0.301");
          values ("0.2, 0.8", "0.23, 0.83", "0.21, 0.81", "0.24, 0.84"); }
      }
    }
    pin (CON) { direction : output; max_capacitance : 0.301; }
  }
}
}
}

# Write a text file in the scratch folder and return its path
proc sumload_tests::write {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Read the probe Liberty, with one string replaced
proc sumload_tests::library {{from ""} {to ""}} {
    variable liberty
    set text $liberty
    if {$from ne ""} {
        set text [string map [list $from $to] $text]
    }
    return [libread::read [write probe.lib $text]]
}

# Compare one simulated pair of delays of one state and load with the probe
proc sumload_tests::one {state load d1 d2} {
    set case [dict create state $state load_name test load $load edges {rise fall}]
    return [sumload::compare [library] [list $case] [list [list $d1 $d2]]]
}

test sumload/loads/from_liberty {
    check_equal [sumload::related_loads [sumload_tests::library]] {equal 0.005 carry 0.011 max 0.301}
} ok

test sumload/loads/no_max_capacitance {
    sumload::related_loads [sumload_tests::library "max_capacitance : 0.301;" ""]
} error "liberty: pin CON has no max_capacitance above 0"

test sumload/loads/garbled_capacitance {
    sumload::related_loads [sumload_tests::library "capacitance : 0.011;" "capacitance : 11f;"]
} error "liberty: pin CI has no capacitance above 0"

# At 96.6 ps and 5 fF the 2D table gives 0.1 + 0.0466 * 0.1 + 0.004 * 3
test sumload/lookup/two_index_ignores_con {
    set rows [sumload_tests::one {A 1 B 0} 0.3 0.11666 0.21666]
    check_near [dict get [lindex $rows 0] table] 0.11666 1e-9
    check_near [dict get [lindex $rows 1] table] 0.21666 1e-9
} ok

# The third index adds 2 ns a pF above 1 fF on CON: 0.02 ns at 11 fF
test sumload/lookup/third_index_follows_con {
    set rows [sumload_tests::one {A 0 B 1} 0.011 0.13666 0.23666]
    check_near [dict get [lindex $rows 0] table] 0.13666 1e-9
    check_near [dict get [lindex $rows 1] table] 0.23666 1e-9
    check_equal [lmap row $rows {dict get $row miss}] {0 0}
} ok

test sumload/lookup/con_beyond_index {
    sumload_tests::one {A 0 B 1} 0.35 0.1 0.2
} error "liberty: related load 0.35 lies outside the table's index (0.001 to 0.301)"

test sumload/lookup/no_group_for_state {
    sumload_tests::one {A 1 B 1} 0.005 0.1 0.2
} error "sum_load: the Liberty has 0 timing groups of CI to SN when A&B"

# The table gives 0.11666 ns; 5% of a simulated delay decides
test sumload/compare/just_inside_five_percent {
    set rows [sumload_tests::one {A 1 B 0} 0.005 [expr {0.11666 / 1.0499}] [expr {0.21666 / 0.9501}]]
    check_equal [lmap row $rows {dict get $row miss}] {0 0}
} ok

test sumload/compare/just_past_five_percent_low {
    set rows [sumload_tests::one {A 1 B 0} 0.005 [expr {0.11666 / 0.9499}] 0.21666]
    check_equal [lmap row $rows {dict get $row miss}] {1 0}
} ok

test sumload/compare/just_past_five_percent_high {
    set rows [sumload_tests::one {A 1 B 0} 0.005 0.11666 [expr {0.21666 / 1.0501}]]
    check_equal [lmap row $rows {dict get $row miss}] {0 1}
} ok

# Under 40 ps 2 ps is the wider bound: 1.9 ps apart passes, 2.1 ps fails
test sumload/compare/two_picosecond_floor {
    set library [sumload_tests::library "0.1, 0.13\", \"0.11, 0.14" "0.01, 0.013\", \"0.011, 0.014"]
    set case [dict create state {A 1 B 0} load_name test load 0.005 edges {rise fall}]
    set table [expr {0.01 + 0.0466 * 0.01 + 0.0012}]
    set rows [sumload::compare $library [list $case] [list [list [expr {$table - 0.0019}] 0.21666]]]
    check_equal [dict get [lindex $rows 0] miss] 0
    set rows [sumload::compare $library [list $case] [list [list [expr {$table - 0.0021}] 0.21666]]]
    check_equal [dict get [lindex $rows 0] miss] 1
} ok

test sumload/compare/count_mismatch {
    set case [dict create state {A 1 B 0} load_name test load 0.005 edges {rise fall}]
    sumload::compare [sumload_tests::library] [list $case $case] [list {0.1 0.2}]
} error "sum_load: 1 results for 2 cases"

# The worst error is the greatest, whichever row holds it
test sumload/report/worst_first {
    set case [dict create state {A 1 B 0} load_name test load 0.005]
    set rows [list [dict create case $case edge rise simulated 0.1 table 0.08 ratio 0.8 miss 1] \
        [dict create case $case edge fall simulated 0.1 table 0.11 ratio 1.1 miss 1]]
    check_equal [lrange [sumload::report $rows] end-1 end] {{misses = 2} {worst_error_pct = 20.00}}
} ok

test sumload/report/worst_last {
    set case [dict create state {A 1 B 0} load_name test load 0.005]
    set rows [list [dict create case $case edge rise simulated 0.1 table 0.11 ratio 1.1 miss 1] \
        [dict create case $case edge fall simulated 0.1 table 0.08 ratio 0.8 miss 1]]
    check_equal [lrange [sumload::report $rows] end-1 end] {{misses = 2} {worst_error_pct = 20.00}}
} ok

test sumload/report/no_rows {
    sumload::report {}
} error "sum_load: no cases to report"

test sumload/parse/good {
    set text "noise\nRESULT case=0 d1=1.5e-10 d2=2e-10\nRESULT case=1 d1=1e-9 d2=1.2e-09\n"
    set results [sumload::parse $text 2]
    check_near [lindex $results 0 0] 0.15 1e-12
    check_near [lindex $results 1 1] 1.2 1e-12
} ok

test sumload/parse/missing_case {
    sumload::parse "RESULT case=0 d1=1.5e-10 d2=2e-10\n" 2
} error "sum_load: the log holds 1 results for 2 cases"

test sumload/parse/failed_measure {
    sumload::parse "RESULT case=0 d1=failed d2=2e-10\n" 1
} error "sum_load: case 0 has delay 'failed', not a positive number"

test sumload/parse/garbled_line {
    sumload::parse "RESULT case=0 d1=1e-10\n" 1
} error "sum_load: result line 'RESULT case=0 d1=1e-10' is garbled"

test sumload/parse/out_of_order {
    sumload::parse "RESULT case=1 d1=1e-10 d2=1e-10\n" 1
} error "sum_load: result of case 1 comes where case 0 is due"

# The sum follows CI in both propagate states, so each case times SN
# rising on CI's rise and falling on its fall
test sumload/deck/edges_and_loads {
    set cases [sumload::cases {equal 0.005 carry 0.011 max 0.3}]
    check_equal [llength $cases] 6
    check_equal [lsort -unique [lmap case $cases {dict get $case edges}]] {{rise fall}}
    set text [sumload::deck header.spice cells.spice $cases 1.2]
    check_true [string match "*meas tran d1 trig v(CI) val=0.6 rise=1 targ v(SN) val=0.6 rise=1*" $text] "rising sum measured"
    check_true [string match "*meas tran d2 trig v(CI) val=0.6 fall=1 targ v(SN) val=0.6 fall=1*" $text] "falling sum measured"
    check_true [string match "*alter CLOAD_CON = 3e-13*" $text] "CON at 0.3 pF"
    check_true [string match "*CLOAD_SN SN 0 0.005p*" $text] "SN at 5 fF"
    check_equal [regexp -all {alter VA = 1.2} $text] 3
    check_equal [regexp -all {alter VB = 1.2} $text] 3
} ok

test sumload/main/needs_signoff {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set code [catch {sumload::main} message]
    array set ::env $saved
    check_equal $code 1
    check_true [string match "sum_load: SIGNOFF_CORNER is not set*" $message] $message
} ok

test sumload/main/no_liberty_for_corner {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER nocorner SIGNOFF_HEADER h SIGNOFF_NETLIST n \
        SIGNOFF_DIR $sumload_tests::folder SIGNOFF_VDD 1.2]
    set code [catch {sumload::main} message]
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    check_equal $code 1
    check_true [string match "liberty: cannot read *iccarry_nocorner.lib*" $message] $message
} ok

# OpenSTA on two chained mirror slices of the committed typical Liberty:
# the second slice's sum in a propagate state, with its CON driving 1 fF and
# then 0.3 pF. OpenSTA must read the Liberty without a warning and time the
# sum. A timer that reads the third index puts the sum several times later
# under the heavy load, but OpenSTA 3.1.0 takes the load on CON as 0 there,
# so that case is a listed miss (tests/misses.txt).
proc sumload_tests::sta_run {} {
    variable sta_result
    if {[info exists sta_result]} {
        return $sta_result
    }
    set netlist [write chain.v [join {
        "module chain (a0, b0, ci, a1, b1, s0, s1, co);"
        "  input a0, b0, ci, a1, b1;"
        "  output s0, s1, co;"
        "  wire c1;"
        "  icc_fa_mirror u0 (.A(a0), .B(b0), .CI(ci), .SN(s0), .CON(c1));"
        "  icc_fa_mirror u1 (.A(a1), .B(b1), .CI(c1), .SN(s1), .CON(co));"
        "endmodule"} \n]\n]
    set lines [list "read_liberty [file join $harness::root liberty iccarry_tt.lib]" "read_verilog $netlist" \
        "link_design chain" "create_clock -name v -period 10" "set_input_delay 0 -clock v \[all_inputs\]" \
        "set_output_delay 0 -clock v \[all_outputs\]" "set_input_transition 0.0966 \[all_inputs\]" \
        "set_load 0.005 \[get_ports {s0 s1}\]"]
    foreach port {a0 a1} {
        lappend lines "set_case_analysis 1 \[get_ports $port\]"
    }
    foreach port {b0 b1} {
        lappend lines "set_case_analysis 0 \[get_ports $port\]"
    }
    foreach load {0.001 0.3} {
        lappend lines "set_load $load \[get_ports co\]" "puts \"load $load\"" \
            "report_checks -from \[get_ports ci\] -to \[get_ports s1\] -digits 4"
    }
    set script [write chain.tcl [join $lines \n]\n]
    set text [exec sta -no_init -no_splash -exit $script 2>@1]

    # Take the sum's delay from each report
    set delays {}
    foreach block [lrange [split [string map [list "load " \x01] $text] \x01] 1 end] {
        if {![regexp -line {^\s+(\S+)\s+(\S+)\s+[v^] u1/SN } $block - delay] || ![string is double -strict $delay]} {
            error "sta gave no u1/SN delay: $block"
        }
        lappend delays $delay
    }
    set sta_result [list $text $delays]
    return $sta_result
}

test sumload/sta/reads_liberty {
    lassign [sumload_tests::sta_run] text delays
    check_equal [regexp -line -nocase {^.*(warning|error).*$} $text line] 0
    check_equal [llength $delays] 2
    check_true {[lindex $delays 0] > 0} "sum delay [lindex $delays 0] ns"
} ok

test sumload/sta/sum_follows_con_load {
    lassign [lindex [sumload_tests::sta_run] 1] light heavy
    check_true {$heavy > 3 * $light} "OpenSTA puts the sum at $light ns with CON at 1 fF and $heavy ns at 0.3 pF"
} ok
