# Sum delay against the carry load
#
# Run by signoff as a command bench, once a corner.

namespace eval sumload {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell icc_fa_mirror
    variable input CI
    variable output SN
    variable related CON
    variable states {{A 1 B 0} {A 0 B 1}}

    # Input slew (20-80%) of the Liberty's specify point and the load on SN, ns and pF
    variable slew 0.0966
    variable output_load 0.005

    # Allowed error, the specification's 5% or 2 ps
    variable tolerance 0.05
    variable floor_ns 0.002

    # Half a run, ns: CI rises at 0.1 ns and falls half a run later; the
    # slowest sum edge, at 0.3 pF on CON at ss, takes about 2 ns
    variable half_ns 6.0
    variable step_ns 0.002
}
foreach sumload::file {settings functions liberty_read} {
    source [file join $sumload::root char $sumload::file.tcl]
}

# Read a file whole, failing where it is missing
proc sumload::read_text {path what} {
    if {![file readable $path]} {
        error "sum_load: no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Give the cell's group from a Liberty
proc sumload::cell_group {library} {
    variable cell
    set groups [libread::children $library cell $cell]
    if {[llength $groups] != 1} {
        error "sum_load: the Liberty holds [llength $groups] cells named $cell"
    }
    return [lindex $groups 0]
}

# Name the loads on CON that the bench takes, pF
#
# equal is SN's own load, the case that the characteriser runs; carry is
# the capacitance of CI, which CON drives in the array; max is CON's
# max_capacitance.
proc sumload::related_loads {library} {
    variable input
    variable related
    variable output_load
    set group [cell_group $library]
    return [list equal $output_load carry [libread::pin_number $group $input capacitance] \
        max [libread::pin_number $group $related max_capacitance]]
}

# List the cases: each state and load on CON, with the sum's edge for each CI edge
proc sumload::cases {loads} {
    variable cell
    variable input
    variable output
    variable states
    set cases {}
    foreach state $states {
        set sense [function::sense $cell $output $input $state]
        if {$sense eq ""} {
            error "sum_load: $output of $cell holds while $input moves with [join $state]"
        }
        set edges [expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}]
        dict for {name load} $loads {
            lappend cases [dict create state $state load_name $name load $load edges $edges]
        }
    }
    return $cases
}

# Write the deck: one transient a case, CI rising then falling
proc sumload::deck {header netlist cases vdd} {
    variable cell
    variable input
    variable output
    variable related
    variable slew
    variable output_load
    variable half_ns
    variable step_ns
    set ramp [expr {$slew / (($char::slew_high_pct - $char::slew_low_pct) / 100.0)}]
    set t0 0.1
    set middle [expr {$vdd * $char::delay_pct / 100.0}]
    set ports [concat [function::inputs $cell] [function::outputs $cell] VDD VSS]
    set lines [list \
        "* $cell: $input to $output with the load on $related, written by benches/sum_load.tcl" \
        ".include $header" \
        ".include $netlist" \
        "VVDD VDD 0 {vdd}" \
        "VVSS VSS 0 0" \
        [format "V$input $input 0 PWL(0 0 %.6gn 0 %.6gn {vdd} %.6gn {vdd} %.6gn 0)" \
            $t0 [expr {$t0 + $ramp}] [expr {$t0 + $half_ns}] [expr {$t0 + $half_ns + $ramp}]]]
    set others [lsearch -all -inline -exact -not [function::inputs $cell] $input]
    foreach name $others {
        lappend lines "V$name $name 0 0"
    }
    lappend lines "XDUT [join $ports] $cell" \
        [format "CLOAD_$output $output 0 %.6gp" $output_load] \
        "CLOAD_$related $related 0 1f" \
        $char::options "" ".control" "set num_threads=1"
    set index 0
    foreach case $cases {
        lappend lines "" "* case $index: [join [dict get $case state]], $related at [dict get $case load] pF"
        foreach name $others {
            lappend lines "alter V$name = [expr {[dict get $case state $name] * $vdd}]"
        }
        lappend lines [format "alter CLOAD_$related = %.6g" [expr {[dict get $case load] * 1e-12}]] \
            "tran ${step_ns}n [expr {2 * $half_ns}]n"
        lassign [dict get $case edges] first second
        lappend lines \
            "meas tran d1 trig v($input) val=$middle rise=1 targ v($output) val=$middle $first=1" \
            "meas tran d2 trig v($input) val=$middle fall=1 targ v($output) val=$middle $second=1" \
            "echo RESULT case=$index d1=\$&d1 d2=\$&d2" \
            "destroy all"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Read each case's two delays from the log, ns
proc sumload::parse {text count} {
    set results {}
    foreach line [split $text \n] {
        if {![string match "RESULT *" $line]} {
            continue
        }
        if {![regexp {^RESULT case=(\d+) d1=(\S+) d2=(\S+)$} [string trim $line] - index d1 d2]} {
            error "sum_load: result line '[string trim $line]' is garbled"
        }
        foreach value [list $d1 $d2] {
            if {![string is double -strict $value] || $value <= 0} {
                error "sum_load: case $index has delay '$value', not a positive number"
            }
        }
        if {$index != [llength $results]} {
            error "sum_load: result of case $index comes where case [llength $results] is due"
        }
        lappend results [list [expr {$d1 * 1e9}] [expr {$d2 * 1e9}]]
    }
    if {[llength $results] != $count} {
        error "sum_load: the log holds [llength $results] results for $count cases"
    }
    return $results
}

# Find the CI to SN timing group of a state
proc sumload::timing {group state} {
    variable input
    variable output
    set pins [libread::children $group pin $output]
    if {[llength $pins] != 1} {
        error "sum_load: the Liberty has [llength $pins] pins $output"
    }
    set when [function::minterm $state]
    set found {}
    foreach timing [libread::children [lindex $pins 0] timing] {
        if {[libread::attribute $timing related_pin] eq $input && [libread::attribute $timing when] eq $when} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "sum_load: the Liberty has [llength $found] timing groups of $input to $output when $when"
    }
    return [lindex $found 0]
}

# Compare every case with the Liberty
#
# Gives one row a case and edge: the case, the edge, the simulated and the
# Liberty's delay in ns, their ratio (Liberty over ngspice) and whether the
# two lie further apart than the tolerance allows.
proc sumload::compare {library cases results} {
    variable slew
    variable output_load
    variable tolerance
    variable floor_ns
    if {[llength $cases] != [llength $results]} {
        error "sum_load: [llength $results] results for [llength $cases] cases"
    }
    set group [cell_group $library]
    set rows {}
    foreach case $cases result $results {
        set timing [timing $group [dict get $case state]]
        foreach edge [dict get $case edges] simulated $result {
            set tables [libread::children $timing cell_$edge]
            if {[llength $tables] != 1} {
                error "sum_load: the timing group has [llength $tables] cell_$edge tables"
            }
            set table [libread::lookup [lindex $tables 0] $slew $output_load [dict get $case load]]
            set miss [expr {abs($table - $simulated) > max($tolerance * $simulated, $floor_ns)}]
            lappend rows [dict create case $case edge $edge simulated $simulated table $table \
                ratio [expr {$table / $simulated}] miss $miss]
        }
    }
    return $rows
}

# Give the report's lines and its figures
#
# The worst error is the greatest distance of a table from its simulated
# delay, in percent of the simulated delay.
proc sumload::report {rows} {
    variable related
    if {[llength $rows] == 0} {
        error "sum_load: no cases to report"
    }
    set lines {}
    set misses 0
    set worst 0.0
    foreach row $rows {
        set case [dict get $row case]
        set error_pct [expr {abs([dict get $row ratio] - 1.0) * 100.0}]
        set worst [expr {max($worst, $error_pct)}]
        incr misses [dict get $row miss]
        lappend lines [format "sum_load: %s, %s at %.2f fF (%s), sum %s: ngspice %.1f ps, Liberty %.1f ps, ratio %.3f%s" \
            [join [dict get $case state]] $related [expr {[dict get $case load] * 1000}] [dict get $case load_name] \
            [dict get $row edge] [expr {[dict get $row simulated] * 1000}] [expr {[dict get $row table] * 1000}] \
            [dict get $row ratio] [expr {[dict get $row miss] ? ", more than 5% or 2 ps apart" : ""}]]
    }
    lappend lines "misses = $misses" [format "worst_error_pct = %.2f" $worst]
    return $lines
}

# Run the bench at signoff's corner
proc sumload::main {} {
    variable root
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "sum_load: $name is not set; signoff runs this bench"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set liberty [file join $root liberty iccarry_$corner.lib]
    puts "sum_load: corner $corner, $vdd V, Liberty [file tail $liberty]"
    set library [libread::read $liberty]
    set cases [cases [related_loads $library]]

    # Write and run the deck
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder sum_load.sp]
    set log [file join $folder sum_load.log]
    set handle [open $deck w]
    puts -nonewline $handle [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $cases $vdd]
    close $handle
    puts "sum_load: running [llength $cases] cases"
    flush stdout
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "sum_load: ngspice failed: $message"
    }
    set text [read_text $log "ngspice log"]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "sum_load: ngspice says '[string trim $line]'"
        }
    }
    foreach line [report [compare $library $cases [parse $text [llength $cases]]]] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sumload::main} message]} {
        puts stderr $message
        exit 1
    }
}
