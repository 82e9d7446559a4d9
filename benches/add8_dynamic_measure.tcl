# Dynamic ripple measurement

source [file join [file dirname [file normalize [info script]]] add8_dynamic.tcl]
source [file join [file dirname [file normalize [info script]]] add8_measure.tcl]

namespace eval dynamic {}

# Give the rising crossing of half the supply of a clock in [t0, t1], in s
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

# Fail where a carry is not precharged when KA rises
proc dynamic::check_precharged {data case index vdd ka} {
    set times [measure::column $data time]
    foreach node [carry_nodes $case] {
        set value [measure::value_at $times [measure::column $data v($node)] $ka]
        if {$value > 0.1 * $vdd} {
            error "measure: $node is at [format %.3f $value] V when KA rises in cycle $index, not precharged"
        }
    }
}

# Give the arrival of every carry that ends high in one evaluation, in s
proc dynamic::carry_arrivals {data case index vdd ka} {
    set times [measure::column $data time]
    set t1 [expr {[sample_ns $index] * 1e-9}]
    set arrivals {}
    set k 0
    foreach node [carry_nodes $case] {
        incr k
        set values [measure::column $data v($node)]
        if {[measure::value_at $times $values $t1] > $vdd / 2.0} {
            dict set arrivals $k [measure::last_crossing $times $values [expr {$vdd / 2.0}] $ka $t1 "$node of cycle $index"]
        }
    }
    return $arrivals
}

# Count the sampled outputs of one case off by more than 10% of VDD
proc dynamic::errors {data case vectors expected vdd} {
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
        foreach name [add8::output_ports dmla] bit [split $bits ""] {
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
proc dynamic::ripple_slope {data case vectors settled vdd} {
    set slopes {}
    foreach index [add8::indices $vectors rise] {
        lassign [lindex $settled $index] ka
        set arrivals [carry_arrivals $data $case $index $vdd $ka]
        if {[dict size $arrivals] != 8} {
            error "measure: $case cycle $index is a full ripple, but not every carry rose after KA"
        }
        lappend slopes [measure::slope [dict keys $arrivals] [dict values $arrivals]]
    }
    if {[llength $slopes] != 2} {
        error "measure: [llength $slopes] full ripples in the vectors where two are due"
    }
    lindex [measure::worst $slopes] 0
}

# Measure one operand case and return its figures
proc dynamic::case_figures {data case clocking vectors expected vdd} {
    set times [measure::column $data time]
    set figures [dict create errors [errors $data $case $vectors $expected $vdd]]

    # Time every cycle from KA rising
    set margins {}
    set spans {}
    set sum_spans {}
    set settled {}
    for {set i 0} {$i < [llength $vectors]} {incr i} {
        set t0 [expr {[start_ns $i] * 1e-9}]
        set t1 [expr {[sample_ns $i] * 1e-9}]
        set ka [clock_edge $data ${case}_KA $vdd $t0 $t1 "${case}_KA of cycle $i"]
        set ksa [expr {$clocking eq "delayed" ? [clock_edge $data ${case}_KSA $vdd $t0 $t1 "${case}_KSA of cycle $i"] : $ka}]
        if {$case in $dynamic::untimed} {
            lappend settled [list $ka $ka $ksa]
            continue
        }
        if {$case ni $dynamic::unprecharged} {
            check_precharged $data $case $i $vdd $ka
        }

        # Take the last carry to move after KA in either direction, since a
        # held operand can also lower a carry that did not precharge
        set moved [last_move $data [carry_nodes $case] $vdd $ka $t1]
        set last $ka
        if {$moved ne ""} {
            set last [expr {max($ka, $moved)}]
            lappend spans [expr {$last - $ka}]
        }
        lappend margins [expr {$ksa - $last}]
        lappend settled [list $ka $last $ksa]
        set sum_last [last_move $data [lmap k {0 1 2 3 4 5 6 7} {string cat ${case}_S $k}] $vdd $ka $t1]
        if {$sum_last ne ""} {
            lappend sum_spans [expr {$sum_last - $ka}]
        }
    }

    # Leave the ripple timing out where the carries do not precharge
    if {$case ni $dynamic::untimed} {
        dict set figures ka_to_sum_ps [expr {[lindex [measure::worst $sum_spans] 0] * 1e12}]
        dict set figures ka_to_carry_ps [expr {[lindex [measure::worst $spans] 0] * 1e12}]
        dict set figures sum_margin_ps [expr {-[lindex [measure::worst [lmap margin $margins {expr {-$margin}}]] 0] * 1e12}]
        dict set figures rise_ps_per_bit [expr {[ripple_slope $data $case $vectors $settled $vdd] * 1e12}]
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
        lassign [lindex $settled $index] ka last ksa
        set start [expr {[start_ns $index] * 1e-9}]
        set precharge [expr {$precharge + [measure::energy $times $supply $vdd $start $ka]}]
        if {$ksa > $last && $case ni $dynamic::untimed} {
            set window [expr {$window + [measure::energy $times $supply $vdd $last $ksa]}]
        }
    }
    dict set figures precharge_fj_per_add [expr {$precharge / $count * 1e15}]
    if {$clocking eq "delayed" && $case ni $dynamic::untimed} {
        dict set figures sum_contention_fj_per_add [expr {$window / $count * 1e15}]
    }
    return $figures
}

# Measure one run of a dynamic deck and return its figures as a dict
#
# Each figure of a case is named with the case, and the precharge
# contention of each case is its precharge energy over that of the
# conditioned operands.
proc dynamic::run {deck data_path vdd} {
    variable decks
    if {![dict exists $decks $deck]} {
        error "measure: no dynamic deck '$deck'"
    }
    set settings [dict get $decks $deck]
    set vectors [add8::read_vectors [file join $add8::root tests cases add8_vectors.txt]]
    set expected [add8::read_expected [file join $add8::root tests cases add8_expected_dmla.txt] [llength $vectors]]
    set data [measure::read_data $data_path]
    set result {}
    set base {}
    foreach case [dict get $settings cases] {
        set figures [case_figures $data $case [dict get $settings clocking] $vectors $expected $vdd]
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
proc dynamic::period_run {folder vdd} {
    variable scales
    variable period_case
    set vectors [add8::read_vectors [file join $add8::root tests cases add8_vectors.txt]]
    set expected [add8::read_expected [file join $add8::root tests cases add8_expected_dmla.txt] [llength $vectors]]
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
            foreach name [add8::output_ports dmla] bit [split $bits ""] {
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
        && [lindex $argv 0] eq $dynamic::period_deck} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![info exists ::env(SIGNOFF_VDD)]} {
        puts stderr "measure: SIGNOFF_DIR or SIGNOFF_VDD is not set"
        exit 1
    }
    puts "measure: reading the scaled runs in $::env(SIGNOFF_DIR)"
    if {[catch {dynamic::period_run $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)} figures]} {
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
        puts stderr "usage: tclsh benches/add8_dynamic_measure.tcl [join [concat [dict keys $dynamic::decks] $dynamic::period_deck] |]"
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
