# Cell characteriser

set char_directory [file dirname [file normalize [info script]]]
foreach char_file {settings functions corners deck pool results measure liberty} {
    source [file join $char_directory $char_file.tcl]
}

# Read the size of a cell from a LEF
#
# The file is read line by line up to the END of the cell's own MACRO block,
# so a library LEF of many cells is read once, and a SIZE of any other block
# is never taken.
proc char::area {path cell} {
    if {![file readable $path]} {
        error "char: cannot read LEF '$path'"
    }
    set handle [open $path r]
    set inside 0
    set closed 0
    set size {}
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set words [regexp -all -inline {[^\s;]+|;} $line]
        set keyword [lindex $words 0]
        if {!$inside} {
            if {$keyword eq "MACRO" && [lindex $words 1] eq $cell} {
                set inside 1
            }
            continue
        }

        # Take the block's own SIZE and stop at its END
        if {$keyword eq "SIZE"} {
            if {[llength $size] > 0} {
                close $handle
                error "char: '$path' line $number gives '$cell' a second SIZE"
            }
            lassign $words - width by height end
            if {$by ne "BY" || $end ne ";" || [llength $words] != 5
                    || ![string is double -strict $width] || ![string is double -strict $height]} {
                close $handle
                error "char: '$path' line $number is not SIZE W BY H ; '[string trim $line]'"
            }
            set size [list $width $height]
        } elseif {$keyword eq "MACRO"} {
            close $handle
            error "char: '$path' line $number starts a MACRO inside '$cell', which has no END"
        } elseif {$keyword eq "END" && [lindex $words 1] eq $cell} {
            set closed 1
            break
        }
    }
    close $handle
    if {!$inside} {
        error "char: '$path' has no MACRO '$cell'"
    }
    if {!$closed} {
        error "char: '$path' ends inside MACRO '$cell'"
    }
    if {[llength $size] == 0} {
        error "char: no SIZE of '$cell' in its MACRO block of '$path'"
    }
    lassign $size width height
    return [expr {$width * $height}]
}

# Add the midpoint of every pair of neighbouring index values
proc char::refine {values} {
    if {[llength $values] < 2} {
        error "char: an index of [llength $values] values has no midpoints"
    }
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {!($high > $low)} {
            error "char: index values $low and $high do not rise"
        }
        lappend result [format %.6g [expr {($low + $high) / 2.0}]] $high
    }
    return $result
}

proc char::job {work corner cell name text} {
    set folder [file join $work [dict get $corner name] $cell $name]
    return [dict create name "$cell/$name" folder $folder text $text]
}

proc char::arc_name {arc} {
    return [dict get $arc name]
}

# Name the grid run of one input and side state, in a phase of a named set
proc char::run_name {input state {phase ""}} {
    set prefix [expr {$phase eq "" ? "" : "$phase-"}]
    return "grid-$prefix$input-[join [lmap {key value} $state {string cat $key $value}] {}]"
}

# Add a run of one input and side state once
proc char::add_run {variable cell input state {phase ""}} {
    upvar 1 $variable needed
    if {![has_run $needed $cell $input $state $phase]} {
        lappend needed [list $cell $input $state $phase]
    }
}

proc char::has_run {needed cell input state {phase ""}} {
    foreach run $needed {
        lassign $run run_cell run_input run_state run_phase
        if {$run_cell eq $cell && $run_input eq $input && $run_state eq $state && $run_phase eq $phase} {
            return 1
        }
    }
    return 0
}

# Name an input state by its levels in input order
proc char::state_key {cell state} {
    return [join [lmap name [function::inputs $cell] {dict get $state $name}] ""]
}

# Name the leakage run of a phase
proc char::leakage_name {tag} {
    return [expr {$tag eq "" ? "leakage" : "leakage-$tag"}]
}

# Find a phase of a cell by its tag
proc char::phase {phases tag} {
    foreach phase $phases {
        if {[dict get $phase tag] eq $tag} {
            return $phase
        }
    }
    error "char: no phase '$tag'"
}

