# Dynamic ripple measurement

source [file join [file dirname [file normalize [info script]]] add8_dynamic.tcl]
source [file join [file dirname [file normalize [info script]]] add8_measure.tcl]

namespace eval dynamic {}

# Give the last crossing of half the supply of a clock in [t0, t1], in s,
# which is its evaluating edge in a cycle's window
proc dynamic::clock_edge {data node vdd t0 t1 what} {
    measure::last_crossing [measure::column $data time] [measure::column $data v($node)] [expr {$vdd / 2.0}] $t0 $t1 $what
}

# Give the carry nodes of a case, into bits 1 to 8
proc dynamic::carry_nodes {case} {
    concat [lmap k {1 2 3 4 5 6 7} {string cat x$case.C $k}] ${case}_CO
}

# Give the last time that any of the nodes crosses half the supply in
# [t0, t1], in s, or nothing where none moves
proc dynamic::last_move {data nodes vdd t0 t1} {
    set times [measure::column $data time]
    set last {}
    foreach node $nodes {
        if {![catch {measure::last_crossing $times [measure::column $data v($node)] [expr {$vdd / 2.0}] $t0 $t1 $node} crossing]} {
            if {$last eq "" || $crossing > $last} {
                set last $crossing
            }
        } elseif {![string match "*does not cross*" $crossing]} {
            error $crossing
        }
    }
    return $last
}

# Fail where a carry is not within 10% of VDD of its precharge level at
# the evaluating clock edge
proc dynamic::check_precharged {data array case index vdd edge} {
    set times [measure::column $data time]
    set level [expr {[type $array precharged] * $vdd}]
    foreach node [carry_nodes $case] {
        set value [measure::value_at $times [measure::column $data v($node)] $edge]
        if {abs($value - $level) > 0.1 * $vdd} {
            error "measure: $node is at [format %.3f $value] V when [edge_words $array] in cycle $index, not precharged"
        }
    }
}

# Give the arrival of every carry that ends away from its precharge level
# in one evaluation, in s
proc dynamic::carry_arrivals {data array case index vdd edge} {
    set times [measure::column $data time]
    set t1 [expr {[sample_ns $index] * 1e-9}]
    set arrivals {}
    set k 0
    foreach node [carry_nodes $case] {
        incr k
        set values [measure::column $data v($node)]
        set high [expr {[measure::value_at $times $values $t1] > $vdd / 2.0}]
        if {$high != [type $array precharged]} {
            dict set arrivals $k [measure::last_crossing $times $values [expr {$vdd / 2.0}] $edge $t1 "$node of cycle $index"]
        }
    }
    return $arrivals
}

# Count the sampled outputs of one case off by more than 10% of VDD
proc dynamic::errors {data array case vectors expected vdd} {
    set times [measure::column $data time]
    set count [llength $vectors]
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        lappend samples [sample_ns $i] [lindex $expected $i]
    }
    set j 0
    foreach index [exit_indices $vectors] {
        lappend samples [exit_sample_ns $count $j] [lindex $expected $index]
        incr j
    }
    set errors 0
    foreach {t bits} $samples {
        foreach name [add8::output_ports $array] bit [split $bits ""] {
            set value [measure::value_at $times [measure::column $data v(${case}_$name)] [expr {$t * 1e-9}]]
            if {abs($value - $bit * $vdd) > 0.1 * $vdd} {
                incr errors
                puts "measure: $case at [format %.3f $t] ns, $name at [format %.3f $value] V where $bit is due"
            }
        }
    }
    return $errors
}

# Give the worse carry delay per bit of the two full ripples, in s
#
# A full ripple takes every carry away from its precharge level, so Type A
# takes the rising ripples and Type B the falling ones.
proc dynamic::ripple_slope {data array case vectors settled vdd} {
    set slopes {}
    set kind [type $array ripple]
    foreach index [add8::indices $vectors $kind] {
        lassign [lindex $settled $index] edge
        set arrivals [carry_arrivals $data $array $case $index $vdd $edge]
        if {[dict size $arrivals] != 8} {
            set verb [expr {$kind eq "rise" ? "rose" : "fell"}]
            error "measure: $case cycle $index is a full ripple, but not every carry $verb after [type $array clock]"
        }
        lappend slopes [measure::slope [dict keys $arrivals] [dict values $arrivals]]
    }
    if {[llength $slopes] != 2} {
        error "measure: [llength $slopes] full ripples in the vectors where two are due"
    }
    lindex [measure::worst $slopes] 0
}

