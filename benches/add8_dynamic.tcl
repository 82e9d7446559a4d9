# Dynamic ripple benches

source [file join [file dirname [file normalize [info script]]] add8.tcl]

namespace eval dynamic {
    # Cycle timing in ns: each cycle starts with the precharge, and the
    # delayed sum clock follows the evaluating edge by sum_delay_ns
    variable precharge_ns 1.0
    variable evaluate_ns 3.0
    variable sum_delay_ns 2.0

    # Leave dynamic mode: the clocks stay at their precharge level for
    # stop_ns, then take their static level for good, and the exit vectors
    # follow at the static bench's period
    variable stop_ns 2.0
    variable exit_kinds {setup rise fall}
    variable exit_random 4

    # Kit cells of the clock drivers
    variable clock_buffer sg13g2_buf_4

    # Describe each array type: its clock pins and their level in evaluation,
    # which is also their static level, the level of every carry in
    # precharge, the kit gate that conditions an operand, the case whose
    # operands are forced to the wrong level in precharge and its gate, and
    # the kind of vector that is a full ripple in evaluation
    variable types [dict create \
        dmla [dict create title "DML Type A" cell icc_add8_dmla clock KA sum_clock KSA evaluate 1 \
            precharged 0 gate sg13g2_and2_1 wrong high wrong_gate sg13g2_or2_1 ripple rise] \
        dmlb [dict create title "DML Type B" cell icc_add8_dmlb clock KB sum_clock KSB evaluate 0 \
            precharged 1 gate sg13g2_or2_1 wrong low wrong_gate sg13g2_and2_1 ripple fall]]

    # Operand cases of each deck: conditioned operands sit at the carries'
    # precharge level while the clock precharges, held operands change at the
    # start of precharge, and high (Type A) or low (Type B) operands are
    # forced to the other level in precharge
    # Operands at the wrong level keep the carries from precharging, so their
    # ripple is not timed
    variable untimed {high low}

    # Held operands can keep a carry from precharging; every other timed case
    # must have each carry at its precharge level at the evaluating edge
    variable unprecharged {held}

    # Scales of the whole cycle for the shortest period of the adopted case;
    # the input and clock edges keep their 20 ps
    variable period_decks [dict create add8_dynamic_period dmla add8_dynamic_dmlb_period dmlb]
    variable period_case conditioned
    variable period_clocking tied
    variable scales {1.0 0.75 0.625 0.5 0.375 0.25}

    # The raw operands of the scaled runs change this long after the raw
    # clock enters precharge, because their inverters drive the operand gates
    # alone and would otherwise pass a pulse through before the buffered
    # clock has reached its precharge level
    variable operand_late_ps 250

    variable decks [dict create \
        add8_dynamic_delayed [dict create array dmla clocking delayed cases {conditioned held high}] \
        add8_dynamic_tied [dict create array dmla clocking tied cases {conditioned held}] \
        add8_dynamic_dmlb_delayed [dict create array dmlb clocking delayed cases {conditioned held low}] \
        add8_dynamic_dmlb_tied [dict create array dmlb clocking tied cases {conditioned held}]]
}

# Give one setting of an array type
proc dynamic::type {array key} {
    variable types
    if {![dict exists $types $array]} {
        error "dynamic: no array type '$array'"
    }
    dict get $types $array $key
}

# Name the evaluating clock edge of an array type, as in "KA rises"
proc dynamic::edge_words {array} {
    format "%s %s" [type $array clock] [expr {[type $array evaluate] ? "rises" : "falls"}]
}

# Give the length of one dynamic cycle in ns
proc dynamic::period_ns {} {
    variable precharge_ns
    variable evaluate_ns
    expr {$precharge_ns + $evaluate_ns}
}

# Give the start of dynamic cycle i in ns, where the precharge starts
proc dynamic::start_ns {i} {
    expr {$add8::settle_ns + $i * [period_ns]}
}

# Give the time in ns of the evaluating clock edge in cycle i
proc dynamic::evaluate_start_ns {i} {
    variable precharge_ns
    expr {[start_ns $i] + $precharge_ns}
}

# Give the sampling time of dynamic cycle i in ns
proc dynamic::sample_ns {i} {
    expr {[start_ns $i] + [period_ns] - $add8::sample_before_ns}
}

