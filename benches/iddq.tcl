# Quiescent current benches

source [file join [file dirname [file normalize [info script]]] add8.tcl]

namespace eval iddq {
    variable root $add8::root

    # Vectors of the array, drawn from the ripple benches' generator
    variable seed 20261224
    variable max_draws 200

    # Slices and arrays, with each clock pin at its static level
    variable types [dict create \
        dmla [dict create slice icc_fa_dmla array icc_add8_dmla clocks {KA 1 KSA 1}] \
        dmlb [dict create slice icc_fa_dmlb array icc_add8_dmlb clocks {KB 0 KSB 0}]]
}

# Give the clock pins of a cell and their static levels
proc iddq::clocks {cell} {
    variable types
    dict for {name settings} $types {
        if {$cell in [list [dict get $settings slice] [dict get $settings array]]} {
            return [dict get $settings clocks]
        }
    }
    error "iddq: no clocks known for $cell"
}

# Give the state (4 A + 2 B + carry in) that each slice of the array sees
proc iddq::slice_states {a b ci} {
    set states {}
    set carry $ci
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($a >> $k) & 1}]
        set y [expr {($b >> $k) & 1}]
        lappend states [expr {4 * $x + 2 * $y + $carry}]
        set carry [expr {$x + $y + $carry >= 2}]
    }
    return $states
}

# Name a slice state by its digits A, B and CI
proc iddq::state_name {state} {
    format %d%d%d [expr {$state >> 2}] [expr {($state >> 1) & 1}] [expr {$state & 1}]
}

# Give every (slice, state) pair that no vector reaches, as "k state" items
proc iddq::missing {vectors} {
    set seen [dict create]
    foreach vector $vectors {
        set k 0
        foreach state [slice_states [dict get $vector A] [dict get $vector B] [dict get $vector CI]] {
            dict set seen "$k $state" 1
            incr k
        }
    }
    set result {}
    for {set k 0} {$k < 8} {incr k} {
        for {set state 0} {$state < 8} {incr state} {
            if {![dict exists $seen "$k $state"]} {
                lappend result "$k $state"
            }
        }
    }
    return $result
}

# Fail unless every slice goes through all eight of its states
proc iddq::check_coverage {vectors} {
    set missing [missing $vectors]
    if {[llength $missing] > 0} {
        lassign [lindex $missing 0] k state
        error "iddq: [llength $missing] slice states never reached, the first slice $k in state A B CI = [state_name $state]"
    }
}

# Draw random additions until every slice has seen all eight states
proc iddq::draw_vectors {{limit {}}} {
    variable seed
    variable max_draws
    if {$limit eq ""} {
        set limit $max_draws
    }
    set vectors {}
    set state $seed
    while {[llength $vectors] < $limit} {
        set word {}
        foreach bits {8 8 1} {
            set state [add8::next $state]
            lappend word [expr {($state >> 16) % (1 << $bits)}]
        }
        lassign $word a b ci
        lappend vectors [dict create A $a B $b CI $ci]
        if {[llength [missing $vectors]] == 0} {
            return $vectors
        }
    }
    error "iddq: $limit draws from seed $seed leave [llength [missing $vectors]] slice states unreached"
}

# Write the vector list
proc iddq::write_vectors {vectors path} {
    variable seed
    set handle [open $path w]
    puts $handle "# Quiescent current vectors of icc_add8_dmla, written by benches/iddq.tcl with seed $seed"
    puts $handle "# index A B CI (A and B in hexadecimal)"
    set index 0
    foreach vector $vectors {
        puts $handle [format "%d %02x %02x %d" $index [dict get $vector A] [dict get $vector B] [dict get $vector CI]]
        incr index
    }
    close $handle
}

# Read a vector list back, refusing any line that does not parse
proc iddq::read_vectors {path} {
    if {![file readable $path]} {
        error "iddq: no vector file $path"
    }
    set list {}
    foreach {number line} [add8::table_lines $path "vector file"] {
        if {![regexp {^(\d+) ([0-9a-f]{2}) ([0-9a-f]{2}) ([01])$} $line -> index a b ci]} {
            error "iddq: $path line $number does not parse: $line"
        }
        if {$index != [llength $list]} {
            error "iddq: $path line $number has index $index where [llength $list] is due"
        }
        lappend list [dict create A [scan $a %x] B [scan $b %x] CI $ci]
    }
    if {[llength $list] == 0} {
        error "iddq: $path holds no vector"
    }
    return $list
}

