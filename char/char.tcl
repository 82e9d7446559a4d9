# Cell characteriser

set char_directory [file dirname [file normalize [info script]]]
foreach char_file {settings functions corners deck pool results measure liberty} {
    source [file join $char_directory $char_file.tcl]
}

# Read the size of a cell from its LEF
proc char::area {path cell} {
    if {![file readable $path]} {
        error "char: cannot read LEF '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text - width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "char: no SIZE of '$cell' in '$path'"
    }
    return [expr {$width * $height}]
}

proc char::job {work corner cell name text} {
    set folder [file join $work [dict get $corner name] $cell $name]
    return [dict create name "$cell/$name" folder $folder text $text]
}

proc char::arc_name {arc} {
    return [dict get $arc name]
}

# Run jobs and read their points
proc char::run_jobs {jobs keys_of count_of} {
    set finished [pool::run $jobs $char::workers]
    set points {}
    set failures {}
    foreach job $finished {
        set name [dict get $job name]
        if {[catch {results::read [dict get $job deck] [dict get $job log] [dict get $job status] \
                [dict get $keys_of $name] [dict get $count_of $name]} result]} {
            lappend failures $result
        } else {
            dict set points $name $result
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $points
}

# Characterise cells at one corner and write their Liberty
proc char::characterise {options cells} {
    set corner [corners::get [dict get $options config] [dict get $options corner]]
    set vdd [dict get $corner vdd]
    set work [file normalize [dict get $options work]]
    puts "char: corner [dict get $corner name], $vdd V, [dict get $corner temp] C, [llength $cells] cells"

    # Screen side states, measure pins and leakage
    set jobs {}
    set keys {}
    set counts {}
    set corner_points [measure::grid_corners]
    set areas {}
    foreach cell $cells {
        set netlist [file join [dict get $options netlists] $cell.spice]
        deck::ports $netlist $cell
        dict set areas $cell [area [file join [dict get $options lef] $cell.lef] $cell]

        # Clear the cell's runs of an earlier characterisation
        file delete -force [file join $work [dict get $corner name] $cell]
        foreach arc [function::arcs $cell] {
            if {[llength [dict get $arc states]] < 2} {
                continue
            }
            set points {}
            foreach state [dict get $arc states] {
                foreach pair $corner_points {
                    lassign $pair slew load
                    lappend points [dict create state $state slew $slew load $load]
                }
            }
            set job [job $work $corner $cell screen-[arc_name $arc] [deck::arc $cell $corner $netlist $arc $points]]
            lappend jobs $job
            dict set keys [dict get $job name] $measure::arc_keys
            dict set counts [dict get $job name] [llength $points]
        }
        set job [job $work $corner $cell pins [deck::pins $cell $corner $netlist]]
        lappend jobs $job
        dict set keys [dict get $job name] {q1 q2}
        dict set counts [dict get $job name] [expr {([llength [function::inputs $cell]] << ([llength [function::inputs $cell]] - 1))
            + [dict size [function::ties $cell]]}]
        set job [job $work $corner $cell leakage [deck::leakage $cell $corner $netlist]]
        lappend jobs $job
        dict set keys [dict get $job name] [concat idd [lmap name [function::inputs $cell] {string cat i_ $name}]]
        dict set counts [dict get $job name] [expr {1 << [llength [function::inputs $cell]]}]
    }
    puts "char: screen, pins and leakage, [llength $jobs] runs"
    set first [run_jobs $jobs $keys $counts]

    # Pick the slowest state of each arc and edge
    set plans {}
    foreach cell $cells {
        foreach arc [function::arcs $cell] {
            set states [dict get $arc states]
            set chosen [dict create]
            lassign [measure::edges [dict get $arc sense]] edge1 edge2
            if {[llength $states] == 1} {
                dict set chosen $edge1 0
                dict set chosen $edge2 0
            } else {
                set points [dict get $first $cell/screen-[arc_name $arc]]
                set corners [llength $corner_points]
                foreach edge [list $edge1 $edge2] key {d1 d2} {
                    set delays {}
                    for {set s 0} {$s < [llength $states]} {incr s} {
                        lappend delays [lmap point [lrange $points [expr {$s * $corners}] [expr {($s + 1) * $corners - 1}]] {
                            dict get $point $key
                        }]
                    }
                    dict set chosen $edge [measure::slowest $delays]
                }
            }
            if {[llength $states] > 1} {
                dict for {edge index} $chosen {
                    puts "char: $cell [arc_name $arc] $edge: slowest side state [lindex $states $index]"
                }
            }
            lappend plans [list $cell $arc $chosen]
        }
    }

    # Run each chosen state over the whole grid
    set jobs {}
    set keys {}
    set counts {}
    set grid {}
    set loads {}
    foreach slew $char::slews {
        foreach load $char::loads {
            lappend grid $slew $load
            lappend loads $load
        }
    }
    foreach plan $plans {
        lassign $plan cell arc chosen
        set netlist [file join [dict get $options netlists] $cell.spice]
        foreach index [lsort -unique -integer [dict values $chosen]] {
            set state [lindex [dict get $arc states] $index]
            set points [lmap {slew load} $grid {dict create state $state slew $slew load $load}]
            set job [job $work $corner $cell grid-[arc_name $arc]-$index [deck::arc $cell $corner $netlist $arc $points]]
            lappend jobs $job
            dict set keys [dict get $job name] $measure::arc_keys
            dict set counts [dict get $job name] [llength $points]
        }
    }
    puts "char: grids, [llength $jobs] runs of [llength $loads] points"
    set second [run_jobs $jobs $keys $counts]

    # Assemble the cells
    set library {}
    foreach cell $cells {
        set pins_name $cell/pins
        set pins [measure::pin_figures [file join $work [dict get $corner name] $pins_name deck.sp] [function::inputs $cell] $vdd [dict get $first $pins_name] \
            [function::ties $cell]]
        set powers [measure::leakage_figures [file join $work [dict get $corner name] $cell leakage deck.sp] $vdd [function::inputs $cell] [dict get $first $cell/leakage]]
        set leakage {}
        foreach state [function::states [function::inputs $cell]] power $powers {
            lappend leakage [function::minterm $state] $power
        }
        set outputs {}
        foreach output [function::outputs $cell] {
            lappend outputs $output [function::expression $cell $output]
        }

        set arcs {}
        foreach plan $plans {
            lassign $plan plan_cell arc chosen
            if {$plan_cell ne $cell} {
                continue
            }
            set tables {}
            dict for {edge index} $chosen {
                set name $cell/grid-[arc_name $arc]-$index
                set deck [file join $work [dict get $corner name] $name deck.sp]
                set state [lindex [dict get $arc states] $index]
                set rises [measure::rising_outputs $cell [dict get $arc input] $state]
                set figures [measure::arc_figures $deck [dict get $arc sense] $vdd [dict get $second $name] $loads $rises]
                set values [dict get $figures $edge]
                foreach {kind key} [list cell_$edge delay ${edge}_transition slew ${edge}_power energy] {
                    set rows {}
                    for {set row 0} {$row < [llength $char::slews]} {incr row} {
                        set start [expr {$row * [llength $char::loads]}]
                        lappend rows [lmap value [lrange $values $start [expr {$start + [llength $char::loads] - 1}]] {
                            dict get $value $key
                        }]
                    }
                    dict set tables $kind $rows
                }
            }
            dict set arc tables $tables
            lappend arcs $arc
        }
        lappend library [dict create name $cell \
            area [dict get $areas $cell] \
            pins $pins outputs $outputs arcs $arcs leakage $leakage]
    }

    set name iccarry_[dict get $corner name]
    liberty::write [dict get $options out] $name $corner $library
    puts "char: wrote [dict get $options out]"
}

proc char::main {arguments} {
    set options [dict create config signoff/iccarry.limits.toml netlists build/extracted \
        lef build/lef work build/char]
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -corner - -out - -config - -netlists - -lef - -work {
                if {[llength $arguments] == 0} {
                    error "char: $word needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $word 1 end] $value
            }
            -workers {
                set arguments [lassign $arguments value]
                if {![string is integer -strict $value] || $value < 1} {
                    error "char: -workers needs a whole number above 0, got '$value'"
                }
                set char::workers $value
            }
            default {
                if {[string index $word 0] eq "-"} {
                    error "char: unknown option '$word'"
                }
                lappend cells $word
            }
        }
    }
    foreach key {corner out} {
        if {![dict exists $options $key]} {
            error "usage: tclsh char/char.tcl -corner NAME -out PATH ?-workers N? CELL..."
        }
    }
    if {[llength $cells] == 0} {
        error "char: no cells given"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "char: PDK_ROOT is not set"
    }
    characterise $options $cells
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
