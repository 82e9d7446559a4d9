# Dynamic ripple check tests

source [file join $harness::root benches add8_dynamic_check.tcl]

namespace eval dcheck_tests {
    # Pick the scratch folder
    variable base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable folder [file join $base iccarry-dcheck-tests-[pid]]
    file delete -force $folder
    harness::cleanup [list file delete -force $folder]

    # Give the second source's figures: a carry 900 ps after KA in both
    # clockings, so the tied margin is -900 ps and the delayed one 2000 - 900
    # = 1100 ps, and a last sum 1200 ps after KA, which a 2000 ps period
    # holds (0.75 x 2000 - 20 = 1480) and a 1500 ps one does not (1105)
    variable second [dict create \
        second_energy_fj_per_add_cond 350.0 second_clock_fj_per_add_cond 150.0 \
        second_gate_fj_per_add_cond 200.0 second_precharge_fj_per_add_cond 270.0 \
        second_contention_fj_per_add_held 380.0 second_rise_ps_per_bit_cond 95.0 \
        second_ka_to_carry_ps_cond 900.0 second_ka_to_sum_ps_cond 1200.0 \
        second_sum_contention_fj_per_add_dcond 450.0 second_ka_to_carry_ps_dcond 900.0]

    # Give the decks' figures that agree with it
    variable decks [dict create \
        add8_dynamic_tied [dict create energy_fj_per_add_conditioned 350.0 clock_fj_per_add_conditioned 150.0 \
            gate_fj_per_add_conditioned 200.0 precharge_fj_per_add_conditioned 270.0 \
            contention_fj_per_add_held 380.0 rise_ps_per_bit_conditioned 95.0 \
            ka_to_carry_ps_conditioned 900.0 ka_to_sum_ps_conditioned 1200.0 sum_margin_ps_conditioned -900.0] \
        add8_dynamic_delayed [dict create sum_contention_fj_per_add_conditioned 450.0 sum_margin_ps_conditioned 1100.0] \
        add8_dynamic_period [dict create min_period_ps 2000]]
}

# Write every log of one array at tt, with some figures replaced; a value
# "drop" leaves the figure out
#
# The Type B logs are Type A's under the Type B decks' names, with the
# carries falling in evaluation.
proc dcheck_tests::logs {name changes {array dmla}} {
    variable folder
    variable second
    variable decks
    set top [file join $folder $name]
    set runs [dict merge $decks [dict create add8_dynamic_second $second]]
    if {$array eq "dmlb"} {
        set renamed {}
        dict for {deck figures} $runs {
            set values {}
            dict for {figure value} $figures {
                dict set values [string map {rise_ps_per_bit fall_ps_per_bit} $figure] $value
            }
            dict set renamed [string map {add8_dynamic_ add8_dynamic_dmlb_} $deck] $values
        }
        set runs $renamed
    }
    dict for {deck values} $changes {
        dict for {figure value} $values {
            dict set runs $deck $figure $value
        }
    }
    dict for {deck figures} $runs {
        file mkdir [file join $top $deck tt]
        set log [expr {[string match *_second $deck] ? "run.log" : "post.log"}]
        set handle [open [file join $top $deck tt $log] w]
        puts $handle "measure: a line that is not a figure"
        dict for {figure value} $figures {
            if {$value ne "drop"} {
                puts $handle "$figure = $value"
            }
        }
        close $handle
    }
    return $top
}

# Give the failures and the failing lines of one check
proc dcheck_tests::failing {name changes {array dmla}} {
    lassign [dcheck::run [logs $name $changes $array] tt $array] failures lines
    list $failures [lsearch -all -inline $lines *FAIL*]
}

namespace eval dcheck_tests {

    test dcheck.agree {
        lassign [failing agree {}] failures lines
        check_equal $failures 0
        check_equal [llength [lindex [dcheck::run [logs agree2 {}] tt dmla] 1]] 12
    } ok

