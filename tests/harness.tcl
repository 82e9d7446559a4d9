# Test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
    variable seen {}
    variable cleanups {}
}

# Read the listed misses
proc harness::read_misses {path} {
    variable misses
    if {![file exists $path]} {
        return
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line - name reason
        dict set misses $name $reason
    }
}

# Compare a body's outcome with its expectation
proc harness::judge {code result expect} {
    switch -- [lindex $expect 0] {
        ok {
            if {[llength $expect] != 1} {
                return "bad expectation '$expect'"
            }
            if {$code == 1} {
                return "unexpected error: $result"
            }
            if {$code != 0 && $code != 2} {
                return "body ended with code $code"
            }
        }
        error {
            if {[llength $expect] != 2} {
                return "bad expectation '$expect'"
            }
            set pattern [lindex $expect 1]
            if {$code != 1} {
                return "no error, expected one matching '$pattern'"
            }
            if {![string match $pattern $result]} {
                return "error '$result' does not match '$pattern'"
            }
        }
        default {
            return "bad expectation '$expect'"
        }
    }
    return ""
}

# Count and print one outcome
proc harness::record {name why} {
    variable passed
    variable failed
    variable missed
    variable misses
    variable seen

    if {$name in $seen && $why eq ""} {
        set why "test name used twice"
    }
    lappend seen $name
    set why [string map {\n " | "} $why]
    if {[string length $why] > 300} {
        set why "[string range $why 0 296]..."
    }
    if {[dict exists $misses $name]} {
        if {$why eq ""} {
            incr failed
            puts "FAIL $name: listed miss now passes, take it off tests/misses.txt"
        } else {
            incr missed
            puts "MISS $name: $why"
        }
    } elseif {$why eq ""} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $why"
    }
    flush stdout
}

# Run a script once all files have run
proc harness::cleanup {script} {
    variable cleanups
    lappend cleanups $script
}

# Close the run and give the exit status
proc harness::finish {} {
    variable passed
    variable failed
    variable missed
    variable misses
    variable seen
    variable cleanups

    foreach script $cleanups {
        if {[catch {uplevel #0 $script} message]} {
            puts "cleanup: $message"
        }
    }
    dict for {name reason} $misses {
        if {$name ni $seen} {
            incr failed
            puts "FAIL $name: listed miss did not run"
        }
    }
    if {$passed + $failed + $missed == 0} {
        puts "no tests ran"
    }
    puts "$passed passed, $failed failed, $missed missed"
    flush stdout
    if {$failed > 0 || $passed + $failed + $missed == 0} {
        return 1
    }
    return 0
}

# Run one test
#
# The expectation is `ok` or `error PATTERN`, given as one list or as
# trailing words.
proc test {name body args} {
    if {[llength $args] == 1} {
        set expect [lindex $args 0]
    } else {
        set expect $args
    }
    set code [catch {uplevel 1 $body} result]
    harness::record $name [harness::judge $code $result $expect]
}

# Check helpers for test bodies
proc check_equal {actual expected} {
    if {$actual ne $expected} {
        error "got '$actual', expected '$expected'"
    }
}

proc check_near {actual expected {tolerance 1e-9}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "got '$actual', expected $expected"
    }
}

proc check_true {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}
