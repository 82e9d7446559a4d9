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
# edges, carries and sums go to their precharge level (low for Type A, high
# for Type B) 50 ps into the precharge, carry k moves to its value 50 ps plus
# k per-bit delays after the evaluating edge, and each sum 100 ps after the
# sum clock's edge. The supply draws precharge amps in the precharge and
# evaluate amps in the evaluation. Options pick the array type (array),
# change one output of one cycle (offset), keep a carry at its precharge
# level (stuck), keep a carry that ends away from its precharge level from
# precharging (unprecharged), give one cycle its own per-bit delay
# (slow_cycle: cycle and delay), make one sum later in every cycle (late_sum:
# bit and extra time), or hold a carry away from its precharge level into
# one cycle and move it back after the edge (late_carry: cycle, carry and
# time after the edge).
proc dynamic_tests::ideal {case clocking vdd args} {
    variable cases
    variable edge
    set options [dict merge [dict create array dmla per_bit 100e-12 precharge 2e-3 evaluate 1e-3 \
        offset {} stuck {} unprecharged {} slow_cycle {} late_sum {} late_carry {} no_gates 0] $args]
    lassign [dict get $options slow_cycle] slow_index slow_delay
    lassign [dict get $options late_sum] late_bit late_extra
    lassign [dict get $options late_carry] late_index late_k late_after
    set array [dict get $options array]
    set inverted [expr {![dynamic::type $array evaluate]}]
    set rest [dynamic::type $array precharged]
    set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
    set count [llength $vectors]
    set waves {}

    # Draw the clocks and the supply current from the raw sources
    lassign [dynamic::clock_wave $count 0] times levels
    set clock [list 0 [expr {$inverted * $vdd}]]
    set supply [list 0 [expr {-[dict get $options precharge]}]]
    foreach t [lrange $times 1 end] level [lrange $levels 1 end] {
        set cross [expr {$t * 1e-9 + $edge / 2}]
        step clock $cross [expr {($level ^ $inverted) * $vdd}]
        set amps [expr {-[dict get $options [expr {$level ? "evaluate" : "precharge"}]]}]
        lappend supply [expr {$cross - 0.5e-12}] [lindex $supply end] [expr {$cross + 0.5e-12}] $amps
    }
    dict set waves v(${case}_[dynamic::type $array clock]) $clock
    dict set waves v(${case}_CI) $clock
    dict set waves i(VDD_$case) $supply
    dict set waves i(VCK_$case) [list 0 -0.5e-3]
    if {[dynamic::gated $case] && ![dict get $options no_gates]} {
        dict set waves i(VGT_$case) [list 0 -0.25e-3]
    }
    if {$clocking eq "delayed"} {
        lassign [dynamic::clock_wave $count $dynamic::sum_delay_ns] times levels
        set sum_clock [list 0 [expr {$inverted * $vdd}]]
        foreach t [lrange $times 1 end] level [lrange $levels 1 end] {
            step sum_clock [expr {$t * 1e-9 + $edge / 2}] [expr {($level ^ $inverted) * $vdd}]
        }
        dict set waves v(${case}_[dynamic::type $array sum_clock]) $sum_clock
    }

    # Precharge and evaluate every output in each cycle
    set names [concat [lmap k {1 2 3 4 5 6 7} {string cat x$case.C $k}] [lmap name [add8::output_ports $array] {string cat ${case}_ $name}]]
    set outputs [dict create]
    foreach name $names {
        dict set outputs $name [list 0 [expr {$rest * $vdd}]]
    }
    lassign [dict get $options offset] offset_cycle offset_name offset_volts
    set index 0
    foreach vector $vectors {
        lassign [add [dict get $vector A] [dict get $vector B] [dict get $vector CI]] sums carries
        set start [expr {[dynamic::start_ns $index] * 1e-9}]
        set evaluate_edge [expr {[dynamic::evaluate_start_ns $index] * 1e-9 + $edge / 2}]
        set sum_edge [expr {$clocking eq "delayed" ? $evaluate_edge + $dynamic::sum_delay_ns * 1e-9 : $evaluate_edge}]
        foreach name $names {
            set points [dict get $outputs $name]
            set k [carry_index $case $name]
            set per_bit [expr {$index eq $slow_index ? $slow_delay : [dict get $options per_bit]}]
            if {$k} {
                set level [expr {$k == [dict get $options stuck] ? $rest : [lindex $carries [expr {$k - 1}]]}]
                set at [expr {$evaluate_edge + 50e-12 + $k * $per_bit}]
            } else {
                regexp {S(\d)$} $name -> bit
                set level [lindex $sums $bit]
                set at [expr {$sum_edge + 100e-12 + ($bit eq $late_bit ? $late_extra : 0)}]
            }
            if {$k && $index eq $late_index && $k == $late_k} {
                step points [expr {$start + 10e-12}] [expr {(1 - $rest) * $vdd}]
                step points [expr {$evaluate_edge + $late_after}] [expr {$rest * $vdd}]
                dict set outputs $name $points
                continue
            }
            if {!($k && $k == [dict get $options unprecharged] && $level != $rest)} {
                step points [expr {$start + 50e-12}] [expr {$rest * $vdd}]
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

# Give the expected outputs of every vector from the adder above, as rows
# of the expected files
proc dynamic_tests::expected_rows {vectors} {
    lmap vector $vectors {
        lassign [add [dict get $vector A] [dict get $vector B] [dict get $vector CI]] sums carries
        string cat [join $sums ""] [lindex $carries end]
    }
}

# Write a folder of cases for the Type B array: the committed vectors and
# the expected outputs of the adder above
proc dynamic_tests::dmlb_cases {} {
    variable cases
    variable folder
    set path [file join $folder dmlb_cases]
    file mkdir $path
    file copy -force [file join $cases add8_vectors.txt] $path
    set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
    set rows {}
    set index 0
    foreach row [expected_rows $vectors] {
        lappend rows "$index $row"
        incr index
    }
    write dmlb_cases/add8_expected_dmlb.txt "[join $rows \n]\n"
    return $path
}

# Measure the ideal waveforms of one case
#
# Type A is held to its committed expected outputs, Type B to the adder's.
proc dynamic_tests::measure {name case clocking args} {
    set array [expr {[dict exists $args array] ? [dict get $args array] : "dmla"}]
    set vectors [add8::read_vectors [file join $dynamic_tests::cases add8_vectors.txt]]
    if {$array eq "dmla"} {
        set expected [add8::read_expected [file join $dynamic_tests::cases add8_expected_dmla.txt] [llength $vectors]]
    } else {
        set expected [expected_rows $vectors]
    }
    set path [write $name.data [wrdata [ideal $case $clocking 1.2 {*}$args]]]
    dynamic::case_figures [measure::read_data $path] $array $case $clocking $vectors $expected 1.2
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
        set figures [measure late_fall held delayed late_carry {13 3 1.5e-9}]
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
proc dynamic_tests::period_folder {name wrong {array dmla}} {
    variable folder
    set path [file join $folder $name]
    file mkdir $path
    foreach scale $dynamic::scales {
        set waves [ideal conditioned tied 1.2 array $array]
        if {$scale in $wrong} {
            set waves [ideal conditioned tied 1.2 array $array offset {20 S3 0.5}]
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
        set figures [dynamic::period_run dmla [period_folder short {0.375 0.25}] 1.2]
        check_equal [dict get $figures min_period_ps] 2000
        check_equal [dict get $figures errors_at_1500_ps] 1
    } ok

    test dynamic.period.pass_below_a_failure {
        # A pass under a failing scale does not count
        set figures [dynamic::period_run dmla [period_folder gap {0.625}] 1.2]
        check_equal [dict get $figures min_period_ps] 3000
    } ok

    test dynamic.period.nominal_fails {
        dynamic::period_run dmla [period_folder nominal {1.0}] 1.2
    } error "measure: the adopted case does not add every vector even at a period of 4000 ps"

    test dynamic.period.missing_run {
        set path [period_folder missing {}]
        file delete [file join $path [dynamic::scale_file 0.5]]
        dynamic::period_run dmla $path 1.2
    } error "measure: no waveform file *add8_s0500.data"
}

# Give the text of a written deck
proc dynamic_tests::deck_text {name} {
    variable folder
    set vectors [add8::read_vectors [file join $dynamic_tests::cases add8_vectors.txt]]
    set path [file join $folder $name.sp]
    if {[dict exists $dynamic::decks $name]} {
        dynamic::write_deck $name [dict get $dynamic::decks $name] $vectors $path
    } else {
        dynamic::write_period_deck [dict get $dynamic::period_decks $name] $vectors $path
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Give the points of one PWL source of a deck as a flat list
proc dynamic_tests::pwl_points {text name} {
    if {![regexp "\n$name \\S+ 0 PWL\\((\[^)\]*)\\)" $text -> body]} {
        error "no PWL source $name"
    }
    regexp -all -inline {\S+} [string map {"\n+" " "} $body]
}

namespace eval dynamic_tests {

    # Gate the Type B operands and carry in with or2 gates on KB
    test dynamic.dmlb.deck.tied {
        set text [deck_text add8_dynamic_dmlb_tied]
        check_true {[string match "\\* Eight-bit dynamic ripple bench: DML Type B, KSB tied\n*" $text]} "no title line"
        check_true {[regexp -line {^Xheld RA0 RA1 .* held_CO held_KB held_KB VDD_held VSS icc_add8_dmlb$} $text]} "held array not on raw operands and tied KSB"
        check_true {[regexp -line {^XGconditioned_A3 conditioned_A3 RA3 conditioned_KB VGT_conditioned VSS sg13g2_or2_1$} $text]} "no or2 on A3 from KB"
        check_true {[regexp -line {^XCI_held held_CI RCI held_KB VCK_held VSS sg13g2_or2_1$} $text]} "carry in not gated by KB on the clock supply"
        check_true {[regexp -line {^XKB_conditioned conditioned_KB CKB VCK_conditioned VSS sg13g2_buf_4$} $text]} "no KB driver"
        check_true {![regexp {and2|KSB_|VKSB} $text]} "an and2 gate or a KSB driver in the tied deck"
        check_equal [regexp -all -line {^X(conditioned|held) } $text] 2
    } ok

    # Force the low case's operands low through and2 gates on the complement
    # of KB, and delay KSB
    test dynamic.dmlb.deck.delayed {
        set text [deck_text add8_dynamic_dmlb_delayed]
        check_true {[regexp -line {^XKBB_low low_KBB low_KB VGT_low VSS sg13g2_inv_1$} $text]} "no inverted KB"
        check_true {[regexp -line {^XGlow_B5 low_B5 RB5 low_KBB VGT_low VSS sg13g2_and2_1$} $text]} "no and2 on B5"
        check_true {[regexp -line {^Xlow .* low_CO low_KB low_KSB VDD_low VSS icc_add8_dmlb$} $text]} "low array not on its KSB"
        check_true {[regexp {v\(low_KSB\)} $text] && [regexp {i\(VGT_low\)} $text]} "the low case's KSB or gate supply is not written out"
        check_equal [regexp -all -line {^X(conditioned|held|low) } $text] 3
    } ok

    # KB is high in precharge and falls to evaluate; KSB falls 2 ns later;
    # both stop high with the clock, then fall for good as the mode is left
    test dynamic.dmlb.deck.clock_levels {
        set text [deck_text add8_dynamic_dmlb_delayed]
        set clock [pwl_points $text VKB]
        check_equal [lrange $clock 0 5] {0 {{vdd}} 2.000n {{vdd}} 2.020n 0}
        check_equal [lrange $clock end-5 end] {197.020n {{vdd}} 199.000n {{vdd}} 199.020n 0}
        check_equal [lrange [pwl_points $text VKSB] 0 5] {0 {{vdd}} 4.000n {{vdd}} 4.020n 0}
    } ok

    test dynamic.dmlb.deck.period {
        set text [deck_text add8_dynamic_dmlb_period]
        check_true {[string match "\\* Eight-bit dynamic ripple bench: shortest period of the DML Type B array\n*" $text]} "no title line"
        check_equal [lrange [pwl_points $text VKB] 0 5] {0 {{vdd}} {{2.000n*scale}} {{vdd}} {{2.000n*scale+20p}} 0}
        check_true {[regexp -line {^XGconditioned_B0 conditioned_B0 RB0 conditioned_KB VGT_conditioned VSS sg13g2_or2_1$} $text]} "no or2 on B0"
        check_equal [regexp -all -line {^  wrdata add8_s\d+\.data v\(conditioned_KB\) } $text] 6
    } ok

    test dynamic.dmlb.unknown_type {
        dynamic::type dmlc clock
    } error "dynamic: no array type 'dmlc'"

    # Measure an ideal conditioned Type B array by hand: the same timing and
    # currents as the Type A case above, with every level turned over
    test dynamic.dmlb.measure.conditioned_by_hand {
        set figures [measure dmlb_ideal conditioned delayed array dmlb]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures fall_ps_per_bit] 100.0 0.01
        check_true {![dict exists $figures rise_ps_per_bit]} "a Type B array has a rising ripple"
        check_near [dict get $figures ka_to_carry_ps] 850.0 0.01
        check_near [dict get $figures sum_margin_ps] 1150.0 0.01
        check_near [dict get $figures ka_to_sum_ps] 2100.0 0.01
        check_near [dict get $figures energy_fj_per_add] [expr {1.2 * (2.0 + 3.0) * 1000}] 0.5
        check_near [dict get $figures clock_fj_per_add] [expr {1.2 * 0.5 * 4 * 1000}] 0.5
        check_near [dict get $figures gate_fj_per_add] [expr {1.2 * 0.25 * 4 * 1000}] 0.5
        check_near [dict get $figures total_fj_per_add] [expr {1.2 * (2.0 + 3.0 + 0.5 * 4 + 0.25 * 4) * 1000}] 0.5
        check_near [dict get $figures precharge_fj_per_add] [expr {1.2 * (2.0 + 0.01) * 1000}] 0.5
    } ok

    # A Type B carry that stays low is precharged only in the held case
    test dynamic.dmlb.measure.unprecharged_held {
        set figures [measure dmlb_unprecharged held delayed array dmlb unprecharged 3]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures ka_to_carry_ps] 850.0 0.01
    } ok

    test dynamic.dmlb.measure.unprecharged_conditioned {
        measure dmlb_unprecharged_conditioned conditioned delayed array dmlb unprecharged 3
    } error "measure: xconditioned.C3 is at 0.000 V when KB falls in cycle *, not precharged"

    # Cycle 14 adds 0x45 and 0x8a with the carry in, which carries into bits
    # 1 to 4, so a carry 3 held low through its precharge and raised 1.5 ns
    # after KB is the last carry to move
    test dynamic.dmlb.measure.held_carry_rises_late {
        set figures [measure dmlb_late held delayed array dmlb late_carry {14 3 1.5e-9}]
        check_equal [dict get $figures errors] 0
        check_near [dict get $figures ka_to_carry_ps] 1500.0 0.01
        check_near [dict get $figures sum_margin_ps] 500.0 0.01
    } ok

    # Give one falling ripple a slower carry, the first and then the second
    foreach cycle {5 8} {
        test dynamic.dmlb.measure.slower_ripple_$cycle {
            set figures [measure dmlb_slow$cycle conditioned delayed array dmlb slow_cycle [list $cycle 130e-12]]
            check_near [dict get $figures fall_ps_per_bit] 130.0 0.01
            check_near [dict get $figures ka_to_carry_ps] [expr {50 + 8 * 130.0}] 0.01
            check_near [dict get $figures sum_margin_ps] [expr {2000 - 50 - 8 * 130.0}] 0.01
        } ok
    }

    # A slower rising ripple moves no Type B carry, so it changes nothing
    test dynamic.dmlb.measure.rising_ripple_ignored {
        set figures [measure dmlb_slow4 conditioned delayed array dmlb slow_cycle {4 130e-12}]
        check_near [dict get $figures fall_ps_per_bit] 100.0 0.01
        check_near [dict get $figures ka_to_carry_ps] 850.0 0.01
    } ok

    # Make the first and then the last sum the latest
    foreach bit {0 7} {
        test dynamic.dmlb.measure.late_sum_$bit {
            set figures [measure dmlb_late$bit conditioned tied array dmlb late_sum [list $bit 300e-12]]
            check_near [dict get $figures ka_to_sum_ps] 400.0 0.01
        } ok
    }

    # Hold the sum window to its hand figure: from the last carry that falls
    # to KSB at 1 mA, or from KB where no carry falls
    test dynamic.dmlb.measure.sum_window_by_hand {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        set total 0.0
        foreach index [add8::indices $vectors random] {
            set vector [lindex $vectors $index]
            lassign [add [dict get $vector A] [dict get $vector B] [dict get $vector CI]] sums carries
            set last 0.0
            for {set k 1} {$k <= 8} {incr k} {
                if {![lindex $carries [expr {$k - 1}]]} {
                    set last [expr {50e-12 + $k * 100e-12}]
                }
            }
            set total [expr {$total + 1.2 * 1e-3 * (2e-9 - $last)}]
        }
        set figures [measure dmlb_window conditioned delayed array dmlb]
        check_near [dict get $figures sum_contention_fj_per_add] [expr {$total / 40 * 1e15}] 0.5
    } ok

    test dynamic.dmlb.measure.tied_margin_negative {
        set figures [measure dmlb_tied conditioned tied array dmlb]
        check_near [dict get $figures sum_margin_ps] -850.0 0.01
        check_near [dict get $figures ka_to_sum_ps] 100.0 0.01
        check_true {![dict exists $figures sum_contention_fj_per_add]} "tied clocking has a sum window"
    } ok

    # Vector 20 adds 0x80, 0x5f and 1 to 0xe0, so S5 is high
    foreach {label volts count} {inside -0.119 0 outside -0.121 1} {
        test dynamic.dmlb.measure.sum_just_$label {
            set figures [measure dmlb_$label conditioned delayed array dmlb offset [list 20 S5 $volts]]
            check_equal [dict get $figures errors] $count
        } ok
    }

    test dynamic.dmlb.measure.stuck_carry {
        measure dmlb_stuck conditioned delayed array dmlb stuck 4
    } error "measure: conditioned cycle 5 is a full ripple, but not every carry fell after KB"

    # Refuse Type A waveforms where Type B ones are due
    test dynamic.dmlb.measure.type_a_waves {
        set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
        set path [write dmlb_as_a.data [wrdata [ideal conditioned tied 1.2]]]
        dynamic::case_figures [measure::read_data $path] dmlb conditioned tied $vectors [expected_rows $vectors] 1.2
    } error "measure: the waveforms hold no v(conditioned_KB)"

    # Take the contention over the conditioned case's precharge, and leave the
    # low case untimed
    test dynamic.dmlb.run.contention {
        set waves [dict merge [ideal conditioned delayed 1.2 array dmlb] [ideal held delayed 1.2 array dmlb precharge 3e-3] \
            [ideal low delayed 1.2 array dmlb precharge 4e-3 stuck 8]]
        set path [write dmlb_contention.data [wrdata $waves]]
        set figures [dynamic::run add8_dynamic_dmlb_delayed $path 1.2 [dmlb_cases]]
        check_near [dict get $figures contention_fj_per_add_held] [expr {1.2 * 1.0 * 1000}] 0.5
        check_near [dict get $figures contention_fj_per_add_low] [expr {1.2 * 2.0 * 1000}] 0.5
        check_true {![dict exists $figures contention_fj_per_add_conditioned]} "the conditioned case has a contention"
        check_true {![dict exists $figures ka_to_carry_ps_low]} "the low case is timed"
        check_true {[dict get $figures errors_low] > 0} "the stuck carry of the low case is not an error"
        check_near [dict get $figures fall_ps_per_bit_held] 100.0 0.01
    } ok

    test dynamic.dmlb.run.missing_case {
        set path [write dmlb_onecase.data [wrdata [ideal conditioned tied 1.2 array dmlb]]]
        dynamic::run add8_dynamic_dmlb_tied $path 1.2 [dmlb_cases]
    } error "measure: the waveforms hold no v(held_*)"

    test dynamic.dmlb.run.no_expected_outputs {
        set path [write dmlb_noexpected.data [wrdata [ideal conditioned tied 1.2 array dmlb]]]
        set bare [file join $folder bare_cases]
        file mkdir $bare
        file copy -force [file join $cases add8_vectors.txt] $bare
        dynamic::run add8_dynamic_dmlb_tied $path 1.2 $bare
    } error "add8: no expected file *add8_expected_dmlb.txt"

    # Find the shortest period of the Type B array
    test dynamic.dmlb.period.shortest_passing {
        set figures [dynamic::period_run dmlb [period_folder dmlb_short {0.375 0.25} dmlb] 1.2 [dmlb_cases]]
        check_equal [dict get $figures min_period_ps] 2000
        check_equal [dict get $figures errors_at_1500_ps] 1
    } ok

    test dynamic.dmlb.period.pass_below_a_failure {
        set figures [dynamic::period_run dmlb [period_folder dmlb_gap {0.625} dmlb] 1.2 [dmlb_cases]]
        check_equal [dict get $figures min_period_ps] 3000
    } ok

    test dynamic.dmlb.period.nominal_fails {
        dynamic::period_run dmlb [period_folder dmlb_nominal {1.0} dmlb] 1.2 [dmlb_cases]
    } error "measure: the adopted case does not add every vector even at a period of 4000 ps"
}