    # Take an energy just inside and just past 25%, the bench above and below
    foreach {label value count} {inside_high 437.0 0 past_high 438.0 1 inside_low 263.0 0 past_low 262.0 1} {
        test dcheck.energy.$label {
            lassign [failing energy_$label [dict create add8_dynamic_tied [dict create energy_fj_per_add_conditioned $value]]] failures
            check_equal $failures $count
        } ok
    }

    # And the second source above and below the bench
    foreach {label value count} {second_high 467.0 1 second_low 280.0 0 second_lower 279.0 1} {
        test dcheck.energy.$label {
            lassign [failing energy_$label [dict create add8_dynamic_second [dict create second_energy_fj_per_add_cond $value]]] failures
            check_equal $failures $count
        } ok
    }

    # Take a delay just inside and just past 30%
    foreach {label value count} {inside 1169.0 0 past 1171.0 1 inside_low 631.0 0 past_low 629.0 1} {
        test dcheck.delay.$label {
            lassign [failing delay_$label [dict create add8_dynamic_tied [dict create ka_to_carry_ps_conditioned $value]]] failures
            check_equal $failures $count
        } ok
    }

    # A tied margin that turns positive is a swapped sense
    test dcheck.margin.swapped_sense {
        lassign [failing swapped [dict create add8_dynamic_tied [dict create sum_margin_ps_conditioned 900.0]]] failures lines
        check_equal $failures 1
        check_true {[string match "*tied.sum_margin_ps_conditioned*" [lindex $lines 0]]} "the wrong line failed"
    } ok

    # A delayed margin taken from KA rather than from the carry is twice too big
    test dcheck.margin.from_ka {
        lassign [failing from_ka [dict create add8_dynamic_delayed [dict create sum_margin_ps_conditioned 2000.0]]] failures
        check_equal $failures 1
    } ok

    # A period one step from the hand figure passes, two steps fail, both ways
    foreach {label value count} {one_down 1500 0 one_up 2500 0 two_down 1000 1 two_up 3000 1} {
        test dcheck.period.$label {
            lassign [failing period_$label [dict create add8_dynamic_period [dict create min_period_ps $value]]] failures
            check_equal $failures $count
        } ok
    }

    test dcheck.period.hand {
        check_equal [dcheck::predicted_period 1200.0] 2000
        check_equal [dcheck::predicted_period 1105.0] 1500
        check_equal [dcheck::predicted_period 1106.0] 2000
    } ok

    test dcheck.period.out_of_reach {
        dcheck::predicted_period 3000.0
    } error "dcheck: no period of the deck holds a last sum 3000 ps after KA"

    test dcheck.period.not_on_grid {
        dcheck::run [logs offgrid [dict create add8_dynamic_period [dict create min_period_ps 1750]]] tt dmla
    } error "dcheck: add8_dynamic_period.min_period_ps tt of 1750 ps is not a period of the deck"

    test dcheck.missing_figure {
        dcheck::run [logs missing [dict create add8_dynamic_second [dict create second_gate_fj_per_add_cond drop]]] tt dmla
    } error "dcheck: * has no second_gate_fj_per_add_cond"

    test dcheck.garbled_figure {
        dcheck::run [logs garbled [dict create add8_dynamic_tied [dict create rise_ps_per_bit_conditioned 9x5]]] tt dmla
    } error "dcheck: * gives rise_ps_per_bit_conditioned as '9x5', which is not a number"

    test dcheck.missing_log {
        dcheck::run [file join $folder nowhere] tt dmla
    } error "*nowhere*"

    test dcheck.zero_second_source {
        dcheck::run [logs zero [dict create add8_dynamic_second [dict create second_clock_fj_per_add_cond 0]]] tt dmla
    } error "dcheck: add8_dynamic_tied.clock_fj_per_add_conditioned tt has a second source of zero"
}

# Second-source deck tests
source [file join $harness::root benches add8_dynamic_second.tcl]

namespace eval dcheck_tests {

    # 0x0b + 0x06 + 1 = 0x12: carries into bits 1 to 4, sums 0 1 0 0 1 0 0 0
    test second.add.by_hand {
        check_equal [second::add 0x0b 0x06 1] {{0 1 0 0 1 0 0 0} {1 1 1 1 0 0 0 0}}
    } ok

