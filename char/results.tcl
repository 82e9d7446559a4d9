# ngspice result reader

namespace eval results {}

# Accept only finite numbers, since Tcl reads nan and inf as doubles
proc results::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

# Read the RESULT lines of one run
#
# Every point must appear once, in order, with every key and a number for
# each. Any ngspice error line, a non-zero exit status, a missing or garbled
# value or a missing point fails, and the message names the deck.
proc results::read {deck log status keys count} {
    if {![file readable $log]} {
        error "deck $deck: no ngspice log at $log"
    }
    set handle [open $log r]
    set lines [split [::read $handle] \n]
    close $handle

    # Stop on errors
    foreach line $lines {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp -nocase {timestep too small|simulation\(s\) aborted|failed!} $line]} {
            error "deck $deck: ngspice error: [string trim $line]"
        }
    }
    if {$status != 0} {
        error "deck $deck: ngspice exited with an error (see $log)"
    }

    # Parse each point
    set points {}
    foreach line $lines {
        if {![regexp {^RESULT\s+(.*)$} [string trim $line] - fields]} {
            continue
        }
        set point [dict create]
        foreach field [regexp -all -inline {\S+} $fields] {
            if {![regexp {^(\w+)=(.*)$} $field - key value]} {
                error "deck $deck: garbled field '$field' in '$line'"
            }
            dict set point $key $value
        }
        if {![dict exists $point point] || [dict get $point point] != [llength $points]} {
            error "deck $deck: point out of order in '$line'"
        }
        foreach key $keys {
            if {![dict exists $point $key] || [dict get $point $key] eq ""} {
                error "deck $deck: measure $key missing at point [llength $points]"
            }
            set value [dict get $point $key]
            if {![finite $value]} {
                error "deck $deck: measure $key is '$value' at point [llength $points], not a number"
            }
        }
        lappend points $point
    }
    if {[llength $points] != $count} {
        error "deck $deck: [llength $points] of $count points in $log"
    }
    return $points
}