# Give the time at which dynamic mode is left after count cycles, in ns
proc dynamic::leave_ns {count} {
    variable stop_ns
    expr {[start_ns $count] + $stop_ns}
}

# Give the start of exit vector j in ns; vector 0 is applied as the clock stops
proc dynamic::exit_start_ns {count j} {
    if {$j == 0} {
        return [start_ns $count]
    }
    expr {[leave_ns $count] + $j * $add8::period_ns}
}

# Give the sampling time of exit vector j in ns
proc dynamic::exit_sample_ns {count j} {
    expr {[leave_ns $count] + ($j + 1) * $add8::period_ns - $add8::sample_before_ns}
}

# Give the end of a deck's run in ns
proc dynamic::stop_ns {vectors} {
    set last [expr {[llength [exit_indices $vectors]] - 1}]
    expr {[exit_sample_ns [llength $vectors] $last] + $add8::sample_before_ns + $add8::tail_ns}
}

# Pick the indices of the exit vectors from the bench vectors
proc dynamic::exit_indices {vectors} {
    variable exit_kinds
    variable exit_random
    set picked {}
    foreach kind $exit_kinds {
        set found [add8::indices $vectors $kind]
        if {[llength $found] == 0} {
            error "dynamic: no $kind vector to leave dynamic mode with"
        }
        lappend picked {*}$found
    }
    set random [add8::indices $vectors random]
    if {[llength $random] < $exit_random} {
        error "dynamic: [llength $random] random vectors where $exit_random are due after the exit"
    }
    lappend picked {*}[lrange $random 0 [expr {$exit_random - 1}]]
    return [lsort -integer $picked]
}

# Write a PWL source from a list of times in ns and levels
#
# inverted gives the complement of each level, for a source that drives a
# kit inverter.
proc dynamic::pwl {name node times levels {inverted 0} {scaled 0} {late_ps 0}} {
    set rail [lmap level $levels {expr {($level ^ $inverted) ? "{vdd}" : 0}}]
    set points [list 0 [lindex $rail 0]]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {[lindex $rail $i] eq [lindex $rail [expr {$i - 1}]]} {
            continue
        }
        set t [lindex $times $i]
        if {$scaled} {
            set edge [format %gp [expr {$late_ps + $add8::edge_ns * 1000}]]
            set start [expr {$late_ps == 0 ? [format "{%.3fn*scale}" $t] : [format "{%.3fn*scale+%gp}" $t $late_ps]}]
            lappend points $start [lindex $rail [expr {$i - 1}]] \
                [format "{%.3fn*scale+%s}" $t $edge] [lindex $rail $i]
        } else {
            lappend points [format %.3fn $t] [lindex $rail [expr {$i - 1}]] \
                [format %.3fn [expr {$t + $add8::edge_ns}]] [lindex $rail $i]
        }
    }
    set line "V$name $node 0 PWL("
    set lines {}
    foreach {t v} $points {
        if {[string length $line] > 90} {
            lappend lines $line
            set line "+"
        }
        append line " $t $v"
    }
    lappend lines "$line )"
    return [join $lines \n]
}

# Give the schedule of every input: times in ns and levels by port
#
# Dynamic cycles come first, then the exit vectors in static mode.
proc dynamic::schedule {vectors} {
    set count [llength $vectors]
    set times {}
    set levels {}
    set index 0
    foreach vector $vectors {
        lappend times [start_ns $index]
        dict for {name level} [add8::input_levels dmla $vector] {
            dict lappend levels $name $level
        }
        incr index
    }
    set j 0
    foreach index [exit_indices $vectors] {
        lappend times [exit_start_ns $count $j]
        dict for {name level} [add8::input_levels dmla [lindex $vectors $index]] {
            dict lappend levels $name $level
        }
        incr j
    }
    list $times $levels
}

# Give the raw clock edges of KA or of a delayed KSA as times and levels
#
# The levels are Type A's, 1 in evaluation; a Type B clock is their
# complement.
proc dynamic::clock_wave {count delay} {
    variable precharge_ns
    set times [list 0]
    set levels [list 0]
    for {set i 0} {$i < $count} {incr i} {
        if {$i > 0} {
            lappend times [start_ns $i]
            lappend levels 0
        }
        lappend times [expr {[evaluate_start_ns $i] + $delay}]
        lappend levels 1
    }

    # Stop the clock low, then leave dynamic mode
    lappend times [start_ns $count] [leave_ns $count]
    lappend levels 0 1
    list $times $levels
}