    test second.picked.one_ripple {
        second::picked dmla [list [dict create kind rise A 255 B 0 CI 1] [dict create kind random A 1 B 2 CI 0]]
    } error "second: 1 full ripples where two are due"

    test second.picked.no_random {
        second::picked dmla [list [dict create kind rise A 255 B 0 CI 1] [dict create kind rise A 0 B 255 CI 1]]
    } error "second: no random vector"

    # Write the deck and find one cycle's measures: cycle 2 is vector 9,
    # 0xea + 0xc0 + 1 = 0x1ab, which carries into bits 7 and 8; every sum
    # is timed, through its marked copy
    test second.deck.cycle {
        set vectors [add8::read_vectors [file join $harness::root tests cases add8_vectors.txt]]
        set path [file join $folder second.sp]
        second::write_deck dmla $vectors $path
        set text [read [set handle [open $path r]]]
        close $handle
        check_equal [regexp -all -line {^meas tran c_cond_2_\d } $text] 2
        check_true {[regexp -line {^meas tran c_cond_2_8 WHEN v\(cond_CO\)=} $text]} "no carry-out measure"
        check_equal [llength [regexp -all -inline -line {s_cond_2_\d+(?= WHEN v\(cond_SX)} $text]] 8
        check_true {[regexp -line {^Bcond_SX3 cond_SX3 0 V=max\(v\(cond_S3\),v\(MARK\)\)$} $text]} "no marked sum"
        check_true {![regexp {Bheld_SX} $text]} "the held case has marked sums"
        check_equal [regexp -all -line {^meas tran c_held_} $text] 0
        check_equal [regexp -all -line {^meas tran w_dcond_\d+ } $text] 40
        check_true {[regexp -line {^Xheld RA0 RA1 .* held_KA held_KA VDD_held VSS icc_add8_dmla$} $text]} "held array not on raw operands"
        check_true {[regexp -line {^XGcond_B5 cond_B5 QB5 cond_KA VGT_cond VSS sg13g2_and2_1$} $text]} "no gate on B5"
        check_true {[regexp -line {^Xdcond .* dcond_KA dcond_KSA VDD_dcond VSS icc_add8_dmla$} $text]} "delayed array not on its KSA"
    } ok
}

namespace eval dcheck_tests {

    # Take the Type B array's full ripples from the falling vectors
    test second.dmlb.picked {
        set vectors [add8::read_vectors [file join $harness::root tests cases add8_vectors.txt]]
        set picked [second::picked dmlb $vectors]
        check_equal [lmap vector [lrange $picked 0 1] {format "%02x %02x %d" [dict get $vector A] [dict get $vector B] [dict get $vector CI]}] \
            {{ff 00 0} {00 ff 0}}
        check_equal [llength $picked] 42
    } ok

    test second.dmlb.picked.one_ripple {
        second::picked dmlb [list [dict create kind rise A 255 B 0 CI 1] [dict create kind rise A 0 B 255 CI 1] \
            [dict create kind fall A 255 B 0 CI 0] [dict create kind random A 1 B 2 CI 0]]
    } error "second: 1 full ripples where two are due"

