# Ripple bench check

source [file join [file dirname [file normalize [info script]]] add8.tcl]
source [file join $add8::root char liberty_read.tcl]
source [file join $add8::root char corners.tcl]

namespace eval check {
    # Tolerances of the second sources
    variable delay_tolerance 0.30
    variable energy_tolerance 0.25

    # Input slew in ns of the bench's drivers, a grid point of every table;
    # the energy event uses it, and the carry chain starts from it
    variable event_slew 0.0966

    # Every figure that each kind of deck must print
    variable figures [dict create \
        static {errors rise_ps_per_bit fall_ps_per_bit energy_fj_per_add ci_to_s7_ps event_fj area_um2_per_bit} \
        kit {errors rise_ps_per_bit fall_ps_per_bit energy_fj_per_add ci_to_s7_ps area_um2_per_bit}]
}

# Read the figures that the measurement printed in one run's post.log
proc check::read_log {path kind} {
    variable figures
    set found {}
    foreach line [split [add8::read_text $path check "bench log"] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "check: $path gives $name as '$value', which is not a number"
            }
            dict set found $name $value
        }
    }
    foreach name [dict get $figures $kind] {
        if {![dict exists $found $name]} {
            error "check: $path has no $name"
        }
    }
    return $found
}

# Read every run of every deck, as a dict of array, corner and figures
proc check::read_runs {folder corners} {
    set runs {}
    dict for {array settings} $add8::arrays {
        foreach corner $corners {
            set path [file join $folder [dict get $settings deck] $corner post.log]
            dict set runs $array $corner [read_log $path [dict get $settings kind]]
        }
    }
    return $runs
}

# Give the one cell group of a name
proc check::cell_group {library cell} {
    set groups [libread::children $library cell $cell]
    if {[llength $groups] != 1} {
        error "check: the Liberty holds [llength $groups] cells named $cell"
    }
    lindex $groups 0
}

