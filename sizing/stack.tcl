# Stacked device decks

namespace eval stack {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Devices and conditions
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable section mos_tt
    variable temperature 25
    variable length_um 0.13
    variable width_um 1.0
    variable depths {1 2 3}

    # Supply sweep, V
    variable sweep_start 0.15
    variable sweep_stop 1.2
    variable sweep_step 0.01
    variable sweep_points 106

    # Constant-current threshold: 100 nA per square at |VDS| = 50 mV
    variable vt_vds 0.05
    variable vt_current_per_square 100e-9
}

source [file join $stack::root char results.tcl]
source [file join $stack::root char pool.tcl]

# Give the threshold criterion current, A
proc stack::vt_current {} {
    variable vt_current_per_square
    variable width_um
    variable length_um
    return [expr {$vt_current_per_square * $width_um / $length_um}]
}

# Write the common head of a deck
proc stack::head {title} {
    variable section
    variable temperature
    if {![info exists ::env(PDK_ROOT)]} {
        error "stack: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $models]} {
        error "stack: no model library at $models"
    }
    return [list "* $title" ".lib $models $section" ".temp $temperature"]
}

# Instance lines of one stack on a supply rail
#
# The current is metered by a zero-volt source between the rail and the
# stack, so that gate and bulk currents stay out of it. NMOS: the top drain
# and every gate on the rail, the bottom source and every bulk at 0. PMOS is
# the mirror image: the top source and every bulk on the rail, every gate and
# the bottom drain at 0. The meter is V<prefix>M and reads positive.
proc stack::circuit {type depth width prefix rail {fingers 1}} {
    variable models
    variable length_um
    set model [dict get $models $type]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "stack: $fingers fingers"
    }
    set size "w=[format %.6f $width]u l=${length_um}u ng=$fingers"
    set lines [list "V${prefix}M $rail ${prefix}0 0"]
    for {set index 1} {$index <= $depth} {incr index} {
        set upper ${prefix}[expr {$index - 1}]
        set lower [expr {$index == $depth ? "0" : "${prefix}$index"}]
        if {$type eq "nmos"} {
            lappend lines "X${prefix}$index $upper $rail $lower 0 $model $size"
        } else {
            lappend lines "X${prefix}$index $lower 0 $upper $rail $model $size"
        }
    }
    return $lines
}

# Run one deck in its own folder and read its RESULT lines
#
# Each run gets the kit's .spiceinit with one thread appended (through
# pool::prepare). A failed run or a missing, garbled or short result stops
# the caller with a message that names the deck.
proc stack::run {folder text keys count} {
    pool::prepare $folder [file tail $folder] $text
    set script {cd "$1" && OMP_NUM_THREADS=1 PDK=ihp-sg13g2 exec ngspice -b deck.sp > run.log 2>&1}
    set status [catch {exec sh -c $script sh $folder}]
    set deck [file join $folder deck.sp]
    return [results::read $deck [file join $folder run.log] $status $keys $count]
}

# Write a CSV file from a header and rows
proc stack::write_csv {path header rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $header ,]
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
}

# Read the misses listed in signoff/pending
#
# A row study:sizing/ratio:DEVICE/KEY marks a case whose disagreement is
# known and written down. It is reported as a miss and does not fail the
# check, but a listed case that agrees does.
proc stack::listed_misses {path} {
    if {![file readable $path]} {
        error "ratio check: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set misses {}
    foreach line $lines {
        if {[regexp {^study:sizing/ratio:(\S+)} $line - name]} {
            lappend misses $name
        }
    }
    return $misses
}

# Judge one ratio against its direct search
proc stack::verdict {difference bound listed} {
    if {![string is double -strict $difference]} {
        error "ratio check: difference '$difference' is not a number"
    }
    set outside [expr {abs($difference) > $bound}]
    if {$outside && $listed} {
        return "listed miss"
    } elseif {$outside} {
        return FAILED
    } elseif {$listed} {
        return "FAILED, listed as a miss but agrees"
    }
    return ok
}
