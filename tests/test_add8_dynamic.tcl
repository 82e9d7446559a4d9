# Dynamic ripple bench tests

source [file join $harness::root benches add8_dynamic_measure.tcl]

namespace eval dynamic_tests {
    variable cases [file join $harness::root tests cases]

    # Pick the scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable folder [file join $base iccarry-dynamic-tests-[pid]]
    file delete -force $folder
    file mkdir $folder
    harness::cleanup [list file delete -force $folder]
    variable edge 20e-12
}

# Write a text file in the scratch folder and return its path
proc dynamic_tests::write {name text} {
    variable folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Give the sum and carries of an 8-bit addition, written apart from the bench
#
# The result holds the eight sums, then the carries into bits 1 to 8.
proc dynamic_tests::add {a b ci} {
    set sums {}
    set carries {}
    set carry $ci
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($a >> $k) & 1}]
        set y [expr {($b >> $k) & 1}]
        lappend sums [expr {$x ^ $y ^ $carry}]
        set carry [expr {($x & $y) | ($x & $carry) | ($y & $carry)}]
        lappend carries $carry
    }
    list $sums $carries
}

# Add a step to a list of time and level points
proc dynamic_tests::step {pointsName t level} {
    variable edge
    upvar 1 $pointsName points
    if {[lindex $points end] == $level} {
        return
    }
    lappend points [expr {$t - $edge / 2}] [lindex $points end] [expr {$t + $edge / 2}] $level
}

# Give the carry index (1 to 8) of an output node, or 0 for a sum
proc dynamic_tests::carry_index {case name} {
    if {[regexp {\.C(\d)$} $name -> k]} {
        return $k
    }
    if {$name eq "${case}_CO"} {
        return 8
    }
    return 0
}

