# Testbench logic tests

namespace eval bench_tests {
    variable deck [file join $harness::root benches flip2.sp]
    variable ports {A0 B0 CI0 SN0 A1 B1 CI1 SN1 CON VDD VSS}

    # Give the expected levels of the stand-in
    variable sum0 {V(VDD) * (V(ones0) == 0 || V(ones0) == 2)}
    variable sum1 {V(VDD) * (V(ones1) == 0 || V(ones1) == 2)}
    variable carry {V(VDD) * (V(ones0) < 2)}

    # Pick the scratch base
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
}

# Run the deck on a stand-in and return its errors and worst offset
#
# Options are sum0, sum1 and carry (B-source expressions for SN0, SN1 and
# CON), ports (the stand-in's port list) and drop (a glob for deck lines to
# remove).
proc bench_tests::run {name args} {
    variable deck
    variable ports
    variable sum0
    variable sum1
    variable carry
    variable base
    set options [dict merge [dict create sum0 $sum0 sum1 $sum1 carry $carry ports $ports drop {}] $args]

    # Make the case folder
    set folder [file join $base iccarry-bench-tests-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    harness::cleanup [list file delete -force $folder]

    # Build the stand-in
    set ones {(V(A%1$s) > V(VDD)/2) + (V(B%1$s) > V(VDD)/2) + (V(CI%1$s) > V(VDD)/2)}
    set standin [list \
        ".subckt icc_flip2_mirror [dict get $options ports]" \
        "Bones0 ones0 0 V = [format $ones 0]" \
        "Bones1 ones1 0 V = [format $ones 1]" \
        "Bstate state 0 V = (V(A0) > V(VDD)/2) + 2 * (V(B0) > V(VDD)/2) + 4 * (V(CI0) > V(VDD)/2)" \
        "Bsum0 SN0 0 V = [dict get $options sum0]" \
        "Bsum1 SN1 0 V = [dict get $options sum1]" \
        "Bcarry CON 0 V = [dict get $options carry]" \
        ".ends"]

    # Copy the deck
    # The parameter goes below the title, because ngspice reads the first line
    # of a deck as its title whatever it holds.
    set handle [open $deck r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set text [list [lindex $lines 0] ".param vdd=1.2"]
    set dropped 0
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ".end"} {
            continue
        }
        if {[dict get $options drop] ne "" && [string match [dict get $options drop] $line]} {
            incr dropped
            continue
        }
        lappend text $line
    }
    if {[dict get $options drop] ne "" && $dropped == 0} {
        error "$name: no deck line matches '[dict get $options drop]'"
    }
    lappend text {*}$standin .end
    set path [file join $folder flip2.sp]
    set handle [open $path w]
    puts $handle [join $text \n]
    close $handle

    # Run ngspice
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b flip2.sp 2>@1} log details]
    cd $here
    set status {}
    if {$failed} {
        set status [dict get $details -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "$name: ngspice does not run: $log"
        }
    }

    # Fail on any ngspice error or a non-zero exit
    if {[regexp -nocase -line {^\s*error\M.*$} $log line]} {
        error "$name: ngspice error: [string trim $line]"
    }
    if {$failed} {
        error "$name: ngspice exits with status [lindex $status 2]"
    }

    # Read the figures
    set figures [dict create]
    foreach {key label} {errors errors worst worst_offset_v} {
        if {![regexp -line "^\\s*$label = (\\S+)\\s*$" $log - value]} {
            error "$name: no '$label' line in the log"
        }
        if {![string is double -strict $value]} {
            error "$name: $label is not a number: '$value'"
        }
        dict set figures $key $value
    }
    return $figures
}

namespace eval bench_tests {

    # Pass a correct stand-in
    test flip2.correct {
        check_equal [dict get [run correct] errors] 0
    } ok

    # Hold the limit at 10% of VDD in state 5
    test flip2.sn1_past_limit {
        check_equal [dict get [run sn1_past sum1 "$sum1 + 0.121 * (V(state) == 5)"] errors] 1
    } ok

    test flip2.sn1_within_limit {
        check_equal [dict get [run sn1_within sum1 "$sum1 + 0.119 * (V(state) == 5)"] errors] 0
    } ok

    test flip2.con_past_limit {
        check_equal [dict get [run con_past carry "$carry - 0.121 * (V(state) == 5)"] errors] 1
    } ok

    # Count every state of an inverted output
    test flip2.sums_inverted {
        check_equal [dict get [run sums_inverted sum0 "V(VDD) - $sum0" sum1 "V(VDD) - $sum1"] errors] 16
    } ok

    test flip2.carry_inverted {
        check_equal [dict get [run carry_inverted carry "V(VDD) - $carry"] errors] 8
    } ok

    # Keep the larger offset in either order
    test flip2.worst.sn1_larger {
        set figures [run worst_sn1 sum0 "$sum0 + 0.05" sum1 "$sum1 + 0.08"]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures worst] 0.08 1e-6
    } ok

    test flip2.worst.sn0_larger {
        set figures [run worst_sn0 sum0 "$sum0 + 0.08" sum1 "$sum1 + 0.05"]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures worst] 0.08 1e-6
    } ok

    # Fail runs that cannot give a count
    test flip2.wrong_port_count {
        run wrong_ports ports [lrange $ports 0 end-1]
    } error "wrong_ports: ngspice error: *"

    test flip2.no_errors_line {
        run no_errors_line drop {*echo "errors = *}
    } error "no_errors_line: no 'errors' line in the log"
}