# Measure one operand case and return its figures
#
# Every time is taken from the evaluating clock edge (KA rising, KB
# falling), and the figures keep Type A's names ka_to_carry_ps and
# ka_to_sum_ps for both types. The carry delay per bit is named by the
# carries' move in evaluation, rise_ps_per_bit or fall_ps_per_bit.
proc dynamic::case_figures {data array case clocking vectors expected vdd} {
    set times [measure::column $data time]
    set figures [dict create errors [errors $data $array $case $vectors $expected $vdd]]
    set clock ${case}_[type $array clock]
    set sum_clock ${case}_[type $array sum_clock]

    # Time every cycle from the evaluating edge
    set margins {}
    set spans {}
    set sum_spans {}
    set settled {}
    for {set i 0} {$i < [llength $vectors]} {incr i} {
        set t0 [expr {[start_ns $i] * 1e-9}]
        set t1 [expr {[sample_ns $i] * 1e-9}]
        set edge [clock_edge $data $clock $vdd $t0 $t1 "$clock of cycle $i"]
        set sum_edge [expr {$clocking eq "delayed" ? [clock_edge $data $sum_clock $vdd $t0 $t1 "$sum_clock of cycle $i"] : $edge}]
        if {$case in $dynamic::untimed} {
            lappend settled [list $edge $edge $sum_edge]
            continue
        }
        if {$case ni $dynamic::unprecharged} {
            check_precharged $data $array $case $i $vdd $edge
        }

        # Take the last carry to move after the edge in either direction,
        # since a held operand can also move a carry back that did not
        # precharge
        set moved [last_move $data [carry_nodes $case] $vdd $edge $t1]
        set last $edge
        if {$moved ne ""} {
            set last [expr {max($edge, $moved)}]
            lappend spans [expr {$last - $edge}]
        }
        lappend margins [expr {$sum_edge - $last}]
        lappend settled [list $edge $last $sum_edge]
        set sum_last [last_move $data [lmap k {0 1 2 3 4 5 6 7} {string cat ${case}_S $k}] $vdd $edge $t1]
        if {$sum_last ne ""} {
            lappend sum_spans [expr {$sum_last - $edge}]
        }
    }

    # Leave the ripple timing out where the carries do not precharge
    if {$case ni $dynamic::untimed} {
        dict set figures ka_to_sum_ps [expr {[lindex [measure::worst $sum_spans] 0] * 1e12}]
        dict set figures ka_to_carry_ps [expr {[lindex [measure::worst $spans] 0] * 1e12}]
        dict set figures sum_margin_ps [expr {-[lindex [measure::worst [lmap margin $margins {expr {-$margin}}]] 0] * 1e12}]
        dict set figures [type $array ripple]_ps_per_bit [expr {[ripple_slope $data $array $case $vectors $settled $vdd] * 1e12}]
    }

    # Take the energy of the random additions, the precharges and the
    # windows from the last carry to KSA
    set random [add8::indices $vectors random]
    if {[llength $random] == 0} {
        error "measure: no random vector"
    }
    set supply [measure::column $data i(VDD_$case)]
    set clock [measure::column $data i(VCK_$case)]
    set t0 [expr {[start_ns [lindex $random 0]] * 1e-9}]
    set t1 [expr {[start_ns [expr {[lindex $random end] + 1}]] * 1e-9}]
    set count [llength $random]
    dict set figures energy_fj_per_add [expr {[measure::energy $times $supply $vdd $t0 $t1] / $count * 1e15}]
    dict set figures clock_fj_per_add [expr {[measure::energy $times $clock $vdd $t0 $t1] / $count * 1e15}]
    set total [expr {[dict get $figures energy_fj_per_add] + [dict get $figures clock_fj_per_add]}]
    if {[gated $case]} {
        set gates [measure::column $data i(VGT_$case)]
        dict set figures gate_fj_per_add [expr {[measure::energy $times $gates $vdd $t0 $t1] / $count * 1e15}]
        set total [expr {$total + [dict get $figures gate_fj_per_add]}]
    }
    dict set figures total_fj_per_add $total
    set precharge 0.0
    set window 0.0
    foreach index $random {
        lassign [lindex $settled $index] edge last sum_edge
        set start [expr {[start_ns $index] * 1e-9}]
        set precharge [expr {$precharge + [measure::energy $times $supply $vdd $start $edge]}]
        if {$sum_edge > $last && $case ni $dynamic::untimed} {
            set window [expr {$window + [measure::energy $times $supply $vdd $last $sum_edge]}]
        }
    }
    dict set figures precharge_fj_per_add [expr {$precharge / $count * 1e15}]
    if {$clocking eq "delayed" && $case ni $dynamic::untimed} {
        dict set figures sum_contention_fj_per_add [expr {$window / $count * 1e15}]
    }
    return $figures
}

