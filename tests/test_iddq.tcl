# Quiescent current bench tests

source [file join $harness::root benches iddq_check.tcl]

namespace eval iddq_tests {
    variable cases [file join $harness::root tests cases]

    # Pick the scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable folder [file join $base iccarry-iddq-tests-[pid]]
    file delete -force $folder
    file mkdir $folder
    harness::cleanup [list file delete -force $folder]

    # Nine additions that take every slice through its eight states, worked
    # by hand: equal operands kill or generate the carry at every bit, unequal
    # ones propagate the carry in, and 0x55 and 0xaa with the carry in set
    # give 001 and 110 on alternate bits. Only 0x55 + 0x55 with no carry in
    # gives slice 0 the state 110.
    variable hand_cover {
        {A 0 B 0 CI 0} {A 255 B 255 CI 1}
        {A 255 B 0 CI 0} {A 255 B 0 CI 1} {A 0 B 255 CI 0} {A 0 B 255 CI 1}
        {A 85 B 85 CI 1} {A 170 B 170 CI 1} {A 85 B 85 CI 0}
    }
}

# Write a text file in the scratch folder and return its path
proc iddq_tests::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc iddq_tests::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Run a written deck in ngspice with a stand-in cell and give its figures
#
# The stand-in is a subcircuit of resistors, so the draw of every point can
# be worked by hand and the run needs no device models.
proc iddq_tests::run_deck {name deck stand_in} {
    variable folder
    set lines [split [read_file $deck] \n]
    set text [join [concat [lrange $lines 0 0] [list ".param vdd=1.2"] [split $stand_in \n] [lrange $lines 1 end]] \n]
    set path [write $name/deck.sp $text]
    if {[catch {exec sh -c {cd "$1" && ngspice -b deck.sp > run.log 2>&1} sh [file dirname $path]} message]} {
        error "ngspice failed on $path: $message"
    }
    set log [read_file [file join [file dirname $path] run.log]]
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {
        error "ngspice error in $path: $line"
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Write one run's log of each deck of one type for each corner
#
# The array's worst is eight slices in the slice's worst state, which the
# hand cover holds for a worst state of 000 or 111. scale is a dict of
# figure (array_max_na for the array) and factor on the second source.
proc iddq_tests::logs {name corners nanoamps {scale {}} {type dmla}} {
    variable folder
    set top [file join $folder $name]
    foreach corner $corners {
        set lines {}
        set worst 0.0
        for {set state 0} {$state < 8} {incr state} {
            set figure state_[iddq::state_name $state]_na
            set value [lindex $nanoamps $state]
            if {[dict exists $scale $figure]} {
                set value [expr {$value * [dict get $scale $figure]}]
            }
            set worst [expr {max($worst, $value)}]
            lappend lines "$figure = $value"
        }
        set array [expr {8 * $worst}]
        if {[dict exists $scale max_na]} {
            set worst [expr {$worst * [dict get $scale max_na]}]
        }
        if {[dict exists $scale array_max_na]} {
            set array [expr {$array * [dict get $scale array_max_na]}]
        }
        lappend lines "max_na = $worst" "worst_state = 0"
        write [file join $name iddq_$type $corner run.log] "[join $lines \n]\n"
        write [file join $name iddq_add8_$type $corner run.log] "max_na = $array\nworst_vector = 1\n"
    }
    return $top
}

# Write a Liberty file with a leakage in pW per state of each slice
#
# The Type B slice leaks what powers_b gives, by default the Type A powers
# in reverse, so that a swap of the two slices is seen. An empty powers_b
# leaves the Type B slice out.
proc iddq_tests::liberty {name corner powers {powers_b default}} {
    if {$powers_b eq "default"} {
        set powers_b [lreverse $powers]
    }
    set lines [list "library (iddq_probe) \{" "  leakage_power_unit : \"1pW\";"]
    foreach cell {icc_fa_dmla icc_fa_dmlb} list [list $powers $powers_b] {
        if {[llength $list] == 0} {
            continue
        }
        lappend lines "  cell ($cell) \{"
        set state 0
        foreach power $list {
            set when {}
            foreach input {A B CI} bit [split [iddq::state_name $state] ""] {
                lappend when [expr {$bit ? $input : "!$input"}]
            }
            lappend lines "    leakage_power () \{" "      value : $power;" "      when : \"[join $when &]\";" "    \}"
            incr state
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    file dirname [write [file join $name iccarry_$corner.lib] "[join $lines \n]\n"]
}

# Write the hand cover as a vector file
proc iddq_tests::hand_vectors {} {
    variable folder
    variable hand_cover
    set path [file join $folder hand_vectors.txt]
    iddq::write_vectors $hand_cover $path
    return $path
}

# Run the check on written logs and Liberty at tt
#
# Both types' logs agree with their Liberty but for scale, which applies to
# the type given.
proc iddq_tests::failures {name powers {scale {}} {type dmla}} {
    set scales [dict create dmla {} dmlb {}]
    dict set scales $type $scale
    foreach {kind list} [list dmla $powers dmlb [lreverse $powers]] {
        set nanoamps [lmap power $list {expr {$power / 1.2 * 1e-3}}]
        set top [logs $name tt $nanoamps [dict get $scales $kind] $kind]
    }
    lindex [iddq_check::run $top [liberty $name tt $powers] [hand_vectors] tt 1.2] 0
}

namespace eval iddq_tests {

    # Rebuild the committed vectors from the seed
    test iddq.vectors.rebuilt {
        set path [file join $folder vectors.txt]
        iddq::write_vectors [iddq::draw_vectors] $path
        check_equal [read_file $path] [read_file [file join $cases iddq_vectors.txt]]
    } ok

    test iddq.vectors.every_slice_state {
        iddq::check_coverage [iddq::read_vectors [file join $cases iddq_vectors.txt]]
    } ok

    # Fail the committed list without the draw that completed it
    test iddq.vectors.last_dropped {
        set vectors [iddq::read_vectors [file join $cases iddq_vectors.txt]]
        iddq::check_coverage [lrange $vectors 0 end-1]
    } error "iddq: * slice states never reached, the first slice * in state A B CI = *"

    # Pass the hand cover, and fail it one state short
    test iddq.vectors.hand_cover {
        check_equal [iddq::missing $hand_cover] {}
    } ok

    test iddq.vectors.one_state_short {
        set short [lrange $hand_cover 0 end-1]
        check_equal [iddq::missing $short] [list "0 6"]
        iddq::check_coverage $short
    } error "iddq: 1 slice states never reached, the first slice 0 in state A B CI = 110"

    # Carry each bit's carry out into the next slice
    test iddq.states.propagate {
        check_equal [iddq::slice_states 255 0 1] {5 5 5 5 5 5 5 5}
    } ok

    test iddq.states.generate_once {
        check_equal [iddq::slice_states 1 1 0] {6 1 0 0 0 0 0 0}
    } ok

    # Stop drawing at the limit, one draw short of the committed count
    test iddq.draws.at_limit {
        set count [llength [iddq::read_vectors [file join $cases iddq_vectors.txt]]]
        check_equal [llength [iddq::draw_vectors $count]] $count
    } ok

    test iddq.draws.past_limit {
        set count [llength [iddq::read_vectors [file join $cases iddq_vectors.txt]]]
        iddq::draw_vectors [expr {$count - 1}]
    } error "iddq: * draws from seed 20261224 leave * slice states unreached"

    # Refuse broken vector files
    test iddq.read.garbled {
        iddq::read_vectors [write garbled.txt "0 3a 00 1\n1 3g 00 1\n"]
    } error "iddq: * line 2 does not parse: 1 3g 00 1"

    test iddq.read.carry_of_two {
        iddq::read_vectors [write carry.txt "0 3a 00 2\n"]
    } error "iddq: * line 1 does not parse: *"

    test iddq.read.index_gap {
        iddq::read_vectors [write gap.txt "0 3a 00 1\n2 00 01 0\n"]
    } error "iddq: * has index 2 where 1 is due"

    test iddq.read.missing {
        iddq::read_vectors [file join $folder none.txt]
    } error "iddq: no vector file *"

    test iddq.read.empty {
        iddq::read_vectors [write empty.txt "# nothing\n"]
    } error "iddq: * holds no vector"

    # Take one operating point per state, with every high input in the draw
    test iddq.deck.slice_points {
        set path [file join $folder slice.sp]
        iddq::write_slice_deck icc_fa_dmla $path
        set lines [split [read_file $path] \n]
        check_equal [llength [lsearch -all -exact $lines op]] 8
        check_true {[lsearch -exact $lines "let draw = -(i(VDD) + i(VKA) + i(VKSA) + i(VA) + i(VCI))"] >= 0} \
            "no draw of state 101 with VA and VCI"
        check_true {[string match "\\* *" [lindex $lines 0]]} "no title line"
    } ok

    test iddq.deck.array_points {
        set vectors [iddq::read_vectors [file join $cases iddq_vectors.txt]]
        set path [file join $folder array.sp]
        iddq::write_array_deck icc_add8_dmla $vectors $path
        set lines [split [read_file $path] \n]
        check_equal [llength [lsearch -all -exact $lines op]] [llength $vectors]
        check_equal [llength [lsearch -all -glob $lines "alter V* dc = *"]] [expr {17 * [llength $vectors]}]
    } ok

    # Run the slice deck on resistors: one pulls every input towards VDD,
    # so state 000 draws most, the other pulls them to VSS, so 111 does.
    # KA or KSA leaks 0.12 nA to VSS in both.
    test iddq.deck.run_pull_up {
        set path [file join $folder pull.sp]
        iddq::write_slice_deck icc_fa_dmla $path
        set figures [run_deck pull $path [join {
            ".subckt icc_fa_dmla A B CI S CO KA KSA VDD VSS"
            "R1 VDD A 1g" "R2 VDD B 2g" "R3 VDD CI 4g" "R4 KA VSS 10g" ".ends"} \n]]
        for {set state 0} {$state < 8} {incr state} {
            set expected [expr {0.12 + 1.2 * !($state & 4) + 0.6 * !($state & 2) + 0.3 * !($state & 1)}]
            check_near [dict get $figures state_[iddq::state_name $state]_na] $expected 1e-4
        }
        check_near [dict get $figures max_na] 2.22 1e-4
        check_near [dict get $figures worst_state] 0 1e-9
    } ok

    test iddq.deck.run_pull_down {
        set path [file join $folder sink.sp]
        iddq::write_slice_deck icc_fa_dmla $path
        set figures [run_deck sink $path [join {
            ".subckt icc_fa_dmla A B CI S CO KA KSA VDD VSS"
            "R1 A VSS 1g" "R2 B VSS 2g" "R3 CI VSS 4g" "R4 KSA VSS 10g" ".ends"} \n]]
        check_near [dict get $figures state_101_na] [expr {0.12 + 1.2 + 0.3}] 1e-4
        check_near [dict get $figures max_na] 2.22 1e-4
        check_near [dict get $figures worst_state] 7 1e-9
    } ok

    # Run the array deck on resistors with the worst vector first and last
    foreach {order vectors worst} {
        first {{A 1 B 128 CI 1} {A 0 B 0 CI 0}} 0
        last {{A 0 B 0 CI 0} {A 1 B 128 CI 1}} 1
    } {
        test iddq.deck.run_array_worst_$order {
            set path [file join $folder array_$order.sp]
            iddq::write_array_deck icc_add8_dmla $vectors $path
            set figures [run_deck array_$order $path [join {
                ".subckt icc_add8_dmla A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7"
                "+ CI S0 S1 S2 S3 S4 S5 S6 S7 CO KA KSA VDD VSS"
                "R1 A0 VSS 1g" "R2 B7 VSS 2g" "R3 CI VSS 4g" "R4 VDD VSS 10g" ".ends"} \n]]
            check_near [dict get $figures max_na] 2.22 1e-4
            check_near [dict get $figures worst_vector] $worst 1e-9
        } ok
    }

    # Read leakage conditions
    test iddq_check.when.mixed {
        check_equal [iddq_check::when_state "!A&B&CI"] 3
    } ok

    test iddq_check.when.short {
        iddq_check::when_state "A&B"
    } error "iddq_check: leakage condition 'A&B' does not name A, B and CI once each"

    test iddq_check.when.twice {
        iddq_check::when_state "A&!A&CI"
    } error "iddq_check: leakage condition 'A&!A&CI' does not name *"

    # Turn the Liberty's pW into nA at the corner's supply
    test iddq_check.leakage.units {
        set library [libread::read [liberty units ss {108 216 324 432 540 648 756 864}]/iccarry_ss.lib]
        check_near [dict get [iddq_check::leakage_na $library icc_fa_dmla 1.08] 3] 0.4 1e-9
    } ok

    test iddq_check.leakage.state_missing {
        set library [libread::read [liberty short tt {1 2 3 4 5 6 7}]/iccarry_tt.lib]
        iddq_check::leakage_na $library icc_fa_dmla 1.2
    } error "iddq_check: icc_fa_dmla has leakage for 7 of its 8 states"

    # Pass figures equal to the Liberty, with its worst state first or last
    test iddq_check.equal.worst_last {
        check_equal [failures rising {100 200 300 400 500 600 700 800}] 0
    } ok

    test iddq_check.equal.worst_first {
        check_equal [failures falling {800 700 600 500 400 300 200 100}] 0
    } ok

    # Hold each state and the worst at 5% on both sides
    test iddq_check.state.past_above {
        check_equal [failures past_above {100 200 300 400 500 600 700 800} {state_011_na 1.051}] 1
    } ok

    test iddq_check.state.within_above {
        check_equal [failures within_above {100 200 300 400 500 600 700 800} {state_011_na 1.049}] 0
    } ok

    test iddq_check.state.within_below {
        check_equal [failures within_below {100 200 300 400 500 600 700 800} {state_000_na 0.951}] 0
    } ok

    test iddq_check.state.past_below {
        check_equal [failures past_below {100 200 300 400 500 600 700 800} {state_000_na 0.949}] 1
    } ok

    test iddq_check.max.factor_two {
        check_equal [failures max_double {100 200 300 400 500 600 700 800} {max_na 2.0}] 1
    } ok

    # Hold the array's worst at 5% against the worst sum over its slices
    test iddq_check.array.past_above {
        check_equal [failures array_above {800 700 600 500 400 300 200 100} {array_max_na 1.051}] 1
    } ok

    test iddq_check.array.within_above {
        check_equal [failures array_within_above {800 700 600 500 400 300 200 100} {array_max_na 1.049}] 0
    } ok

    test iddq_check.array.within_below {
        check_equal [failures array_within_below {100 200 300 400 500 600 700 800} {array_max_na 0.951}] 0
    } ok

    test iddq_check.array.past_below {
        check_equal [failures array_below {100 200 300 400 500 600 700 800} {array_max_na 0.949}] 1
    } ok

    # Find the array's worst vector by hand in both orders
    test iddq_check.array.worst_last {
        set leakage [dict create 0 1.0 1 1.0 2 1.0 3 1.0 4 1.0 5 1.0 6 2.0 7 1.0]
        check_equal [iddq_check::array_prediction $leakage {{A 0 B 0 CI 0} {A 1 B 1 CI 0}}] {9.0 1}
    } ok

    test iddq_check.array.worst_first {
        set leakage [dict create 0 1.0 1 1.0 2 1.0 3 1.0 4 1.0 5 1.0 6 2.0 7 1.0]
        check_equal [iddq_check::array_prediction $leakage {{A 1 B 1 CI 0} {A 0 B 0 CI 0}}] {9.0 0}
    } ok

    # Catch a deck whose states run in the wrong order; only the worst agrees
    test iddq_check.states_reversed {
        set powers {100 200 300 400 500 600 700 800}
        set nanoamps [lmap power [lreverse $powers] {expr {$power / 1.2 * 1e-3}}]
        set top [logs reversed tt $nanoamps]
        logs reversed tt $nanoamps {} dmlb
        check_equal [lindex [iddq_check::run $top [liberty reversed tt $powers] [hand_vectors] tt 1.2] 0] 8
    } ok

    # Refuse missing and garbled logs
    test iddq_check.log.missing {
        iddq_check::read_log [file join $folder none.log] max_na
    } error "iddq_check: no bench log *"

    test iddq_check.log.garbled {
        iddq_check::read_log [write garbled.log "state_000_na = 0.2x\n"] [iddq_check::slice_figures]
    } error "iddq_check: * gives state_000_na as '0.2x', which is not a number"

    test iddq_check.log.figure_missing {
        iddq_check::read_log [write partial.log "state_000_na = 0.2\nmax_na = 0.2\n"] [iddq_check::slice_figures]
    } error "iddq_check: * has no state_001_na"
}

namespace eval iddq_tests {

    # Tie the Type B clocks low and leave them out of the draw
    test iddq.dmlb.deck.slice_points {
        set path [file join $folder slice_dmlb.sp]
        iddq::write_slice_deck icc_fa_dmlb $path
        set lines [split [read_file $path] \n]
        check_equal [llength [lsearch -all -exact $lines op]] 8
        check_true {[lsearch -exact $lines "VKB KB 0 0"] >= 0 && [lsearch -exact $lines "VKSB KSB 0 0"] >= 0} "clocks not tied low"
        check_true {[lsearch -exact $lines "* Supply, clocks tied low for static mode"] >= 0} "no clock comment"
        check_true {[lsearch -exact $lines "let draw = -(i(VDD) + i(VA) + i(VCI))"] >= 0} "no draw of state 101 without the clocks"
        check_true {[lsearch -exact $lines "Xdut A B CI S CO KB KSB VDD VSS icc_fa_dmlb"] >= 0} "no Type B slice"
    } ok

    test iddq.dmlb.deck.array_points {
        set vectors [iddq::read_vectors [file join $cases iddq_vectors.txt]]
        set path [file join $folder array_dmlb.sp]
        iddq::write_array_deck icc_add8_dmlb $vectors $path
        set lines [split [read_file $path] \n]
        check_equal [llength [lsearch -all -exact $lines op]] [llength $vectors]
        check_equal [llength [lsearch -all -glob $lines "*i(VK*"]] 0
        check_true {[lsearch -exact $lines "VKB KB 0 0"] >= 0} "KB not tied low"
    } ok

    test iddq.dmlb.unknown_cell {
        iddq::write_slice_deck icc_fa_dmlc [file join $folder slice_dmlc.sp]
    } error "iddq: no clocks known for icc_fa_dmlc"

    # Write the Type B decks beside Type A's from the same vectors
    test iddq.dmlb.build {
        set path [file join $folder build]
        iddq::build $path
        check_equal [lsort [glob -tails -directory $path *]] \
            {iddq_add8_dmla.sp iddq_add8_dmlb.sp iddq_dmla.sp iddq_dmlb.sp iddq_vectors.txt}
        check_equal [read_file [file join $path iddq_dmla.sp]] [read_file [file join $harness::root benches iddq_dmla.sp]]
        check_equal [read_file [file join $path iddq_add8_dmla.sp]] [read_file [file join $harness::root benches iddq_add8_dmla.sp]]
    } ok

    # Run the Type B slice deck on resistors: KB leaks 0.12 nA from VDD into
    # its 0 V source, which the supply delivers and the draw counts once.
    # A counted clock source would cancel it.
    test iddq.dmlb.deck.run_clock_leak {
        set path [file join $folder sink_dmlb.sp]
        iddq::write_slice_deck icc_fa_dmlb $path
        set figures [run_deck sink_dmlb $path [join {
            ".subckt icc_fa_dmlb A B CI S CO KB KSB VDD VSS"
            "R1 A VSS 1g" "R2 B VSS 2g" "R3 CI VSS 4g" "R4 VDD KB 10g" ".ends"} \n]]
        check_near [dict get $figures state_000_na] 0.12 1e-4
        check_near [dict get $figures state_101_na] [expr {0.12 + 1.2 + 0.3}] 1e-4
        check_near [dict get $figures max_na] 2.22 1e-4
        check_near [dict get $figures worst_state] 7 1e-9
    } ok

    # Run the Type B array deck on resistors with the worst vector first and last
    foreach {order vectors worst} {
        first {{A 1 B 128 CI 1} {A 0 B 0 CI 0}} 0
        last {{A 0 B 0 CI 0} {A 1 B 128 CI 1}} 1
    } {
        test iddq.dmlb.deck.run_array_worst_$order {
            set path [file join $folder array_dmlb_$order.sp]
            iddq::write_array_deck icc_add8_dmlb $vectors $path
            set figures [run_deck array_dmlb_$order $path [join {
                ".subckt icc_add8_dmlb A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7"
                "+ CI S0 S1 S2 S3 S4 S5 S6 S7 CO KB KSB VDD VSS"
                "R1 A0 VSS 1g" "R2 B7 VSS 2g" "R3 CI VSS 4g" "R4 VDD VSS 10g" ".ends"} \n]]
            check_near [dict get $figures max_na] 2.22 1e-4
            check_near [dict get $figures worst_vector] $worst 1e-9
        } ok
    }

    # Hold the Type B slice and array to the Type B Liberty on both sides
    foreach {label scale count} {
        state_past_above {state_110_na 1.051} 1 state_within_above {state_110_na 1.049} 0
        state_within_below {state_001_na 0.951} 0 state_past_below {state_001_na 0.949} 1
        max_double {max_na 2.0} 1
        array_past_above {array_max_na 1.051} 1 array_within_below {array_max_na 0.951} 0
        array_past_below {array_max_na 0.949} 1
    } {
        test iddq_check.dmlb.$label {
            check_equal [failures dmlb_$label {100 200 300 400 500 600 700 800} $scale dmlb] $count
        } ok
    }

    # Catch each type held against the other's leakage
    test iddq_check.dmlb.types_swapped {
        set powers {100 200 300 400 500 600 700 800}
        foreach {type list} [list dmla [lreverse $powers] dmlb $powers] {
            set top [logs swapped tt [lmap power $list {expr {$power / 1.2 * 1e-3}}] {} $type]
        }
        check_equal [lindex [iddq_check::run $top [liberty swapped tt $powers] [hand_vectors] tt 1.2] 0] 16
    } ok

    test iddq_check.dmlb.no_slice {
        set powers {100 200 300 400 500 600 700 800}
        set top [logs no_slice tt [lmap power $powers {expr {$power / 1.2 * 1e-3}}]]
        iddq_check::run $top [liberty no_slice tt $powers {}] [hand_vectors] tt 1.2
    } error "iddq_check: the Liberty holds 0 cells named icc_fa_dmlb"

    test iddq_check.dmlb.missing_log {
        set powers {100 200 300 400 500 600 700 800}
        set top [logs dmla_only tt [lmap power $powers {expr {$power / 1.2 * 1e-3}}]]
        iddq_check::run $top [liberty dmla_only tt $powers] [hand_vectors] tt 1.2
    } error "iddq_check: no bench log *iddq_dmlb*"

    test iddq_check.dmlb.garbled_log {
        set powers {100 200 300 400 500 600 700 800}
        set top [file join $folder garbled_b]
        foreach {type list} [list dmla $powers dmlb [lreverse $powers]] {
            logs garbled_b tt [lmap power $list {expr {$power / 1.2 * 1e-3}}] {} $type
        }
        write [file join garbled_b iddq_add8_dmlb tt run.log] "max_na = 5.3e\nworst_vector = 1\n"
        iddq_check::run $top [liberty garbled_b tt $powers] [hand_vectors] tt 1.2
    } error "iddq_check: * gives max_na as '5.3e', which is not a number"
}