# Tell whether an operand case has operand gates, which get a supply of
# their own so that the array's energy is counted apart from theirs
proc dynamic::gated {case} {
    expr {$case in {conditioned high low}}
}

# Write the instance of one operand case with its gates and clock drivers
proc dynamic::instance {array case clocking ports} {
    variable clock_buffer
    set clock [type $array clock]
    set sum_clock [type $array sum_clock]
    set clock_node ${case}_$clock
    set lines [list "* Place the $case array on its own supply and clock drivers" \
        "VDD_$case VDD_$case 0 {vdd}" "VCK_$case VCK_$case 0 {vdd}" \
        "X${clock}_$case $clock_node C$clock VCK_$case VSS $clock_buffer"]
    if {[gated $case]} {
        lappend lines "VGT_$case VGT_$case 0 {vdd}"
    }
    if {$clocking eq "delayed"} {
        lappend lines "X${sum_clock}_$case ${case}_$sum_clock CKS VCK_$case VSS $clock_buffer"
        set sum_node ${case}_$sum_clock
    } else {
        set sum_node $clock_node
    }
    lappend lines "XCI_$case ${case}_CI RCI $clock_node VCK_$case VSS [type $array gate]"
    if {$case eq [type $array wrong]} {
        lappend lines "X${clock}B_$case ${clock_node}B $clock_node VGT_$case VSS sg13g2_inv_1"
    }

    # Condition the operands with gates driven from the buffered clock
    for {set k 0} {$k < 8} {incr k} {
        foreach operand {A B} {
            set node ${case}_$operand$k
            if {$case eq "conditioned"} {
                lappend lines "XG$node $node R$operand$k $clock_node VGT_$case VSS [type $array gate]"
            } elseif {$case eq [type $array wrong]} {
                lappend lines "XG$node $node R$operand$k ${clock_node}B VGT_$case VSS [type $array wrong_gate]"
            } elseif {$case ne "held"} {
                error "dynamic: unknown operand case '$case' of a [type $array title] array"
            }
        }
    }

    # Connect the array
    set nodes {}
    foreach name $ports {
        if {$name eq "VDD"} {
            lappend nodes VDD_$case
        } elseif {$name eq "VSS"} {
            lappend nodes VSS
        } elseif {$name eq $clock} {
            lappend nodes $clock_node
        } elseif {$name eq $sum_clock} {
            lappend nodes $sum_node
        } elseif {[regexp {^[AB][0-7]$} $name]} {
            lappend nodes [expr {$case eq "held" ? "R$name" : "${case}_$name"}]
        } else {
            lappend nodes ${case}_$name
        }
    }
    lappend lines "X$case [join $nodes { }] [type $array cell]"
    foreach name [add8::output_ports $array] {
        lappend lines "CL${case}_$name ${case}_$name 0 ${add8::load_ff}f"
    }
    return $lines
}

# Give the nodes of one case that the measurement reads
proc dynamic::probes {array case clocking} {
    set probes [list v(${case}_[type $array clock]) v(${case}_CI)]
    if {$clocking eq "delayed"} {
        lappend probes v(${case}_[type $array sum_clock])
    }
    for {set k 1} {$k <= 7} {incr k} {
        lappend probes v(x$case.C$k)
    }
    foreach name [add8::output_ports $array] {
        lappend probes v(${case}_$name)
    }
    lappend probes i(VDD_$case) i(VCK_$case)
    if {[gated $case]} {
        lappend probes i(VGT_$case)
    }
    return $probes
}

