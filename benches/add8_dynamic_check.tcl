# Dynamic ripple check
#
# Holds the figures of each DML array's dynamic decks against their second
# source: the array's deck from benches/add8_dynamic_second.tcl, which ngspice
# measures by itself, and, for the sum margins and the shortest period, a hand
# calculation from that deck's figures and the cycle's timing.

source [file join [file dirname [file normalize [info script]]] add8_dynamic_second.tcl]
source [file join $add8::root char corners.tcl]

namespace eval dcheck {
    # Tolerances of the second source, as for the static ripple benches
    variable delay_tolerance 0.30
    variable energy_tolerance 0.25

    # Each figure of a clocking's deck, the second source's figure that it is
    # held to, and its kind; RIPPLE stands for rise or fall, the carries'
    # move in evaluation
    variable pairs {
        tied energy_fj_per_add_conditioned second_energy_fj_per_add_cond energy
        tied clock_fj_per_add_conditioned second_clock_fj_per_add_cond energy
        tied gate_fj_per_add_conditioned second_gate_fj_per_add_cond energy
        tied precharge_fj_per_add_conditioned second_precharge_fj_per_add_cond energy
        tied contention_fj_per_add_held second_contention_fj_per_add_held energy
        tied RIPPLE_ps_per_bit_conditioned second_RIPPLE_ps_per_bit_cond delay
        tied ka_to_carry_ps_conditioned second_ka_to_carry_ps_cond delay
        tied ka_to_sum_ps_conditioned second_ka_to_sum_ps_cond delay
        delayed sum_contention_fj_per_add_conditioned second_sum_contention_fj_per_add_dcond energy
    }
}

# Give the name of one deck of an array, from the tables of the deck writers
#
# role is a clocking (tied or delayed), period or second, and exactly one
# deck must answer it.
proc dcheck::deck {array role} {
    if {![dict exists $second::decks $array]} {
        error "dcheck: no dynamic array '$array'"
    }
    switch -- $role {
        second { return [dict get $second::decks $array] }
        period { set found [dict keys [dict filter $dynamic::period_decks value $array]] }
        default {
            set found {}
            dict for {name settings} $dynamic::decks {
                if {[dict get $settings array] eq $array && [dict get $settings clocking] eq $role} {
                    lappend found $name
                }
            }
        }
    }
    if {[llength $found] != 1} {
        error "dcheck: [llength $found] $role decks of array '$array' where one is due"
    }
    lindex $found 0
}

# Give the pairs of an array as deck, figure, second-source figure and kind
proc dcheck::array_pairs {array} {
    variable pairs
    set map [list RIPPLE [dynamic::type $array ripple]]
    set result {}
    foreach {role figure source kind} $pairs {
        lappend result [deck $array $role] [string map $map $figure] [string map $map $source] $kind
    }
    return $result
}

# Read the figures that one run printed, failing where any named one is
# missing or is not a number
proc dcheck::read_log {path names} {
    set found {}
    foreach line [split [add8::read_text $path dcheck "bench log"] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "dcheck: $path gives $name as '$value', which is not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "dcheck: $path has no $name"
        }
    }
    return $found
}

# Read every run of an array that the check needs, as a dict of deck and
# figures
proc dcheck::read_runs {folder corner array} {
    set second [deck $array second]
    set names [dict create $second {} [deck $array tied] {sum_margin_ps_conditioned} \
        [deck $array delayed] {sum_margin_ps_conditioned} [deck $array period] {min_period_ps}]
    foreach {deck figure source kind} [array_pairs $array] {
        dict lappend names $deck $figure
        dict lappend names $second $source
    }
    dict lappend names $second second_ka_to_carry_ps_dcond
    set runs {}
    dict for {deck list} $names {
        set log [expr {$deck eq $second ? "run.log" : "post.log"}]
        dict set runs $deck [read_log [file join $folder $deck $corner $log] $list]
    }
    return $runs
}

# Compare a figure with its second source and give a line for the report
proc dcheck::compare {what measured predicted tolerance} {
    if {$predicted == 0} {
        error "dcheck: $what has a second source of zero"
    }
    set ratio [expr {double($measured) / $predicted}]
    set ok [expr {abs($ratio - 1.0) <= $tolerance}]
    set line [format "%-56s bench %9.2f  second %9.2f  ratio %.3f  %s" $what $measured $predicted $ratio \
        [expr {$ok ? "ok" : "FAIL (more than [expr {round($tolerance * 100)}]% apart)"}]]
    list $ok $line
}