    # Write the Type B deck: cycle 2 is vector 9, 0xea + 0xc0 + 1 = 0x1ab,
    # which carries into bits 7 and 8 only, so the carries into bits 1 to 6
    # fall and are timed; every sum is timed through its marked copy, whose
    # marker rests high and pulses low
    test second.dmlb.deck.cycle {
        set vectors [add8::read_vectors [file join $harness::root tests cases add8_vectors.txt]]
        set path [file join $folder second_dmlb.sp]
        second::write_deck dmlb $vectors $path
        set text [read [set handle [open $path r]]]
        close $handle
        check_true {[string match "\\* Eight-bit dynamic ripple bench, second source: DML Type B\n*" $text]} "no title line"
        check_equal [lsort [regexp -all -inline -line {c_cond_2_\d(?= WHEN)} $text]] {c_cond_2_1 c_cond_2_2 c_cond_2_3 c_cond_2_4 c_cond_2_5 c_cond_2_6}
        check_true {[regexp -line {^meas tran ka_cond_2 WHEN v\(cond_KB\)=\$&half FALL=1 FROM=9\.000n TO=12\.980n$} $text]} "KB not timed from its fall"
        check_true {[regexp -line {^meas tran ksa_dcond_2 WHEN v\(dcond_KSB\)=\$&half FALL=1 } $text]} "KSB not timed from its fall"
        check_true {[regexp -line {^Bcond_SX3 cond_SX3 0 V=min\(v\(cond_S3\),v\(MARK\)\)$} $text]} "no marked sum"
        check_true {[regexp -line {^VMARK MARK 0 PWL\( 0 \{vdd\} 2\.300n \{vdd\} 2\.320n 0 2\.340n 0 2\.360n \{vdd\}} $text]} "the marker does not pulse low"
        check_true {[regexp -line {^XCI_cond cond_CI QCI cond_KB VCK_cond VSS sg13g2_or2_1$} $text]} "carry in not gated by KB"
        check_true {[regexp -line {^XGcond_B5 cond_B5 QB5 cond_KB VGT_cond VSS sg13g2_or2_1$} $text]} "no or2 on B5"
        check_true {[regexp -line {^Xheld RA0 RA1 .* held_KB held_KB VDD_held VSS icc_add8_dmlb$} $text]} "held array not on raw operands"
        check_true {[regexp -line {^Xdcond .* dcond_KB dcond_KSB VDD_dcond VSS icc_add8_dmlb$} $text]} "delayed array not on its KSB"
        check_true {[regexp -line {^echo "second_fall_ps_per_bit_cond = \$&f"$} $text]} "no falling carry per bit"
        check_true {![regexp {rise_ps_per_bit|KA\y|KSA\y|and2} $text]} "a Type A name or gate in the Type B deck"
        check_true {[regexp -line {^VKB RKB 0 PWL\( 0 \{vdd\} 2\.000n \{vdd\} 2\.020n 0 } $text]} "KB not high in the first precharge"
    } ok

    # Check the Type B decks against their own second source
    test dcheck.dmlb.agree {
        lassign [dcheck::run [logs dmlb_agree {} dmlb] tt dmlb] failures lines
        check_equal $failures 0
        check_equal [llength $lines] 12
        check_true {[string match "add8_dynamic_dmlb_tied.fall_ps_per_bit_conditioned tt *" [lindex $lines 5]]} "the wrong figure is held"
    } ok

    foreach {label value count} {inside_high 437.0 0 past_high 438.0 1 inside_low 263.0 0 past_low 262.0 1} {
        test dcheck.dmlb.energy.$label {
            lassign [failing dmlb_energy_$label [dict create add8_dynamic_dmlb_tied [dict create energy_fj_per_add_conditioned $value]] dmlb] failures
            check_equal $failures $count
        } ok
    }

    foreach {label value count} {second_high 467.0 1 second_low 280.0 0 second_lower 279.0 1} {
        test dcheck.dmlb.energy.$label {
            lassign [failing dmlb_energy_$label [dict create add8_dynamic_dmlb_second [dict create second_energy_fj_per_add_cond $value]] dmlb] failures
            check_equal $failures $count
        } ok
    }

    # Take the falling carry per bit just inside and just past 30%
    foreach {label value count} {inside 123.4 0 past 123.6 1 inside_low 66.6 0 past_low 66.4 1} {
        test dcheck.dmlb.delay.$label {
            lassign [failing dmlb_delay_$label [dict create add8_dynamic_dmlb_tied [dict create fall_ps_per_bit_conditioned $value]] dmlb] failures
            check_equal $failures $count
        } ok
    }

    test dcheck.dmlb.sum_contention.past {
        lassign [failing dmlb_window [dict create add8_dynamic_dmlb_delayed [dict create sum_contention_fj_per_add_conditioned 563.0]] dmlb] failures lines
        check_equal $failures 1
        check_true {[string match "add8_dynamic_dmlb_delayed.sum_contention_fj_per_add_conditioned *" [lindex $lines 0]]} "the wrong line failed"
    } ok

    test dcheck.dmlb.margin.swapped_sense {
        lassign [failing dmlb_swapped [dict create add8_dynamic_dmlb_tied [dict create sum_margin_ps_conditioned 900.0]] dmlb] failures lines
        check_equal $failures 1
        check_true {[string match "*dmlb_tied.sum_margin_ps_conditioned*" [lindex $lines 0]]} "the wrong line failed"
    } ok

    foreach {label value count} {one_down 1500 0 two_up 3000 1} {
        test dcheck.dmlb.period.$label {
            lassign [failing dmlb_period_$label [dict create add8_dynamic_dmlb_period [dict create min_period_ps $value]] dmlb] failures
            check_equal $failures $count
        } ok
    }

    # A Type B deck that names its carry delay as Type A's is refused
    test dcheck.dmlb.rising_name {
        dcheck::run [logs dmlb_rising [dict create add8_dynamic_dmlb_tied [dict create fall_ps_per_bit_conditioned drop \
            rise_ps_per_bit_conditioned 95.0]] dmlb] tt dmlb
    } error "dcheck: *add8_dynamic_dmlb_tied* has no fall_ps_per_bit_conditioned"

    test dcheck.dmlb.missing_figure {
        dcheck::run [logs dmlb_missing [dict create add8_dynamic_dmlb_second [dict create second_fall_ps_per_bit_cond drop]] dmlb] tt dmlb
    } error "dcheck: *add8_dynamic_dmlb_second* has no second_fall_ps_per_bit_cond"

    test dcheck.dmlb.garbled_figure {
        dcheck::run [logs dmlb_garbled [dict create add8_dynamic_dmlb_delayed [dict create sum_margin_ps_conditioned 1,100]] dmlb] tt dmlb
    } error "dcheck: * gives sum_margin_ps_conditioned as '1,100', which is not a number"

    test dcheck.dmlb.zero_second_source {
        dcheck::run [logs dmlb_zero [dict create add8_dynamic_dmlb_second [dict create second_precharge_fj_per_add_cond 0.0]] dmlb] tt dmlb
    } error "dcheck: add8_dynamic_dmlb_tied.precharge_fj_per_add_conditioned tt has a second source of zero"

    test dcheck.dmlb.zero_figure {
        lassign [failing dmlb_zero_figure [dict create add8_dynamic_dmlb_tied [dict create gate_fj_per_add_conditioned 0]] dmlb] failures
        check_equal $failures 1
    } ok

    # The Type A logs alone do not pass the Type B check
    test dcheck.dmlb.type_a_logs_only {
        dcheck::run [logs dmla_only {}] tt dmlb
    } error "dcheck: no bench log *add8_dynamic_dmlb_*"

    # Take every deck name from the deck writers' tables
    test dcheck.deck_names {
        check_equal [lmap role {tied delayed period second} {dcheck::deck dmla $role}] \
            {add8_dynamic_tied add8_dynamic_delayed add8_dynamic_period add8_dynamic_second}
        check_equal [lmap role {tied delayed period second} {dcheck::deck dmlb $role}] \
            {add8_dynamic_dmlb_tied add8_dynamic_dmlb_delayed add8_dynamic_dmlb_period add8_dynamic_dmlb_second}
    } ok

    test dcheck.deck_missing {
        set saved $dynamic::decks
        dict unset dynamic::decks add8_dynamic_dmlb_delayed
        set code [catch {dcheck::deck dmlb delayed} message]
        set dynamic::decks $saved
        if {$code} {
            error $message
        }
    } error "dcheck: 0 delayed decks of array 'dmlb' where one is due"

    test dcheck.unknown_array {
        dcheck::run [logs unknown {}] tt dmlc
    } error "dcheck: no dynamic array 'dmlc'"
}