# Write one dynamic deck
proc dynamic::write_deck {name settings vectors path} {
    variable sum_delay_ns
    set array [dict get $settings array]
    set clocking [dict get $settings clocking]
    set cases [dict get $settings cases]
    set count [llength $vectors]
    set stop [stop_ns $vectors]
    set clock [type $array clock]
    set sum_clock [type $array sum_clock]
    set inverted [expr {![type $array evaluate]}]

    set lines [list "* Eight-bit dynamic ripple bench: [type $array title], $sum_clock $clocking" \
        "* Written by benches/add8_dynamic.tcl from tests/cases/add8_vectors.txt; run make benches." \
        "" "VDRV VDRV 0 {vdd}" "VSS VSS 0 0" ""]

    # Drive the raw inputs through kit inverters
    lappend lines "* Drive the raw inputs"
    lassign [schedule $vectors] times levels
    dict for {port list} $levels {
        lappend lines [pwl $port DR$port $times $list 1] "XD$port R$port DR$port VDRV VSS sg13g2_inv_1"
    }
    lappend lines ""

    # Drive the raw clocks
    lappend lines "* Drive the raw clocks"
    lassign [clock_wave $count 0] times list
    lappend lines [pwl $clock C$clock $times $list $inverted]
    if {$clocking eq "delayed"} {
        lassign [clock_wave $count $sum_delay_ns] times list
        lappend lines [pwl $sum_clock CKS $times $list $inverted]
    }
    lappend lines ""

    set ports [regexp -all -inline {\S+} [add8::cell_ports [type $array cell]]]
    set probes {}
    foreach case $cases {
        lappend lines {*}[instance $array $case $clocking $ports] ""
        lappend probes {*}[probes $array $case $clocking]
    }

    lappend lines [format ".tran 1p %.3fn 0 %.3fn" $stop $add8::max_step_ns] "" \
        ".control" \
        "  set num_threads = 1" \
        "  run" \
        "  set wr_singlescale" \
        "  set wr_vecnames" \
        "  option numdgt = 9" \
        "  wrdata add8.data [join $probes { }]" \
        ".endc" \
        ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Give the name of the waveform file of one scale
proc dynamic::scale_file {scale} {
    format add8_s%04d.data [expr {round($scale * 1000)}]
}

# Write the deck that runs the adopted case at every scale of the cycle
#
# Only the dynamic cycles run, and each scale is a run of its own after
# alterparam and reset, so every source time is an expression of scale.
proc dynamic::write_period_deck {array vectors path} {
    variable period_case
    variable period_clocking
    variable scales
    set count [llength $vectors]
    set clock [type $array clock]
    set lines [list "* Eight-bit dynamic ripple bench: shortest period of the [type $array title] array" \
        "* Written by benches/add8_dynamic.tcl from tests/cases/add8_vectors.txt; run make benches." \
        "" ".param scale=1" "VDRV VDRV 0 {vdd}" "VSS VSS 0 0" ""]

    # Drive the raw inputs and clocks on the scaled cycle
    lappend lines "* Drive the raw inputs"
    set times {}
    set levels {}
    set index 0
    foreach vector $vectors {
        lappend times [start_ns $index]
        dict for {name level} [add8::input_levels dmla $vector] {
            dict lappend levels $name $level
        }
        incr index
    }
    dict for {port list} $levels {
        lappend lines [pwl $port DR$port $times $list 1 1 $dynamic::operand_late_ps] "XD$port R$port DR$port VDRV VSS sg13g2_inv_1"
    }
    lassign [clock_wave $count 0] times list
    lappend lines "" "* Drive the raw clock" \
        [pwl $clock C$clock [lrange $times 0 end-2] [lrange $list 0 end-2] [expr {![type $array evaluate]}] 1] ""

    set ports [regexp -all -inline {\S+} [add8::cell_ports [type $array cell]]]
    lappend lines {*}[instance $array $period_case $period_clocking $ports] ""

    # Run every scale
    lappend lines ".control" "  set num_threads = 1" "  set wr_singlescale" "  set wr_vecnames" "  option numdgt = 9"
    foreach scale $scales {
        set stop [expr {([start_ns $count]) * $scale + $add8::tail_ns}]
        lappend lines "  alterparam scale=$scale" "  reset" \
            [format "  tran 1p %.4fn 0 %.3fn" $stop $add8::max_step_ns] \
            "  wrdata [scale_file $scale] [join [probes $array $period_case $period_clocking] { }]"
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Write every dynamic deck into a folder
proc dynamic::build {folder} {
    variable decks
    file mkdir $folder
    set vectors [add8::read_vectors [file join $add8::root tests cases add8_vectors.txt]]
    dict for {name settings} $decks {
        set path [file join $folder $name.sp]
        write_deck $name $settings $vectors $path
        puts "dynamic: wrote $path"
    }
    dict for {name array} $dynamic::period_decks {
        set path [file join $folder $name.sp]
        write_period_deck $array $vectors $path
        puts "dynamic: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/add8_dynamic.tcl FOLDER"
        exit 2
    }
    if {[catch {dynamic::build [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
