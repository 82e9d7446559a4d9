# ngspice deck writer

namespace eval deck {}

# Read the port order of a subcircuit
proc deck::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "deck: cannot read netlist '$netlist'"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] - ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "deck: '$netlist' has no subcircuit '$cell'"
}

# Give the time allowed for one output edge, ns
proc deck::times {slew load} {
    set ramp [expr {$slew / (($char::slew_high_pct - $char::slew_low_pct) / 100.0)}]
    set half [expr {$char::settle_fixed_ns + $char::settle_ramps * $ramp + $char::settle_kohm * $load}]
    return [format %.6g $half]
}

# Give the largest time step for a load, ns
#
# The step follows the fastest output edge that the load allows, not the
# input ramp, because a slow input still gives a sharp output edge.
proc deck::step {load} {
    return [format %.4g [expr {($char::edge_fixed_ns + $char::edge_kohm * $load) / $char::edge_steps}]]
}

# Copy a voltage source's current into a charge node
#
# A current-controlled source feeds the current into a 1 fF capacitor, so
# the node's voltage is the source's charge in fC. The circuit's own method
# integrates it over its own steps. A meas integ over the stored points
# misses charge where the steps are long, by 8% of the internal energy of
# an inverter edge at 0.3 pF.
proc deck::charge_probe {source} {
    return [list "FQ_$source 0 Q_$source $source 1" "CQ_$source Q_$source 0 1e-15" ".ic v(Q_$source)=0"]
}

# Measure the charge of a probed source between two times in ns, in C
proc deck::charge_meas {name source from to} {
    return [list \
        "meas tran ${name}_from find v(Q_$source) at=${from}n" \
        "meas tran ${name}_to find v(Q_$source) at=${to}n" \
        "let $name = (${name}_to - ${name}_from) * 1e-15"]
}