# Make the waveforms of one ideal operand case
#
# In each cycle the clocks cross half the supply 10 ps into the raw source's
# edges, carries and sums fall 50 ps into the precharge, carry k rises 50 ps
# plus k per-bit delays after KA, and each sum rises 100 ps after KSA. The
# supply draws precharge amps while KA is low and evaluate amps while it is
# high. Options change one output of one cycle (offset), keep a carry low
# (stuck), keep a carry that stays high from precharging (unprecharged),
# give one cycle its own per-bit delay (slow_cycle: cycle and delay), make
# one sum later in every cycle (late_sum: bit and extra time), or hold a
# carry high into one cycle and lower it after KA (late_fall: cycle, carry
# and time after KA).
proc dynamic_tests::ideal {case clocking vdd args} {
    variable cases
    variable edge
    set options [dict merge [dict create per_bit 100e-12 precharge 2e-3 evaluate 1e-3 \
        offset {} stuck {} unprecharged {} slow_cycle {} late_sum {} late_fall {} no_gates 0] $args]
    lassign [dict get $options slow_cycle] slow_index slow_delay
    lassign [dict get $options late_sum] late_bit late_extra
    lassign [dict get $options late_fall] fall_index fall_carry fall_after
    set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
    set count [llength $vectors]
    set waves {}

    # Draw the clocks and the supply current from the raw sources
    lassign [dynamic::clock_wave $count 0] times levels
    set ka [list 0 0]
    set supply [list 0 [expr {-[dict get $options precharge]}]]
    foreach t [lrange $times 1 end] level [lrange $levels 1 end] {
        set cross [expr {$t * 1e-9 + $edge / 2}]
        step ka $cross [expr {$level * $vdd}]
        set amps [expr {-[dict get $options [expr {$level ? "evaluate" : "precharge"}]]}]
        lappend supply [expr {$cross - 0.5e-12}] [lindex $supply end] [expr {$cross + 0.5e-12}] $amps
    }
    dict set waves v(${case}_KA) $ka
    dict set waves v(${case}_CI) $ka
    dict set waves i(VDD_$case) $supply
    dict set waves i(VCK_$case) [list 0 -0.5e-3]
    if {[dynamic::gated $case] && ![dict get $options no_gates]} {
        dict set waves i(VGT_$case) [list 0 -0.25e-3]
    }
    if {$clocking eq "delayed"} {
        lassign [dynamic::clock_wave $count $dynamic::sum_delay_ns] times levels
        set ksa [list 0 0]
        foreach t [lrange $times 1 end] level [lrange $levels 1 end] {
            step ksa [expr {$t * 1e-9 + $edge / 2}] [expr {$level * $vdd}]
        }
        dict set waves v(${case}_KSA) $ksa
    }

    # Precharge and evaluate every output in each cycle
    set names [concat [lmap k {1 2 3 4 5 6 7} {string cat x$case.C $k}] [lmap name [add8::output_ports dmla] {string cat ${case}_ $name}]]
    set outputs [dict create]
    foreach name $names {
        dict set outputs $name [list 0 0]
    }
    lassign [dict get $options offset] offset_cycle offset_name offset_volts
    set index 0
    foreach vector $vectors {
        lassign [add [dict get $vector A] [dict get $vector B] [dict get $vector CI]] sums carries
        set start [expr {[dynamic::start_ns $index] * 1e-9}]
        set rise_ka [expr {[dynamic::evaluate_start_ns $index] * 1e-9 + $edge / 2}]
        set rise_ksa [expr {$clocking eq "delayed" ? $rise_ka + $dynamic::sum_delay_ns * 1e-9 : $rise_ka}]
        foreach name $names {
            set points [dict get $outputs $name]
            set k [carry_index $case $name]
            set per_bit [expr {$index eq $slow_index ? $slow_delay : [dict get $options per_bit]}]
            if {$k} {
                set level [expr {$k == [dict get $options stuck] ? 0 : [lindex $carries [expr {$k - 1}]]}]
                set at [expr {$rise_ka + 50e-12 + $k * $per_bit}]
            } else {
                regexp {S(\d)$} $name -> bit
                set level [lindex $sums $bit]
                set at [expr {$rise_ksa + 100e-12 + ($bit eq $late_bit ? $late_extra : 0)}]
            }
            if {$k && $index eq $fall_index && $k == $fall_carry} {
                step points [expr {$start + 10e-12}] $vdd
                step points [expr {$rise_ka + $fall_after}] 0
                dict set outputs $name $points
                continue
            }
            if {!($k && $k == [dict get $options unprecharged] && $level)} {
                step points [expr {$start + 50e-12}] 0
            }
            set volts [expr {$level * $vdd}]
            if {$index == $offset_cycle && $name eq "${case}_$offset_name"} {
                set volts [expr {$volts + $offset_volts}]
            }
            step points $at $volts
            dict set outputs $name $points
        }
        incr index
    }

    # Settle every output 0.1 ns into each exit vector
    set j 0
    foreach index [dynamic::exit_indices $vectors] {
        set vector [lindex $vectors $index]
        lassign [add [dict get $vector A] [dict get $vector B] [dict get $vector CI]] sums carries
        set at [expr {[dynamic::exit_start_ns $count $j] * 1e-9 + 0.1e-9}]
        if {$j == 0} {
            set at [expr {[dynamic::leave_ns $count] * 1e-9 + 0.1e-9}]
        }
        foreach name $names {
            set points [dict get $outputs $name]
            set k [carry_index $case $name]
            if {$k} {
                step points $at [expr {[lindex $carries [expr {$k - 1}]] * $vdd}]
            } else {
                regexp {S(\d)$} $name -> bit
                step points $at [expr {[lindex $sums $bit] * $vdd}]
            }
            dict set outputs $name $points
        }
        incr j
    }
    dict for {name points} $outputs {
        dict set waves v($name) $points
    }
    return $waves
}

