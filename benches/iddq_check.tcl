# Quiescent current check

source [file join [file dirname [file normalize [info script]]] iddq.tcl]
source [file join $iddq::root char liberty_read.tcl]
source [file join $iddq::root char corners.tcl]

namespace eval iddq_check {
    variable tolerance 0.05
}

# Give every figure that the slice deck must print
proc iddq_check::slice_figures {} {
    set names {}
    for {set state 0} {$state < 8} {incr state} {
        lappend names state_[iddq::state_name $state]_na
    }
    lappend names max_na
}

# Read the figures that one run of a deck printed
proc iddq_check::read_log {path names} {
    set found {}
    foreach line [split [add8::read_text $path iddq_check "bench log"] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "iddq_check: $path gives $name as '$value', which is not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "iddq_check: $path has no $name"
        }
    }
    return $found
}

# Give the state (4 A + 2 B + CI) of a leakage condition such as !A&B&CI
proc iddq_check::when_state {when} {
    set levels {}
    foreach term [split $when &] {
        if {![regexp {^(!?)(A|B|CI)$} [string trim $term] -> bar name] || [dict exists $levels $name]} {
            error "iddq_check: leakage condition '$when' does not name A, B and CI once each"
        }
        dict set levels $name [expr {$bar eq ""}]
    }
    if {[dict size $levels] != 3} {
        error "iddq_check: leakage condition '$when' does not name A, B and CI once each"
    }
    expr {4 * [dict get $levels A] + 2 * [dict get $levels B] + [dict get $levels CI]}
}

# Give the Liberty leakage of every state of a cell as a current in nA
proc iddq_check::leakage_na {library cell vdd} {
    set groups [libread::children $library cell $cell]
    if {[llength $groups] != 1} {
        error "iddq_check: the Liberty holds [llength $groups] cells named $cell"
    }
    set result {}
    foreach group [libread::children [lindex $groups 0] leakage_power] {
        set when [string trim [libread::attribute $group when] \"]
        set value [libread::attribute $group value]
        if {![string is double -strict $value]} {
            error "iddq_check: leakage of '$when' is '$value', which is not a number"
        }
        set state [when_state $when]
        if {[dict exists $result $state]} {
            error "iddq_check: $cell has two leakage values for '$when'"
        }
        dict set result $state [expr {$value / $vdd * 1e-3}]
    }
    if {[dict size $result] != 8} {
        error "iddq_check: $cell has leakage for [dict size $result] of its 8 states"
    }
    return $result
}

# Compare a figure with its second source and give a line for the report
proc iddq_check::compare {what measured predicted} {
    variable tolerance
    if {$predicted <= 0} {
        error "iddq_check: $what has a second source of $predicted"
    }
    set ratio [expr {$measured / $predicted}]
    set ok [expr {abs($ratio - 1.0) <= $tolerance}]
    set line [format "%-28s bench %9.4f nA  Liberty %9.4f nA  ratio %.3f  %s" $what $measured $predicted $ratio \
        [expr {$ok ? "ok" : "FAIL (more than [expr {round($tolerance * 100)}]% apart)"}]]
    list $ok $line
}

# Give the greatest sum of the slices' leakage over the array's vectors,
# with the index of its vector
proc iddq_check::array_prediction {leakage vectors} {
    set worst -1.0
    set worst_index -1
    set index 0
    foreach vector $vectors {
        set total 0.0
        foreach state [iddq::slice_states [dict get $vector A] [dict get $vector B] [dict get $vector CI]] {
            set total [expr {$total + [dict get $leakage $state]}]
        }
        if {$total > $worst} {
            set worst $total
            set worst_index $index
        }
        incr index
    }
    list $worst $worst_index
}

# Hold each type's slice states and worst, and its array's worst, against
# the Liberty leakage of the slice
proc iddq_check::run {folder liberty_folder vector_path corners vdds} {
    set vectors [iddq::read_vectors $vector_path]
    set failures 0
    set lines {}
    foreach corner $corners vdd $vdds {
        set library [libread::read [file join $liberty_folder iccarry_$corner.lib]]
        dict for {type settings} $iddq::types {
            set slice_deck iddq_$type
            set array_deck iddq_add8_$type
            set leakage [leakage_na $library [dict get $settings slice] $vdd]

            # Compare the slice state by state
            set figures [read_log [file join $folder $slice_deck $corner run.log] [slice_figures]]
            set worst 0.0
            for {set state 0} {$state < 8} {incr state} {
                set name [iddq::state_name $state]
                set predicted [dict get $leakage $state]
                set worst [expr {max($worst, $predicted)}]
                lassign [compare "$slice_deck $corner state $name" [dict get $figures state_${name}_na] $predicted] ok line
                incr failures [expr {!$ok}]
                lappend lines $line
            }
            lassign [compare "$slice_deck $corner max_na" [dict get $figures max_na] $worst] ok line
            incr failures [expr {!$ok}]
            lappend lines $line

            # Compare the array's worst vector with the worst sum over slices
            set figures [read_log [file join $folder $array_deck $corner run.log] {max_na worst_vector}]
            lassign [array_prediction $leakage $vectors] predicted index
            lassign [compare "$array_deck $corner max_na" [dict get $figures max_na] $predicted] ok line
            incr failures [expr {!$ok}]
            lappend lines [format "%s  (vector %d, Liberty's vector %d)" $line [expr {int([dict get $figures worst_vector])}] $index]
        }
    }
    list $failures $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/iddq_check.tcl SIGNOFF_SPEC_FOLDER"
        exit 2
    }
    if {[catch {corners::read [file join $iddq::root signoff iccarry.limits.toml]} all]} {
        puts stderr $all
        exit 1
    }
    set corners [dict keys $all]
    set vdds [lmap corner $corners {dict get $all $corner vdd}]
    puts "iddq_check: reading the quiescent current runs under [lindex $argv 0]"
    set vector_path [file join $iddq::root tests cases iddq_vectors.txt]
    if {[catch {iddq_check::run [lindex $argv 0] [file join $iddq::root liberty] $vector_path $corners $vdds} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result failures lines
    puts [join $lines \n]
    if {$failures > 0} {
        puts "iddq_check: $failures failures"
        exit 1
    }
    puts "iddq_check: pass"
}
