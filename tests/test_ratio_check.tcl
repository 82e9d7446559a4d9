# Stack ratio check tests

source [file join $harness::root sizing stack.tcl]

namespace eval ratio_tests {
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base iccarry-ratio-tests-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    harness::cleanup [list file delete -force $scratch]
}

proc ratio_tests::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Verdicts

test ratio/just_inside {
    check_equal [stack::verdict 0.1499 0.15 0] ok
    check_equal [stack::verdict -0.1499 0.15 0] ok
} ok

test ratio/just_past {
    check_equal [stack::verdict 0.1501 0.15 0] FAILED
    check_equal [stack::verdict -0.1501 0.15 0] FAILED
} ok

test ratio/factor_of_two {
    # A ratio twice the direct one differs by +100%, half of it by -50%
    check_equal [stack::verdict 1.0 0.15 0] FAILED
    check_equal [stack::verdict -0.5 0.15 0] FAILED
} ok

test ratio/listed_miss {
    check_equal [stack::verdict 0.27 0.15 1] {listed miss}
} ok

test ratio/listed_but_agrees {
    check_equal [stack::verdict 0.05 0.15 1] {FAILED, listed as a miss but agrees}
} ok

test ratio/garbled_difference {
    stack::verdict nan% 0.15 0
} error {ratio check: difference 'nan%' is not a number}

# Listed misses

test ratio/misses_from_pending {
    set path [ratio_tests::write pending "# rows\nstudy:sizing/ratio:nmos/stack2_nt  reason\nstudy:sizing/other  reason\n  study:sizing/ratio:pmos/stack3_nt indented, not a row\n"]
    check_equal [stack::listed_misses $path] {nmos/stack2_nt}
} ok

test ratio/misses_file_missing {
    stack::listed_misses [file join $ratio_tests::scratch none]
} error {ratio check: cannot read*}

# Reader of the fitted ratios
#
# Each case stops the check before any simulation, so the script runs on a
# scratch folder with only a ratios.csv in it.

proc ratio_tests::run_check {name text} {
    variable scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    if {$text ne ""} {
        set handle [open [file join $folder ratios.csv] w]
        puts -nonewline $handle $text
        close $handle
    }
    set script [file join $harness::root sizing ratio_check.tcl]
    if {![catch {exec tclsh $script $folder 2>@1} output]} {
        error "the check passed on $name"
    }
    return $output
}

namespace eval ratio_tests {
    variable header "device,depth,supply_v,supply,ratio\n"
    variable good_row "nmos,2,1.20,1p2,1.874700\n"
}

test ratio/reader_missing_file {
    error [ratio_tests::run_check missing ""]
} error {*no fitted ratios at*}

test ratio/reader_wrong_header {
    error [ratio_tests::run_check header "device,ratio\n$ratio_tests::good_row"]
} error {*has header 'device,ratio'*}

test ratio/reader_garbled_line {
    error [ratio_tests::run_check garbled "$ratio_tests::header[string map {1.874700 1.87x} $ratio_tests::good_row]"]
} error {*garbled line 'nmos,2,1.20,1p2,1.87x'*}

test ratio/reader_short {
    error [ratio_tests::run_check short "$ratio_tests::header[string repeat $ratio_tests::good_row 7]"]
} error {*7 of 8 ratios*}

test ratio/fingers_in_deck {
    set lines [stack::circuit nmos 2 2.8 s rail 3]
    check_true {[string match "*w=2.800000u l=0.13u ng=3*" [lindex $lines 1]]} "no three fingers in '[lindex $lines 1]'"
} ok

test ratio/fingers_not_counted {
    stack::circuit nmos 2 2.8 s rail 0
} error {stack: 0 fingers}