# Outputs that switch when an input moves in a side state, with their senses
#
# A phase that times some outputs only measures those.
proc char::switching {cell input state {outputs {}}} {
    if {[llength $outputs] == 0} {
        set outputs [function::outputs $cell]
    }
    set measured [dict create]
    foreach output $outputs {
        set sense [function::sense $cell $output $input $state]
        if {$sense ne ""} {
            dict set measured $output $sense
        }
    }
    return $measured
}

# Output whose load the measured outputs of a run follow, or nothing
#
# A run that measures an output whose delay follows another output's load
# (function::related), while that other output moves too, takes its points
# again at each related load. moving holds every output that moves in the
# run, measured or not. A run has one such output at most.
proc char::related_output {cell measured moving} {
    set found {}
    foreach output [dict keys $measured] {
        set related [function::related $cell $output]
        if {$related ne "" && [dict exists $moving $related] && $related ni $found} {
            lappend found $related
        }
    }
    if {[llength $found] > 1} {
        error "char: a run of $cell measures outputs that follow the loads of [join $found { and }]"
    }
    return [lindex $found 0]
}

# Points of one grid run: every slew and load, then again at each related load
proc char::grid_points {state related} {
    set points {}
    foreach slew $char::slews {
        foreach load $char::loads {
            lappend points [dict create state $state slew $slew load $load]
        }
    }
    if {$related ne ""} {
        foreach other $char::related_loads {
            foreach slew $char::slews {
                foreach load $char::loads {
                    lappend points [dict create state $state slew $slew load $load loads [dict create $related $other]]
                }
            }
        }
    }
    return $points
}

# Split a grid run's points into its own grid and one grid per related load
proc char::split_points {points related name} {
    set count [expr {[llength $char::slews] * [llength $char::loads]}]
    set grids [expr {$related eq "" ? 1 : 1 + [llength $char::related_loads]}]
    if {[llength $points] != $count * $grids} {
        error "char: $name has [llength $points] points for $grids grids of $count"
    }
    set result {}
    for {set k 0} {$k < $grids} {incr k} {
        lappend result [lrange $points [expr {$k * $count}] [expr {($k + 1) * $count - 1}]]
    }
    return $result
}