# Give the slice of an array, its carry pin and the sense of its carry arc
proc check::carry_arc {library cell} {
    set group [cell_group $library $cell]
    foreach pin [libread::children $group pin] {
        foreach timing [libread::children $pin timing] {
            if {[string trim [libread::attribute $timing related_pin] \"] eq "CI"
                    && [libread::attribute $timing when] eq ""
                    && [string trim [libread::attribute $timing function] \"] eq ""} {
                set name [lindex [dict get $pin args] 0]
                if {$name ni {CO CON}} {
                    continue
                }
                return [list $group $timing [libread::attribute $timing timing_sense]]
            }
        }
    }
    error "check: $cell has no arc from CI to its carry"
}

# Give one table of a timing or power group
proc check::table {group name} {
    set tables [libread::children $group $name]
    if {[llength $tables] != 1} {
        error "check: [llength $tables] $name tables where one is due"
    }
    lindex $tables 0
}

# Give the carry delay per bit in ps that the Liberty predicts for a ripple
#
# Each bit drives the next slice's CI. The slew is the one that the chain
# settles to by the tables' own transitions, and a negative-unate carry
# alternates its edges, so its figure is the mean of a falling and a rising
# stage.
proc check::predicted_per_bit {library cell sense} {
    variable event_slew
    lassign [carry_arc $library $cell] group timing unate
    set load [libread::pin_number $group CI capacitance]
    if {$unate eq "positive_unate"} {
        set edges [list $sense]
    } elseif {$unate eq "negative_unate"} {
        set edges [expr {$sense eq "rise" ? {fall rise} : {rise fall}}]
    } else {
        error "check: $cell has a CI arc of sense '$unate'"
    }
    set slew $event_slew
    for {set pass 0} {$pass < 20} {incr pass} {
        set total 0.0
        foreach edge $edges {
            set delay [libread::lookup [table $timing cell_$edge] $slew $load]
            set slew [libread::lookup [table $timing ${edge}_transition] $slew $load]
            set total [expr {$total + $delay}]
        }
    }
    expr {$total / [llength $edges] * 1000.0}
}

# Give the energy in fJ that the Liberty predicts for the event: A of bit 0
# rises and falls with B and CI low, and its sum output charges its load once
proc check::predicted_event {library cell vdd load_pf} {
    variable event_slew
    set group [cell_group $library $cell]
    set found {}
    foreach pin [libread::children $group pin] {
        set name [lindex [dict get $pin args] 0]
        if {$name ni {S SN}} {
            continue
        }
        foreach power [libread::children $pin internal_power] {
            if {[string trim [libread::attribute $power related_pin] \"] eq "A"
                    && [string trim [libread::attribute $power when] \"] eq "!B&!CI"} {
                lappend found $power
            }
        }
    }
    if {[llength $found] != 1} {
        error "check: $cell has [llength $found] power groups of A with B and CI low"
    }
    set power [lindex $found 0]
    set internal 0.0
    foreach edge {rise fall} {
        set internal [expr {$internal + [libread::lookup [table $power ${edge}_power] $event_slew $load_pf]}]
    }
    expr {($internal + $load_pf * $vdd * $vdd) * 1000.0}
}

# Compare a figure with its second source and give a line for the report
proc check::compare {what measured predicted tolerance} {
    if {$predicted == 0} {
        error "check: $what has a second source of zero"
    }
    set ratio [expr {$measured / $predicted}]
    set ok [expr {abs($ratio - 1.0) <= $tolerance}]
    set line [format "%-40s bench %8.2f  Liberty %8.2f  ratio %.3f  %s" $what $measured $predicted $ratio \
        [expr {$ok ? "ok" : "FAIL (more than [expr {round($tolerance * 100)}]% apart)"}]]
    list $ok $line
}

# Check every run and return the failures and the report lines
proc check::run {folder liberty_folder corners vdds} {
    variable delay_tolerance
    variable energy_tolerance
    set runs [read_runs $folder $corners]
    set failures 0
    set lines {}

    # Fail any ripple that adds wrong, the kit's included
    dict for {array by_corner} $runs {
        dict for {corner figures} $by_corner {
            set errors [dict get $figures errors]
            if {$errors != 0} {
                incr failures
                lappend lines "$array at $corner: $errors errors"
            }
        }
    }

    # Hold each drawn array against its slice's Liberty
    foreach corner $corners vdd $vdds {
        set library [libread::read [file join $liberty_folder iccarry_$corner.lib]]
        dict for {array settings} $add8::arrays {
            if {[dict get $settings kind] ne "static"} {
                continue
            }
            set cell [string map {add8 fa} [dict get $settings cell]]
            set figures [dict get $runs $array $corner]
            foreach sense {rise fall} {
                lassign [compare "$array $corner ${sense}_ps_per_bit" [dict get $figures ${sense}_ps_per_bit] \
                    [predicted_per_bit $library $cell $sense] $delay_tolerance] ok line
                incr failures [expr {!$ok}]
                lappend lines $line
            }
            set load [expr {$add8::load_ff * 1e-3}]
            lassign [compare "$array $corner event_fj" [dict get $figures event_fj] \
                [predicted_event $library $cell $vdd $load] $energy_tolerance] ok line
            incr failures [expr {!$ok}]
            lappend lines $line
        }
    }
    list $failures $lines $runs
}

# Write the comparison table of every ripple in Markdown
proc check::table_text {runs corners} {
    set names [dict create mirror "mirror (icc_add8_mirror)" dmla "DML Type A, static (icc_add8_dmla)" \
        dmlb "DML Type B, static (icc_add8_dmlb)" kit_fa "kit full adders (xor2, nand2, nand3)" kit_aoi "kit a21oi and o21ai"]
    set lines [list "| Ripple | Corner | Rising carry (ps/bit) | Falling carry (ps/bit) | CI to S7 (ps) | Energy (fJ/addition) | Area (um2/bit) |" \
        "|---|---|---|---|---|---|---|"]
    dict for {array by_corner} $runs {
        foreach corner $corners {
            set figures [dict get $by_corner $corner]
            set row [list [dict get $names $array] $corner]
            foreach {name format} {rise_ps_per_bit %.1f fall_ps_per_bit %.1f ci_to_s7_ps %.0f energy_fj_per_add %.1f area_um2_per_bit %.2f} {
                lappend row [expr {[dict exists $figures $name] ? [format $format [dict get $figures $name]] : "not measured"}]
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/add8_check.tcl SIGNOFF_SPEC_FOLDER"
        exit 2
    }
    if {[catch {corners::read [file join $add8::root signoff iccarry.limits.toml]} all]} {
        puts stderr $all
        exit 1
    }
    set corners [dict keys $all]
    set vdds [lmap corner $corners {dict get $all $corner vdd}]
    puts "check: reading the ripple benches under [lindex $argv 0]"
    if {[catch {check::run [lindex $argv 0] [file join $add8::root liberty] $corners $vdds} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result failures lines runs
    puts [join $lines \n]
    puts ""
    puts [check::table_text $runs $corners]
    if {$failures > 0} {
        puts "check: $failures failures"
        exit 1
    }
    puts "check: pass"
}