# Build wrdata text from the waves of several cases
proc dynamic_tests::wrdata {waves} {
    set times {}
    dict for {name points} $waves {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set vectors [add8::read_vectors [file join $dynamic_tests::cases add8_vectors.txt]]
    lappend times [expr {[dynamic::stop_ns $vectors] * 1e-9}]
    set times [lsort -real -unique $times]
    set lines [list "time [join [dict keys $waves] { }]"]
    foreach t $times {
        set row [list [format %.12e $t]]
        dict for {name points} $waves {
            lappend row [format %.9e [pwl_at $points $t]]
        }
        lappend lines [join $row " "]
    }
    return "[join $lines \n]\n"
}

proc dynamic_tests::pwl_at {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} {
        return $previous_v
    }
    foreach {pt pv} [lrange $points 2 end] {
        if {$t <= $pt} {
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

# Measure the ideal waveforms of one case
proc dynamic_tests::measure {name case clocking args} {
    set vectors [add8::read_vectors [file join $dynamic_tests::cases add8_vectors.txt]]
    set expected [add8::read_expected [file join $dynamic_tests::cases add8_expected_dmla.txt] [llength $vectors]]
    set path [write $name.data [wrdata [ideal $case $clocking 1.2 {*}$args]]]
    dynamic::case_figures [measure::read_data $path] $case $clocking $vectors $expected 1.2
}

namespace eval dynamic_tests {

    # Time the cycles and the exit
    test dynamic.timing.cycle {
        check_near [dynamic::period_ns] 4.0 1e-12
        check_near [dynamic::evaluate_start_ns 2] 10.0 1e-12
        check_near [dynamic::sample_ns 0] 4.98 1e-12
        check_near [dynamic::leave_ns 49] 199.0 1e-12
        check_near [dynamic::exit_start_ns 49 0] 197.0 1e-12
        check_near [dynamic::exit_start_ns 49 1] 205.0 1e-12
        check_near [dynamic::exit_sample_ns 49 0] 204.98 1e-12
    } ok

    test dynamic.timing.clock_rises_late {
        lassign [dynamic::clock_wave 3 2.0] times levels
        check_equal $levels {0 1 0 1 0 1 0 1}
        check_equal $times {0 4.0 5.0 8.0 9.0 12.0 13.0 15.0}
    } ok

    test dynamic.exit.indices {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        check_equal [dynamic::exit_indices $vectors] {3 4 5 6 7 8 9 10 11 12}
    } ok

    test dynamic.exit.no_ripple {
        set vectors [list [dict create kind start A 0 B 0 CI 0] [dict create kind random A 1 B 2 CI 0]]
        dynamic::exit_indices $vectors
    } error "dynamic: no setup vector to leave dynamic mode with"

    # Write the decks and check the held array takes the raw operands
    test dynamic.deck.instances {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        set path [file join $folder tied.sp]
        dynamic::write_deck add8_dynamic_tied [dict get $dynamic::decks add8_dynamic_tied] $vectors $path
        set text [read [set handle [open $path r]]]
        close $handle
        check_true {[regexp -line {^Xheld RA0 RA1 .* held_KA held_KA VDD_held VSS icc_add8_dmla$} $text]} "held array not on raw operands and tied KSA"
        check_true {[regexp -line {^XGconditioned_A3 conditioned_A3 RA3 conditioned_KA VGT_conditioned VSS sg13g2_and2_1$} $text]} "no gate on A3 on the gate supply"
        check_true {[regexp -line {^VGT_conditioned VGT_conditioned 0 \{vdd\}$} $text]} "no gate supply for the conditioned case"
        check_true {![regexp {VGT_held} $text]} "a gate supply for the held case"
        check_true {[regexp {i\(VGT_conditioned\)} $text]} "the gate supply is not written out"
        check_equal [regexp -all -line {^X(conditioned|held) } $text] 2
    } ok

    # Measure an ideal conditioned array by hand
    #
    # KA crosses 10 ps into each cycle and rises 1.01 ns into it, and KSA 2 ns
    # later. The full ripple reaches bit 8 at 50 ps plus 8 x 100 ps after KA,
    # so KSA comes 1150 ps after it. The supply draws 2 mA for the 1 ns
    # precharge and 1 mA for the other 3 ns of a cycle, 1.2 x (2 + 3) pJ,
    # and the precharge window from the cycle's start to KA holds 10 ps of the
    # evaluation current too, 1.2 x (2 + 0.01) pJ.
    test dynamic.measure.conditioned_by_hand {
        set figures [measure ideal conditioned delayed]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures rise_ps_per_bit] 100.0 0.01
        check_near [dict get $figures ka_to_carry_ps] 850.0 0.01
        check_near [dict get $figures sum_margin_ps] 1150.0 0.01
        check_near [dict get $figures ka_to_sum_ps] 2100.0 0.01
        check_near [dict get $figures energy_fj_per_add] [expr {1.2 * (2.0 + 3.0) * 1000}] 0.5
        check_near [dict get $figures clock_fj_per_add] [expr {1.2 * 0.5 * 4 * 1000}] 0.5
        check_near [dict get $figures gate_fj_per_add] [expr {1.2 * 0.25 * 4 * 1000}] 0.5
        check_near [dict get $figures total_fj_per_add] [expr {1.2 * (2.0 + 3.0 + 0.5 * 4 + 0.25 * 4) * 1000}] 0.5
        check_near [dict get $figures precharge_fj_per_add] [expr {1.2 * (2.0 + 0.01) * 1000}] 0.5
    } ok

    # Held operands have no gates, and a gated case must have its gate supply
    test dynamic.measure.held_has_no_gates {
        set figures [measure nogates held tied]
        check_true {![dict exists $figures gate_fj_per_add]} "the held case has a gate energy"
        check_near [dict get $figures total_fj_per_add] [expr {1.2 * (2.0 + 3.0 + 0.5 * 4) * 1000}] 0.5
    } ok

    test dynamic.measure.gate_supply_missing {
        measure nogatesupply conditioned tied no_gates 1
    } error "*i(VGT_conditioned)*"

    test dynamic.measure.unprecharged_carry {
        set figures [measure unprecharged held delayed unprecharged 3]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures ka_to_carry_ps] 850.0 0.01
    } ok

    test dynamic.measure.unprecharged_conditioned {
        # A conditioned carry that stays high is a failed precharge
        measure unprecharged_conditioned conditioned delayed unprecharged 3
    } error "measure: xconditioned.C3 is at 1.200 V when KA rises in cycle *, not precharged"

    # Cycle 13 adds 0x10 and 0x88 with no carry, so a carry held high through
    # its precharge and lowered 1.5 ns after KA is the last carry to move
    test dynamic.measure.held_carry_falls_late {
        set figures [measure late_fall held delayed late_fall {13 3 1.5e-9}]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures ka_to_carry_ps] 1500.0 0.01
        check_near [dict get $figures sum_margin_ps] 500.0 0.01
    } ok

    # Give one full ripple a slower carry, the first and then the second
    foreach cycle {4 7} {
        test dynamic.measure.slower_ripple_$cycle {
            set figures [measure slow$cycle conditioned delayed slow_cycle [list $cycle 130e-12]]
            check_near [dict get $figures rise_ps_per_bit] 130.0 0.01
            check_near [dict get $figures ka_to_carry_ps] [expr {50 + 8 * 130.0}] 0.01
            check_near [dict get $figures sum_margin_ps] [expr {2000 - 50 - 8 * 130.0}] 0.01
        } ok
    }

    # Make the first and then the last sum the latest
    foreach bit {0 7} {
        test dynamic.measure.late_sum_$bit {
            set figures [measure late$bit conditioned tied late_sum [list $bit 300e-12]]
            check_near [dict get $figures ka_to_sum_ps] 400.0 0.01
        } ok
    }

    # Hold the sum window to its hand figure: from the last carry that rises
    # to KSA at 1 mA, or from KA where no carry rises
    test dynamic.measure.sum_window_by_hand {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        set total 0.0
        foreach index [add8::indices $vectors random] {
            set vector [lindex $vectors $index]
            lassign [add [dict get $vector A] [dict get $vector B] [dict get $vector CI]] sums carries
            set last 0.0
            for {set k 1} {$k <= 8} {incr k} {
                if {[lindex $carries [expr {$k - 1}]]} {
                    set last [expr {50e-12 + $k * 100e-12}]
                }
            }
            set total [expr {$total + 1.2 * 1e-3 * (2e-9 - $last)}]
        }
        set figures [measure window conditioned delayed]
        check_near [dict get $figures sum_contention_fj_per_add] [expr {$total / 40 * 1e15}] 0.5
    } ok

    test dynamic.measure.tied_margin_negative {
        set figures [measure tied conditioned tied]
        check_near [dict get $figures sum_margin_ps] -850.0 0.01
        check_near [dict get $figures ka_to_sum_ps] 100.0 0.01
        check_true {![dict exists $figures sum_contention_fj_per_add]} "tied clocking has a sum window"
    } ok

    test dynamic.measure.wrong_sum {
        set figures [measure wrong conditioned delayed offset {20 S3 0.5}]
        check_equal [dict get $figures errors] 1
    } ok

    test dynamic.measure.sum_just_inside {
        set figures [measure inside conditioned delayed offset {20 S3 0.119}]
        check_equal [dict get $figures errors] 0
    } ok

    test dynamic.measure.sum_just_outside {
        set figures [measure outside conditioned delayed offset {20 S3 0.121}]
        check_equal [dict get $figures errors] 1
    } ok

    test dynamic.measure.stuck_carry {
        measure stuck conditioned delayed stuck 4
    } error "measure: conditioned cycle 4 is a full ripple, but not every carry rose after KA"

    # Take the contention over the conditioned case's precharge
    test dynamic.run.contention {
        set waves [dict merge [ideal conditioned tied 1.2] [ideal held tied 1.2 precharge 3e-3]]
        set path [write contention.data [wrdata $waves]]
        set figures [dynamic::run add8_dynamic_tied $path 1.2]
        check_near [dict get $figures contention_fj_per_add_held] [expr {1.2 * 1.0 * 1000}] 0.5
        check_true {![dict exists $figures contention_fj_per_add_conditioned]} "the conditioned case has a contention"
    } ok

    test dynamic.run.missing_case {
        set path [write onecase.data [wrdata [ideal conditioned tied 1.2]]]
        dynamic::run add8_dynamic_tied $path 1.2
    } error "measure: the waveforms hold no v(held_*)"

    test dynamic.run.unknown_deck {
        dynamic::run add8_dynamic_sideways [file join $folder none.data] 1.2
    } error "measure: no dynamic deck 'add8_dynamic_sideways'"
}