# Delay and slew tables of one edge, by slew, load and, if given, related load
#
# figures is the edge's list of point figures over the grid; related is a
# list of such lists, one per related load, which puts that load as a third
# index inside each entry.
proc char::delay_rows {figures key {related {}}} {
    set rows {}
    set columns [llength $char::loads]
    for {set row 0} {$row < [llength $char::slews]} {incr row} {
        set cells {}
        for {set column 0} {$column < $columns} {incr column} {
            set k [expr {$row * $columns + $column}]
            if {[llength $related] == 0} {
                lappend cells [dict get [lindex $figures $k] $key]
            } else {
                lappend cells [lmap grid $related {dict get [lindex $grid $k] $key}]
            }
        }
        lappend rows $cells
    }
    return $rows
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

# Figures of an arc from its states' figures, as its plan takes them
proc char::pick {plan figures_of} {
    set arc [dict get $plan arc]
    switch -- [dict get $plan mode] {
        single {
            return [dict get $figures_of [lindex [dict get $arc states] 0]]
        }
        each_point {
            return [measure::slowest_each_point [dict values $figures_of]]
        }
        screen {
            set figures {}
            dict for {edge state} [dict get $plan chosen] {
                dict set figures $edge [dict get $figures_of $state $edge]
            }
            return $figures
        }
    }
    error "char: unknown plan mode '[dict get $plan mode]'"
}

# Characterise cells at one corner and write their Liberty
#
# options may name a condition set (set), which characterises every cell in
# each phase of that set. Without one the cells are taken in their static set.
proc char::characterise {options cells} {
    set corner [corners::get [dict get $options config] [dict get $options corner]]
    set vdd [dict get $corner vdd]
    set work [file normalize [dict get $options work]]
    set conditions ""
    if {[dict exists $options set]} {
        set conditions [dict get $options set]
    }
    set described [expr {$conditions eq "" ? "" : ", condition set $conditions"}]
    puts "char: corner [dict get $corner name], $vdd V, [dict get $corner temp] C, [llength $cells] cells$described"

    # Plan one run per input and side state that a single-state arc needs
    set jobs {}
    set keys {}
    set counts {}
    set corner_points [measure::grid_corners]
    set areas {}
    set needed {}
    set plans {}
    set phases_of {}
    foreach cell $cells {
        set netlist [file join [dict get $options netlists] $cell.spice]
        deck::ports $netlist $cell
        dict set areas $cell [area [string map [list "{cell}" $cell] [dict get $options lef]] $cell]
        set phases [function::phases $cell $conditions]
        dict set phases_of $cell $phases

        # Clear the cell's runs of an earlier characterisation
        file delete -force [file join $work [dict get $corner name] $cell]
        set arcs [function::arcs $cell $conditions]
        foreach arc $arcs {
            if {[llength [dict get $arc states]] == 1} {
                add_run needed $cell [dict get $arc input] [lindex [dict get $arc states] 0] [dict get $arc phase]
            }
        }

        # Screen the side states of arcs that no run covers
        foreach arc $arcs {
            set states [dict get $arc states]
            set tag [dict get $arc phase]
            if {[llength $states] == 1} {
                lappend plans [dict create cell $cell arc $arc mode single]
                continue
            }
            set covered 1
            foreach state $states {
                if {![has_run $needed $cell [dict get $arc input] $state $tag]} {
                    set covered 0
                }
            }
            if {$covered} {
                lappend plans [dict create cell $cell arc $arc mode each_point]
                continue
            }
            set points {}
            foreach state $states {
                foreach pair $corner_points {
                    lassign $pair slew load
                    lappend points [dict create state $state slew $slew load $load]
                }
            }
            set output [dict get $arc output]
            set phase [phase $phases $tag]
            set job [job $work $corner $cell screen-[arc_name $arc] \
                [deck::arc $cell $corner $netlist [dict get $arc input] [dict create $output [dict get $arc sense]] $points $phase]]
            lappend jobs $job
            dict set keys [dict get $job name] [measure::arc_keys $output [deck::halves $phase]]
            dict set counts [dict get $job name] [llength $points]
            lappend plans [dict create cell $cell arc $arc mode screen]
        }

        # Measure pins in the first phase
        set first_phase [lindex $phases 0]
        set job [job $work $corner $cell pins [deck::pins $cell $corner $netlist $first_phase]]
        lappend jobs $job
        dict set keys [dict get $job name] {q1 q2}
        dict set counts [dict get $job name] [expr {([llength [function::inputs $cell]] << ([llength [function::inputs $cell]] - 1))
            + [dict size [dict get $first_phase ties]]}]

        # Measure leakage in each phase
        foreach phase $phases {
            set name [leakage_name [dict get $phase tag]]
            set job [job $work $corner $cell $name [deck::leakage $cell $corner $netlist $phase]]
            lappend jobs $job
            dict set keys [dict get $job name] [concat idd [lmap name [function::inputs $cell] {string cat i_ $name}]]
            dict set counts [dict get $job name] [expr {1 << [llength [function::inputs $cell]]}]
        }
    }
    puts "char: screens, pins and leakage, [llength $jobs] runs"
    set first [run_jobs $jobs $keys $counts]

    # Pick the slowest screened state of each kept edge
    set screened {}
    foreach plan $plans {
        if {[dict get $plan mode] ne "screen"} {
            lappend screened $plan
            continue
        }
        set cell [dict get $plan cell]
        set arc [dict get $plan arc]
        set tag [dict get $arc phase]
        set states [dict get $arc states]
        set output [dict get $arc output]
        set points [dict get $first $cell/screen-[arc_name $arc]]
        set corners [llength $corner_points]
        set chosen {}
        set edges [measure::edges [dict get $arc sense]]
        foreach n [deck::halves [phase [dict get $phases_of $cell] $tag]] {
            set edge [lindex $edges [expr {$n - 1}]]
            set delays {}
            for {set k 0} {$k < [llength $states]} {incr k} {
                lappend delays [lmap point [lrange $points [expr {$k * $corners}] [expr {($k + 1) * $corners - 1}]] {
                    dict get $point d${n}_$output
                }]
            }
            set index [measure::slowest $delays]
            dict set chosen $edge [lindex $states $index]
            add_run needed $cell [dict get $arc input] [lindex $states $index] $tag
            puts "char: $cell [arc_name $arc] $edge: slowest side state [lindex $states $index]"
        }
        dict set plan chosen $chosen
        lappend screened $plan
    }
    set plans $screened

    # Run each needed input and side state over the whole grid
    set jobs {}
    set keys {}
    set counts {}
    set loads {}
    set slews {}
    foreach slew $char::slews {
        foreach load $char::loads {
            lappend loads $load
            lappend slews $slew
        }
    }
    set related_of {}
    foreach run $needed {
        lassign $run cell input state tag
        set netlist [file join [dict get $options netlists] $cell.spice]
        set phase [phase [dict get $phases_of $cell] $tag]
        set measured [switching $cell $input $state [dict get $phase outputs]]
        set related [related_output $cell $measured [switching $cell $input $state]]
        set points [grid_points $state $related]
        dict set related_of $cell/[run_name $input $state $tag] $related
        set job [job $work $corner $cell [run_name $input $state $tag] [deck::arc $cell $corner $netlist $input $measured $points $phase]]
        lappend jobs $job
        dict set keys [dict get $job name] [measure::arc_keys [dict keys $measured] [deck::halves $phase]]
        dict set counts [dict get $job name] [llength $points]
    }
    set extra [llength [lsearch -all -not -exact [dict values $related_of] ""]]
    puts "char: grids, [llength $jobs] runs of [llength $loads] points, $extra of them again at [llength $char::related_loads] related loads"
    set second [run_jobs $jobs $keys $counts]

    # Assemble the cells
    set library {}
    foreach cell $cells {
        set phases [dict get $phases_of $cell]
        set pins_name $cell/pins
        set pins [measure::pin_figures [file join $work [dict get $corner name] $pins_name deck.sp] [function::inputs $cell] $vdd [dict get $first $pins_name] \
            [dict get [lindex $phases 0] ties]]
        set leakage {}
        set clocks {}
        set quiescent {}
        foreach phase $phases {
            set name [leakage_name [dict get $phase tag]]

            # Keep every state's supply current for the arcs' energies
            set points [dict get $first $cell/$name]
            foreach state [function::states [function::inputs $cell]] point $points {
                dict set quiescent [dict get $phase tag] [state_key $cell $state] [dict get $point idd]
            }

            # Give the Liberty the phase's own states
            set states [function::leakage_states $cell $phase]
            set kept [lmap state $states {lindex $points [lsearch -exact [function::states [function::inputs $cell]] $state]}]
            set powers [measure::leakage_figures [file join $work [dict get $corner name] $cell $name deck.sp] $vdd [function::inputs $cell] \
                $kept $states]
            foreach state $states power $powers {
                lappend leakage [function::minterm [dict merge [dict get $phase clocks] $state]] $power
            }
            foreach port [dict keys [dict get $phase clocks]] {
                if {$port ni $clocks} {
                    lappend clocks $port
                }
            }
        }
        set outputs {}
        foreach output [function::outputs $cell] {
            lappend outputs $output [function::expression $cell $output]
        }

        set arcs {}
        foreach plan $plans {
            if {[dict get $plan cell] ne $cell} {
                continue
            }
            set arc [dict get $plan arc]
            set input [dict get $arc input]
            set output [dict get $arc output]
            set tag [dict get $arc phase]
            set halves [deck::halves [phase $phases $tag]]

            set figures_of {}
            set grids_of {}
            set related [function::related $cell $output]
            set third 0
            foreach state [dict get $arc states] {
                if {![has_run $needed $cell $input $state $tag]} {
                    continue
                }
                set name $cell/[run_name $input $state $tag]
                set deck [file join $work [dict get $corner name] $name deck.sp]
                set rises [measure::rising_outputs $cell $input $state]
                set currents [lmap level {0 1} {
                    dict get $quiescent $tag [state_key $cell [dict merge $state [dict create $input $level]]]
                }]
                set grids [split_points [dict get $second $name] [dict get $related_of $name] $name]

                # Let the ratioed DML stages of a named set cross before their input
                dict set figures_of $state [measure::arc_figures $deck $output [dict get $arc sense] $vdd \
                    [lindex $grids 0] $loads $rises $slews $currents $halves [expr {$tag ne ""}]]

                # Time the output again at each related load where that output
                # switches too; where it holds, its load leaves the delay as it is.
                # Only delays and slews are kept from these grids, because
                # their loads differ between outputs.
                if {$related ne ""} {
                    set moves [expr {[function::sense $cell $related $input $state] ne ""}]
                    if {$moves != ([dict get $related_of $name] eq $related)} {
                        error "char: $name [expr {$moves ? "moves" : "holds"}] $related, but its grids at the related loads do not match"
                    }
                    if {$moves} {
                        set third 1
                        dict set grids_of $state [lmap grid [lrange $grids 1 end] {
                            measure::arc_figures $deck $output [dict get $arc sense] $vdd \
                                $grid $loads $rises $slews $currents $halves [expr {$tag ne ""}]
                        }]
                    } else {
                        dict set grids_of $state [lrepeat [llength $char::related_loads] [dict get $figures_of $state]]
                    }
                }
            }
            set figures [pick $plan $figures_of]
            set grids {}
            if {$third} {
                for {set k 0} {$k < [llength $char::related_loads]} {incr k} {
                    lappend grids [pick $plan [dict map {state lists} $grids_of {lindex $lists $k}]]
                }
                dict set arc related $related
            }

            set tables {}
            dict for {edge values} $figures {
                set edge_grids [lmap grid $grids {dict get $grid $edge}]
                dict set tables cell_$edge [delay_rows $values delay $edge_grids]
                dict set tables ${edge}_transition [delay_rows $values slew $edge_grids]
                dict set tables ${edge}_power [delay_rows $values energy]
            }
            dict set arc tables $tables
            lappend arcs $arc
        }
        lappend library [dict create name $cell \
            area [dict get $areas $cell] \
            pins $pins outputs $outputs arcs $arcs leakage $leakage clocks $clocks]
    }

    set name [string map [list "{corner}" [dict get $corner name]] [dict get $options name]]
    liberty::write [dict get $options out] $name $corner $library $conditions
    puts "char: wrote [dict get $options out]"
}

proc char::main {arguments} {
    set options [dict create config signoff/iccarry.limits.toml netlists build/extracted \
        lef build/lef/{cell}.lef work build/char name iccarry_{corner}]
    set cells {}
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -corner - -out - -config - -netlists - -lef - -work - -name - -set {
                if {[llength $arguments] == 0} {
                    error "char: $word needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $word 1 end] $value
                lappend given $word
            }
            -refine-slews - -refine-loads {
                set arguments [lassign $arguments value]
                if {![string is integer -strict $value] || $value < 0} {
                    error "char: $word needs a whole number of 0 or more, got '$value'"
                }
                set index [string range $word 8 end]
                for {set k 0} {$k < $value} {incr k} {
                    set char::$index [refine [set char::$index]]
                }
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
            error "usage: tclsh char/char.tcl -corner NAME -out PATH ?-set CONDITIONS? ?-config TOML? ?-netlists DIR? ?-lef PATH? ?-name LIBRARY? ?-refine-slews N? ?-refine-loads N? ?-workers N? CELL..."
        }
    }

    # Name a set's library after the set unless told
    if {[dict exists $options set] && "-name" ni $given} {
        dict set options name iccarry_[dict get $options set]_{corner}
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