# Give the lines that set every input, take an operating point and keep
# the draw when it is the worst so far
#
# levels is a dict of input source and level. The draw is the current
# delivered by the supply, by every clock tied high and by every input held
# high; a source held at 0 V only returns current that the others deliver.
proc iddq::point_lines {label index levels clocks} {
    set lines [list "* $label"]
    set sources [list i(VDD)]
    dict for {clock level} $clocks {
        if {$level} {
            lappend sources i(V$clock)
        }
    }
    dict for {name level} $levels {
        lappend lines "alter V$name dc = [expr {$level ? {$&vdd_now} : 0}]"
        if {$level} {
            lappend sources i(V$name)
        }
    }
    lappend lines "op" \
        "let draw = -([join $sources { + }])" \
        "if draw gt worst" \
        "  let worst = draw" \
        "  let worst_index = $index" \
        "end"
    return $lines
}

# Give the head of a deck: supplies, clocks tied for static mode, inputs
# and the cell
proc iddq::head {title source cell inputs} {
    set clocks [clocks $cell]
    set level [expr {[lindex [dict values $clocks] 0] ? "high" : "low"}]
    set lines [list "* $title" \
        "* Written by benches/iddq.tcl$source; run make benches." \
        "" "* Supply, clocks tied $level for static mode" \
        "VDD VDD 0 {vdd}" "VSS VSS 0 0"]
    dict for {clock level} $clocks {
        lappend lines "V$clock $clock 0 [expr {$level ? "{vdd}" : 0}]"
    }
    lappend lines "" "* Inputs, set by each point"
    foreach name $inputs {
        lappend lines "V$name $name 0 0"
    }
    lappend lines "" "Xdut [join [add8::cell_ports $cell] { }] $cell" ""
    return $lines
}

# Give the opening and closing lines of the control block
proc iddq::control_open {} {
    list ".control" \
        "set num_threads = 1" \
        "let vdd_now = @vdd\[dc\]" \
        "let worst = -1" \
        "let worst_index = -1" \
        ""
}

proc iddq::control_close {index_name} {
    list "let max_na = worst * 1e9" \
        "echo \"max_na = \$&max_na\"" \
        "echo \"$index_name = \$&worst_index\"" \
        ".endc" \
        ".end"
}

# Write the deck of the slice alone, one point per input state
#
# Each state's draw is printed in nA under its digits A, B and CI, so that
# it can be held against the Liberty leakage of the same state.
proc iddq::write_slice_deck {cell path} {
    set lines [head "Quiescent current of $cell in static mode" "" $cell {A B CI}]
    lappend lines {*}[control_open]
    for {set state 0} {$state < 8} {incr state} {
        set name [state_name $state]
        set levels [dict create A [string index $name 0] B [string index $name 1] CI [string index $name 2]]
        lappend lines {*}[point_lines "A B CI = $name" $state $levels [clocks $cell]]
        lappend lines "let state_na = draw * 1e9" \
            "echo \"state_${name}_na = \$&state_na\"" ""
    }
    lappend lines {*}[control_close worst_state]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Write the deck of the array, one point per vector
proc iddq::write_array_deck {cell vectors path} {
    set inputs {}
    for {set k 0} {$k < 8} {incr k} {
        lappend inputs A$k B$k
    }
    lappend inputs CI
    set lines [head "Quiescent current of $cell in static mode" " from tests/cases/iddq_vectors.txt" $cell $inputs]
    lappend lines {*}[control_open]
    set index 0
    foreach vector $vectors {
        set levels [add8::input_levels dmla $vector]
        set label [format "vector %d: A %02x B %02x CI %d" $index [dict get $vector A] [dict get $vector B] [dict get $vector CI]]
        lappend lines {*}[point_lines $label $index $levels [clocks $cell]] ""
        incr index
    }
    lappend lines {*}[control_close worst_vector]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Write the vectors and the decks of every array type into a folder
#
# The coverage of the vectors depends only on the additions, so both types
# share them.
proc iddq::build {folder} {
    variable types
    file mkdir $folder
    set vectors [draw_vectors]
    set path [file join $folder iddq_vectors.txt]
    write_vectors $vectors $path
    puts "iddq: wrote $path, [llength $vectors] vectors"
    set vectors [read_vectors $path]
    check_coverage $vectors
    dict for {name settings} $types {
        set path [file join $folder iddq_$name.sp]
        write_slice_deck [dict get $settings slice] $path
        puts "iddq: wrote $path"
        set path [file join $folder iddq_add8_$name.sp]
        write_array_deck [dict get $settings array] $vectors $path
        puts "iddq: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/iddq.tcl FOLDER"
        exit 2
    }
    if {[catch {iddq::build [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