# Give the folder of the vectors and expected outputs
proc dynamic::cases_folder {folder} {
    expr {$folder eq "" ? [file join $add8::root tests cases] : $folder}
}

# Measure one run of a dynamic deck and return its figures as a dict
#
# Each figure of a case is named with the case, and the precharge
# contention of each case is its precharge energy over that of the
# conditioned operands. The vectors and the array's expected outputs are
# read from tests/cases unless another folder is given.
proc dynamic::run {deck data_path vdd {cases ""}} {
    variable decks
    if {![dict exists $decks $deck]} {
        error "measure: no dynamic deck '$deck'"
    }
    set settings [dict get $decks $deck]
    set array [dict get $settings array]
    set cases [cases_folder $cases]
    set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
    set expected [add8::read_expected [file join $cases add8_expected_$array.txt] [llength $vectors]]
    set data [measure::read_data $data_path]
    set result {}
    set base {}
    foreach case [dict get $settings cases] {
        set figures [case_figures $data $array $case [dict get $settings clocking] $vectors $expected $vdd]
        if {$case eq "conditioned"} {
            set base [dict get $figures precharge_fj_per_add]
        } elseif {$base eq ""} {
            error "measure: the conditioned case must come first"
        } else {
            dict set figures contention_fj_per_add [expr {[dict get $figures precharge_fj_per_add] - $base}]
        }
        dict for {name value} $figures {
            dict set result ${name}_$case $value
        }
    }
    return $result
}

# Count the errors of the adopted case at every scale of the cycle
#
# The shortest period is the shortest scaled cycle at which every vector
# adds, and every longer one too. Each scale's errors are given as well.
proc dynamic::period_run {array folder vdd {cases ""}} {
    variable scales
    variable period_case
    set cases [cases_folder $cases]
    set vectors [add8::read_vectors [file join $cases add8_vectors.txt]]
    set expected [add8::read_expected [file join $cases add8_expected_$array.txt] [llength $vectors]]
    set result {}
    set shortest {}
    set failed 0
    foreach scale [lsort -real -decreasing $scales] {
        set data [measure::read_data [file join $folder [scale_file $scale]]]
        set times [measure::column $data time]
        set errors 0
        set index 0
        foreach bits $expected {
            set t [expr {(([start_ns $index] + [period_ns]) * $scale - $add8::sample_before_ns) * 1e-9}]
            foreach name [add8::output_ports $array] bit [split $bits ""] {
                set value [measure::value_at $times [measure::column $data v(${period_case}_$name)] $t]
                if {abs($value - $bit * $vdd) > 0.1 * $vdd} {
                    incr errors
                }
            }
            incr index
        }
        set period [expr {round([period_ns] * $scale * 1000)}]
        puts "measure: $errors errors at a period of $period ps"
        dict set result errors_at_${period}_ps $errors
        if {$errors > 0} {
            set failed 1
        } elseif {!$failed} {
            set shortest $period
        }
    }
    if {$shortest eq ""} {
        error "measure: the adopted case does not add every vector even at a period of [expr {round([period_ns] * 1000)}] ps"
    }
    dict set result min_period_ps $shortest
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && [llength $argv] == 1 && [dict exists $dynamic::period_decks [lindex $argv 0]]} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![info exists ::env(SIGNOFF_VDD)]} {
        puts stderr "measure: SIGNOFF_DIR or SIGNOFF_VDD is not set"
        exit 1
    }
    set array [dict get $dynamic::period_decks [lindex $argv 0]]
    puts "measure: reading the scaled runs of the [dynamic::type $array title] array in $::env(SIGNOFF_DIR)"
    if {[catch {dynamic::period_run $array $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || ![dict exists $dynamic::decks [lindex $argv 0]]} {
        puts stderr "usage: tclsh benches/add8_dynamic_measure.tcl [join [concat [dict keys $dynamic::decks] [dict keys $dynamic::period_decks]] |]"
        exit 2
    }
    set deck [lindex $argv 0]
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "measure: $name is not set"
            exit 1
        }
    }
    puts "measure: reading $::env(SIGNOFF_DIR)/add8.data for $deck"
    if {[catch {dynamic::run $deck [file join $::env(SIGNOFF_DIR) add8.data] $::env(SIGNOFF_VDD)} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