# Give the scaled periods of the period deck in ps, shortest first
proc dcheck::periods {} {
    lsort -integer [lmap scale $dynamic::scales {expr {round([dynamic::period_ns] * $scale * 1000)}}]
}

# Give the shortest period in ps that a hand calculation allows: the
# evaluation phase, less the sampling lead, must hold the last sum
proc dcheck::predicted_period {ka_to_sum_ps} {
    set share [expr {$dynamic::evaluate_ns / [dynamic::period_ns]}]
    foreach period [periods] {
        if {$share * $period - $add8::sample_before_ns * 1000 >= $ka_to_sum_ps} {
            return $period
        }
    }
    error "dcheck: no period of the deck holds a last sum [format %.0f $ka_to_sum_ps] ps after KA"
}

# Compare the shortest period with the hand calculation: they may be one
# step of the deck's periods apart, not more
proc dcheck::compare_period {what measured predicted} {
    set list [periods]
    set i [lsearch -exact $list [expr {round($measured)}]]
    set j [lsearch -exact $list $predicted]
    if {$i < 0} {
        error "dcheck: $what of $measured ps is not a period of the deck"
    }
    set ok [expr {abs($i - $j) <= 1}]
    set line [format "%-56s bench %9.0f  second %9.0f  %s" $what $measured $predicted \
        [expr {$ok ? "ok" : "FAIL (more than one step apart)"}]]
    list $ok $line
}

# Check one array at one corner and return the failures and the report lines
proc dcheck::run {folder corner array} {
    variable delay_tolerance
    variable energy_tolerance
    set second [deck $array second]
    set tied [deck $array tied]
    set delayed [deck $array delayed]
    set period [deck $array period]
    set runs [read_runs $folder $corner $array]
    set reference [dict get $runs $second]
    set failures 0
    set lines {}
    set checks {}
    foreach {deck figure source kind} [array_pairs $array] {
        lappend checks "$deck.$figure $corner" [dict get $runs $deck $figure] [dict get $reference $source] \
            [expr {$kind eq "energy" ? $energy_tolerance : $delay_tolerance}]
    }

    # Work the sum margins by hand from the second source's last carry
    lappend checks "$tied.sum_margin_ps_conditioned $corner" \
        [dict get $runs $tied sum_margin_ps_conditioned] \
        [expr {-[dict get $reference second_ka_to_carry_ps_cond]}] $delay_tolerance
    lappend checks "$delayed.sum_margin_ps_conditioned $corner" \
        [dict get $runs $delayed sum_margin_ps_conditioned] \
        [expr {$dynamic::sum_delay_ns * 1000 - [dict get $reference second_ka_to_carry_ps_dcond]}] $delay_tolerance
    foreach {what measured predicted tolerance} $checks {
        lassign [compare $what $measured $predicted $tolerance] ok line
        incr failures [expr {!$ok}]
        lappend lines $line
    }

    # Work the shortest period by hand from the second source's last sum
    lassign [compare_period "$period.min_period_ps $corner" \
        [dict get $runs $period min_period_ps] \
        [predicted_period [dict get $reference second_ka_to_sum_ps_cond]]] ok line
    incr failures [expr {!$ok}]
    lappend lines $line
    list $failures $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/add8_dynamic_check.tcl SIGNOFF_SPEC_FOLDER"
        exit 2
    }
    if {[catch {corners::read [file join $add8::root signoff iccarry.limits.toml]} all]} {
        puts stderr $all
        exit 1
    }
    puts "dcheck: reading the dynamic benches under [lindex $argv 0]"
    set failures 0
    foreach array [dict keys $second::decks] {
        foreach corner [dict keys $all] {
            if {[catch {dcheck::run [lindex $argv 0] $corner $array} result]} {
                puts stderr $result
                exit 1
            }
            lassign $result count lines
            puts [join $lines \n]
            incr failures $count
        }
    }
    if {$failures > 0} {
        puts "dcheck: $failures failures"
        exit 1
    }
    puts "dcheck: pass"
}