# Find the shortest period from scaled runs of ideal waveforms
#
# Each scaled run is the ideal conditioned array on the scaled cycle, with
# one sum wrong at the scales given.
proc dynamic_tests::period_folder {name wrong} {
    variable folder
    set path [file join $folder $name]
    file mkdir $path
    foreach scale $dynamic::scales {
        set waves [ideal conditioned tied 1.2]
        if {$scale in $wrong} {
            set waves [ideal conditioned tied 1.2 offset {20 S3 0.5}]
        }

        # Scale every time of the ideal waveforms
        set scaled {}
        dict for {column points} $waves {
            dict set scaled $column [lmap {t v} $points {list [expr {$t * $scale}] $v}]
            dict set scaled $column [concat {*}[dict get $scaled $column]]
        }
        set handle [open [file join $path [dynamic::scale_file $scale]] w]
        puts -nonewline $handle [wrdata $scaled]
        close $handle
    }
    return $path
}

namespace eval dynamic_tests {
    test dynamic.period.shortest_passing {
        set figures [dynamic::period_run [period_folder short {0.375 0.25}] 1.2]
        check_equal [dict get $figures min_period_ps] 2000
        check_equal [dict get $figures errors_at_1500_ps] 1
    } ok

    test dynamic.period.pass_below_a_failure {
        # A pass under a failing scale does not count
        set figures [dynamic::period_run [period_folder gap {0.625}] 1.2]
        check_equal [dict get $figures min_period_ps] 3000
    } ok

    test dynamic.period.nominal_fails {
        dynamic::period_run [period_folder nominal {1.0}] 1.2
    } error "measure: the adopted case does not add every vector even at a period of 4000 ps"

    test dynamic.period.missing_run {
        set path [period_folder missing {}]
        file delete [file join $path [dynamic::scale_file 0.5]]
        dynamic::period_run $path 1.2
    } error "measure: no waveform file *add8_s0500.data"
}
