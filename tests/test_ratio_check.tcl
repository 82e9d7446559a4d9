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
