# Unit test runner

namespace eval runner {
    variable directory [file dirname [file normalize [info script]]]
}

source [file join $runner::directory harness.tcl]
set harness::directory $runner::directory
set harness::root [file dirname $runner::directory]
harness::read_misses [file join $runner::directory misses.txt]

# Run every test file in sorted order
foreach runner::file [lsort [glob -nocomplain -directory $runner::directory test_*.tcl]] {
    puts "running [file tail $runner::file]"
    flush stdout
    if {[catch {uplevel #0 [list source $runner::file]} runner::message]} {
        incr harness::failed
        puts "FAIL [file tail $runner::file]: does not load: [string map {\n " | "} $runner::message]"
        flush stdout
    }
}

exit [harness::finish]