# Write the common head of a deck
proc deck::head {title corner netlist} {
    set process [dict get $corner process]
    if {![dict exists $char::sections $process]} {
        error "deck: no model section for process '$process'"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [list \
        "* $title" \
        ".lib $models [dict get $char::sections $process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        "VVDD VDD 0 {vdd}" \
        "VVSS VSS 0 0"]
}

# Phase of a deck, the static set's when none is given
proc deck::phase {cell phase} {
    if {[llength $phase] == 0} {
        return [lindex [function::phases $cell] 0]
    }
    return $phase
}

# Halves of an arc run that a phase keeps, 1 for the rising input, 2 for the falling
proc deck::halves {phase} {
    switch -- [dict get $phase edge] {
        both { return {1 2} }
        rise { return {1} }
        fall { return {2} }
    }
    error "deck: unknown edge '[dict get $phase edge]'"
}

# Instance line of the cell under test, with its tied ports
proc deck::instance {cell ports {tie_sources 1} {phase {}}} {
    set ties [dict get [phase $cell $phase] ties]
    foreach port $ports {
        if {$port ni {VDD VSS} && $port ni [function::inputs $cell] && $port ni [function::outputs $cell]
                && ![dict exists $ties $port]} {
            error "deck: port '$port' of '$cell' is neither a supply nor in its function table"
        }
    }
    set lines {}
    dict for {port level} $ties {
        if {$port ni $ports} {
            error "deck: '$cell' has no port '$port' to tie"
        }
        if {$tie_sources} {
            lappend lines "VTIE_$port $port 0 [expr {$level ? {{vdd}} : 0}]"
        }
    }
    foreach name [concat [function::inputs $cell] [function::outputs $cell] VDD VSS] {
        if {$name ni $ports} {
            error "deck: '$cell' has no port '$name' in its extracted netlist"
        }
    }
    lappend lines "XDUT [join $ports] $cell"
    return [join $lines \n]
}

# Control lines that set a side state
proc deck::side_levels {vdd state} {
    set lines {}
    dict for {name value} $state {
        lappend lines "alterparam level_$name=[expr {$value * $vdd}]"
    }
    return $lines
}

# Write an arc deck
#
# One input moves and the others hold a side state. Each point is a dict of
# state, slew (ns) and load (pF), and every output carries the load unless
# the point's loads dict gives it another (pF). measured
# maps each output to measure onto its sense in the points' states. The input
# rises at t0 and falls half a window later, so one transient gives both
# edges of every measured output. Every point prints one RESULT line.
#
# A phase that keeps the rising input only stops the transient after the
# first half. One that keeps the falling input still rises first, to reach
# the state that the fall starts from, but measures the second half only.
# A falling phase that starts high holds every input high from the start,
# lowers the side inputs to their state before t0, and lets the input fall
# at the second half, as a dynamic gate sees it after its precharge.
proc deck::arc {cell corner netlist input measured points {phase {}}} {
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    set phase [phase $cell $phase]
    set halves [halves $phase]
    if {[dict size $measured] == 0} {
        error "deck: no output to measure for $input of $cell"
    }

    set middle [expr {$vdd * $char::delay_pct / 100.0}]
    set low [expr {$vdd * $char::slew_low_pct / 100.0}]
    set high [expr {$vdd * $char::slew_high_pct / 100.0}]
    set span [expr {($char::slew_high_pct - $char::slew_low_pct) / 100.0}]

    # Write the sources and loads that each point alters
    #
    # Each point changes them with alter rather than alterparam and reset,
    # because a reset parses the whole netlist again, about a quarter of a
    # run's time.
    set title [join [lmap {output sense} $measured {string cat $output " " $sense}] {, }]
    set lines [head "$cell arc from $input to $title, [dict get $corner name]" $corner $netlist]
    set start_high [expr {[dict exists $phase start] && [dict get $phase start] eq "high"}]
    set side_fall_ns 0.02
    set side_edge_ns 0.02
    lappend lines "V$input $input 0 PWL(0 0 1e-9 0)"
    set others [lsearch -all -inline -exact -not [function::inputs $cell] $input]
    foreach name $others {
        lappend lines [expr {$start_high ? "V$name $name 0 PWL(0 0 1e-9 0)" : "V$name $name 0 0"}]
    }
    lappend lines [instance $cell $ports 1 $phase]
    foreach name [function::outputs $cell] {
        lappend lines "CLOAD_$name $name 0 1e-15"
    }
    lappend lines {*}[charge_probe VVDD] $char::options "" ".control" "set num_threads=1"

    set index 0
    foreach point $points {
        set slew [dict get $point slew]
        set load [dict get $point load]

        # Take another load on the outputs that the point names
        set output_loads {}
        foreach name [function::outputs $cell] {
            dict set output_loads $name $load
        }
        if {[dict exists $point loads]} {
            dict for {name value} [dict get $point loads] {
                if {![dict exists $output_loads $name] || ![string is double -strict $value] || $value <= 0} {
                    error "deck: point $index loads '$name' with '$value', not an output with a load above 0"
                }
                dict set output_loads $name $value
            }
        }

        # Let the heaviest load settle and the lightest set the step
        set half [times $slew [tcl::mathfunc::max {*}[dict values $output_loads]]]
        set t0 0.1
        set stop [format %.6g [expr {$t0 + 2 * $half}]]
        set step [step [tcl::mathfunc::min {*}[dict values $output_loads]]]
        set edge2 [format %.6g [expr {$t0 + $half}]]
        if {$halves eq {1}} {
            set stop [format %.6g [expr {$t0 + $half + $step}]]
        }
        set last [format %.6g [expr {$stop - $step}]]

        set ramp [expr {$slew / $span}]
        set times [list 0 $t0 [expr {$t0 + $ramp}] [expr {$t0 + $half}] [expr {$t0 + $half + $ramp}]]
        set levels [list 0 0 $vdd $vdd 0]
        if {$start_high} {
            set times [list 0 [expr {$t0 + $half}] [expr {$t0 + $half + $ramp}]]
            set levels [list $vdd $vdd 0]
        }
        set wave [join [lmap time $times level $levels {format "%.6g %.6g" [expr {$time * 1e-9}] $level}]]

        lappend lines "" "* point $index"
        lappend lines "alter @V$input\[pwl\] = \[ $wave \]"
        dict for {name value} $output_loads {
            lappend lines "alter CLOAD_$name = [format %.6g [expr {$value * 1e-12}]]"
        }
        set state [dict get $point state]
        foreach name $others {
            if {![dict exists $state $name]} {
                error "deck: point $index sets no level for $name"
            }
            set level [expr {[dict get $state $name] * $vdd}]
            if {$start_high} {
                lappend lines [format "alter @V$name\[pwl\] = \[ 0 %.6g %.6g %.6g %.6g %.6g \]" \
                    $vdd [expr {$side_fall_ns * 1e-9}] $vdd [expr {($side_fall_ns + $side_edge_ns) * 1e-9}] $level]
            } else {
                lappend lines "alter V$name = $level"
            }
        }
        lappend lines "tran ${step}n ${stop}n"

        # Measure the kept edges of each output
        set in v($input)
        set fields "point=$index"
        set triggers {1 rise 2 fall}
        set ends [dict create 1 $edge2 2 $last]
        dict for {output sense} $measured {
            set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
            set second [expr {$first eq "rise" ? "fall" : "rise"}]
            set edges [dict create 1 $first 2 $second]
            set out v($output)
            set tag [string tolower $output]
            foreach n $halves {
                lappend lines "meas tran d${n}_$tag trig $in val=$middle [dict get $triggers $n]=1 targ $out val=$middle [dict get $edges $n]=1"
            }
            foreach n $halves {
                if {[dict get $edges $n] eq "rise"} {
                    lappend lines "meas tran s${n}_$tag trig $out val=$low rise=1 targ $out val=$high rise=1"
                } else {
                    lappend lines "meas tran s${n}_$tag trig $out val=$high fall=1 targ $out val=$low fall=1"
                }
            }
            foreach n $halves {
                lappend lines "meas tran v${n}_$tag find $out at=[dict get $ends $n]n"
            }
            foreach key {d s v} {
                foreach n $halves {
                    append fields " $key${n}_$output=\$&$key${n}_$tag"
                }
            }
        }

        # Measure each half's supply charge
        set window2 [format %.6g [expr {$last - $edge2}]]
        set starts [dict create 1 $t0 2 $edge2]
        set windows [dict create 1 $half 2 $window2]
        foreach n $halves {
            lappend lines {*}[charge_meas q$n VVDD [dict get $starts $n] [dict get $ends $n]]
        }
        foreach n $halves {
            append fields " q$n=\$&q$n"
        }
        foreach n $halves {
            append fields " w$n=[dict get $windows $n]"
        }
        lappend lines "echo RESULT $fields" "destroy all"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Write a pin capacitance deck
#
# Each input rises and falls at every state of the others, with no load but
# the cell's own wiring. The charge that its source delivers, over the swing,
# is the pin's capacitance.
proc deck::pins {cell corner netlist {phase {}}} {
    set phase [phase $cell $phase]
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    set inputs [function::inputs $cell]
    set span [expr {($char::slew_high_pct - $char::slew_low_pct) / 100.0}]
    set slew $char::pin_slew
    set ramp [expr {$slew / $span}]
    set half [times $slew 0]
    set t0 0.1
    set edge2 [format %.6g [expr {$t0 + $half}]]
    set stop [format %.6g [expr {$t0 + 2 * $half}]]
    set step [step 0]
    set last [format %.6g [expr {$stop - $step}]]

    set lines [head "$cell pin capacitance, [dict get $corner name]" $corner $netlist]
    lappend lines ".param t0=${t0}n half=${half}n ramp=${ramp}n"
    foreach name $inputs {
        lappend lines ".param moving_$name=0 level_$name=0" \
            "V$name $name 0 PWL(0 {level_$name} {t0} {level_$name} {t0+ramp} {level_$name+moving_$name*vdd} {t0+half} {level_$name+moving_$name*vdd} {t0+half+ramp} {level_$name})"
    }
    set ties [dict get $phase ties]
    dict for {name level} $ties {
        set rest "[expr {$level}]*vdd"
        set far "$rest+moving_$name*(vdd-2*$rest)"
        lappend lines ".param moving_$name=0" \
            "VTIE_$name $name 0 PWL(0 {$rest} {t0} {$rest} {t0+ramp} {$far} {t0+half} {$far} {t0+half+ramp} {$rest})"
    }
    lappend lines [instance $cell $ports 0 $phase]
    foreach name $inputs {
        lappend lines {*}[charge_probe V$name]
    }
    foreach name [dict keys $ties] {
        lappend lines {*}[charge_probe VTIE_$name]
    }
    lappend lines $char::options "" ".control" "set num_threads=1"

    set index 0
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach state [function::states $others] {
            lappend lines "" "* point $index: $input with $state"
            foreach name [concat $inputs [dict keys $ties]] {
                lappend lines "alterparam moving_$name=[expr {$name eq $input}]"
            }
            lappend lines {*}[side_levels $vdd [dict merge [dict create $input 0] $state]]
            lappend lines "reset" "tran ${step}n ${stop}n" \
                {*}[charge_meas q1 V$input $t0 $edge2] {*}[charge_meas q2 V$input $edge2 $last] \
                "echo RESULT point=$index q1=\$&q1 q2=\$&q2"
            incr index
        }
    }

    # Move each tied port away from its rail and back, data inputs low
    dict for {tie level} $ties {
        lappend lines "" "* point $index: $tie"
        foreach name [concat $inputs [dict keys $ties]] {
            lappend lines "alterparam moving_$name=[expr {$name eq $tie}]"
        }
        lappend lines {*}[side_levels $vdd [dict create {*}[concat {*}[lmap name $inputs {list $name 0}]]]]
        lappend lines "reset" "tran ${step}n ${stop}n" \
            {*}[charge_meas q1 VTIE_$tie $t0 $edge2] {*}[charge_meas q2 VTIE_$tie $edge2 $last] \
            "echo RESULT point=$index q1=\$&q1 q2=\$&q2"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Write a leakage deck, one operating point per input state
#
# Each input source's current is printed too, because the gate leakage that
# a high input drives into the cell is part of the cell's leakage. Every
# state is run in every phase, because the arcs' energies take the supply
# current of the states on either side of each edge from here.
proc deck::leakage {cell corner netlist {phase {}}} {
    set phase [phase $cell $phase]
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    set inputs [function::inputs $cell]

    set lines [head "$cell leakage, [dict get $corner name]" $corner $netlist]
    foreach name $inputs {
        lappend lines ".param level_$name=0" "V$name $name 0 {level_$name}"
    }
    lappend lines [instance $cell $ports 1 $phase] "" ".control" "set num_threads=1"

    set index 0
    foreach state [function::states $inputs] {
        lappend lines "" "* point $index: $state"
        lappend lines {*}[side_levels $vdd $state]
        set fields "point=$index idd=\$&idd"
        lappend lines "reset" "op" "let idd = i(VVDD)"
        foreach name $inputs {
            lappend lines "let i_$name = i(V$name)"
            append fields " i_$name=\$&i_$name"
        }
        lappend lines "echo RESULT $fields"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}
