# Arc, pin and leakage figures

namespace eval measure {}

# Keys of an arc run that measures the given outputs in the given halves
proc measure::arc_keys {outputs {halves {1 2}}} {
    set keys {}
    foreach n $halves {
        lappend keys q$n
    }
    foreach n $halves {
        lappend keys w$n
    }
    foreach output $outputs {
        foreach key {d s v} {
            foreach n $halves {
                lappend keys $key${n}_$output
            }
        }
    }
    return $keys
}

# Grid corners for the side-state screen
proc measure::grid_corners {} {
    set points {}
    foreach slew [list [lindex $char::slews 0] [lindex $char::slews end]] {
        foreach load [list [lindex $char::loads 0] [lindex $char::loads end]] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Pick the slowest state from its delays at the grid corners
#
# delays is a list with one list of corner delays per state. Each delay is
# taken over the greatest magnitude at its corner, so that the small corners
# count as much as the large ones, and the state with the greatest sum of
# these shares is the slowest. On a tie the first is kept. A delay may be
# negative (see arc_figures).
proc measure::slowest {delays} {
    if {[llength $delays] == 0} {
        error "measure: no states to pick from"
    }
    set corners [llength [lindex $delays 0]]
    set index 0
    foreach list $delays {
        if {[llength $list] == 0 || [llength $list] != $corners} {
            error "measure: state $index has [llength $list] delays for $corners corners"
        }
        foreach value $list {
            if {![results::finite $value]} {
                error "measure: delay '$value' of state $index is not a number"
            }
        }
        incr index
    }
    set greatest {}
    for {set k 0} {$k < $corners} {incr k} {
        set top [tcl::mathfunc::max {*}[lmap list $delays {expr {abs([lindex $list $k])}}]]
        if {$top == 0} {
            error "measure: every delay at corner $k is zero"
        }
        lappend greatest $top
    }
    set best -1
    set best_sum 0
    set index 0
    foreach list $delays {
        set sum 0.0
        foreach value $list top $greatest {
            set sum [expr {$sum + $value / $top}]
        }
        if {$best < 0 || $sum > $best_sum} {
            set best $index
            set best_sum $sum
        }
        incr index
    }
    return $best
}

# Output edge of each half of an arc run
proc measure::edges {sense} {
    if {$sense eq "positive_unate"} {
        return {rise fall}
    } elseif {$sense eq "negative_unate"} {
        return {fall rise}
    }
    error "measure: unknown sense '$sense'"
}

# Count the outputs that rise in each half of an arc run
#
# The input rises in the first half and falls in the second. Every output
# carries the load, so each one that rises takes its C V^2 from the supply.
proc measure::rising_outputs {cell input state} {
    set first 0
    set second 0
    foreach output [function::outputs $cell] {
        switch -- [function::sense $cell $output $input $state] {
            positive_unate { incr first }
            negative_unate { incr second }
        }
    }
    return [list $first $second]
}

# Turn the raw points of one arc run into figures per output edge
#
# Times come out in ns and energies in pJ. The supply energy of each half,
# less the leakage over the half's window and the C V^2 of every load that
# rises, is the edge's energy. w1 and w2 are the windows in ns and slews the
# input slew of each point. currents gives the quiescent supply current (as
# i(VVDD), in A) of the run's side state with the input low and with it high,
# from the leakage run. rises gives the number of rising outputs in each
# half. Only the halves given are read, and only their edges come back.
#
# The leakage is that of the state that the half ends in, over the whole
# window, as signoff takes it. A DML phase can hold a precharge device
# against its evaluation network in one state of an edge only (up to 75 uW
# at tt), so the choice matters there: the fight of the starting state
# before the input crosses counts as the edge's energy. In the static set
# the two states differ by a few pA. The currents come from operating
# points, because a transient sample at the end of a half can still hold
# the tail of a slow node (tens of nA at 2.5074 ns).
#
# ratioed lets a delay be negative, because a ratioed stage, such as a DML
# node that precharges against a weakening evaluation network, can cross
# VDD/2 before a slow input does. The output must still cross after the
# input has left its rail, so no delay may be shorter than minus half the
# ramp. Otherwise every delay must be positive.
proc measure::arc_figures {deck output sense vdd points loads rises slews currents {halves {1 2}} {ratioed 0}} {
    if {[llength $slews] != [llength $points]} {
        error "deck $deck: [llength $slews] slews for [llength $points] points"
    }
    if {[llength $currents] != 2 || ![results::finite [lindex $currents 0]] || ![results::finite [lindex $currents 1]]} {
        error "deck $deck: quiescent currents '$currents' are not two numbers"
    }
    set span [expr {($char::slew_high_pct - $char::slew_low_pct) / 100.0}]
    set kept [lmap n $halves {lindex [edges $sense] [expr {$n - 1}]}]
    set figures [dict create]
    foreach edge $kept {
        dict set figures $edge {}
    }

    # List the keys that the kept halves need
    set keys {}
    foreach key {d s v} {
        foreach n $halves {
            lappend keys $key${n}_$output
        }
    }
    foreach n $halves {
        lappend keys q$n
    }
    foreach n $halves {
        lappend keys w$n
    }

    set index 0
    foreach point $points load $loads slew_in $slews {
        foreach key $keys {
            if {![dict exists $point $key] || ![results::finite [dict get $point $key]]} {
                error "deck $deck: $key is missing or not a number at point $index"
            }
        }
        set middle [expr {$slew_in / $span / 2}]
        foreach edge $kept n $halves {
            set leak [expr {[lindex $currents [expr {2 - $n}]] * [dict get $point w$n] * 1e-9}]

            set level [dict get $point v${n}_$output]
            set target [expr {$edge eq "rise" ? $vdd : 0.0}]
            if {abs($level - $target) > 0.1 * $vdd} {
                error "deck $deck: $output at [format %.3f $level] V after the $edge edge at point $index, not settled"
            }
            set delay [expr {[dict get $point d${n}_$output] * 1e9}]
            set slew [expr {[dict get $point s${n}_$output] * 1e9}]
            if {$ratioed} {
                if {$delay <= -$middle || $slew <= 0} {
                    error "deck $deck: $edge delay $delay ns is not above [format %.6g [expr {-$middle}]] ns, or slew $slew ns is not positive, at point $index"
                }
            } elseif {$delay <= 0 || $slew <= 0} {
                error "deck $deck: $edge delay $delay ns or slew $slew ns is not positive at point $index"
            }
            set energy [expr {-$vdd * ([dict get $point q$n] - $leak) * 1e12
                - [lindex $rises [expr {$n - 1}]] * $load * $vdd * $vdd}]
            dict lappend figures $edge [dict create delay $delay slew $slew energy $energy]
        }
        incr index
    }
    return $figures
}

# Take the slowest of several runs at each point
#
# figures is a list of arc_figures results, one per side state. For each edge
# and point the entry of the state with the greatest delay is kept, with its
# own slew and energy, since that is the state a conditionless arc stands for.
proc measure::slowest_each_point {figures} {
    if {[llength $figures] == 0} {
        error "measure: no runs to take the slowest of"
    }
    set result {}
    foreach edge [dict keys [lindex $figures 0]] {
        set count [llength [dict get [lindex $figures 0] $edge]]
        set entries {}
        for {set k 0} {$k < $count} {incr k} {
            set best {}
            foreach run $figures {
                if {![dict exists $run $edge] || [llength [dict get $run $edge]] != $count} {
                    error "measure: runs differ in their edges or points"
                }
                set entry [lindex [dict get $run $edge] $k]
                if {$best eq "" || [dict get $entry delay] > [dict get $best delay]} {
                    set best $entry
                }
            }
            lappend entries $best
        }
        dict set result $edge $entries
    }
    return $result
}

# Pin capacitances in pF from the pin run
#
# Points come in the order of deck::pins: each input at every state of the
# others, then each tied port, which leaves its rail in the first half.
proc measure::pin_figures {deck inputs vdd points {ties {}}} {
    set per_input [expr {1 << ([llength $inputs] - 1)}]
    if {[llength $points] != $per_input * [llength $inputs] + [dict size $ties]} {
        error "deck $deck: [llength $points] pin points for [llength $inputs] inputs and [dict size $ties] tied ports"
    }
    set result {}
    set index 0
    foreach input $inputs {
        set rise 0.0
        set fall 0.0
        for {set k 0} {$k < $per_input} {incr k} {
            set point [lindex $points $index]
            set rise [expr {$rise - [dict get $point q1] / $vdd}]
            set fall [expr {$fall + [dict get $point q2] / $vdd}]
            incr index
        }
        set rise [expr {$rise / $per_input * 1e12}]
        set fall [expr {$fall / $per_input * 1e12}]
        if {$rise <= 0 || $fall <= 0} {
            error "deck $deck: pin $input has capacitance $rise pF rising, $fall pF falling"
        }
        dict set result $input [dict create rise $rise fall $fall mean [expr {($rise + $fall) / 2}]]
    }
    dict for {tie level} $ties {
        set point [lindex $points $index]
        set q1 [dict get $point q1]
        set q2 [dict get $point q2]

        # Take each half's charge with its sign, so that a source that gives
        # charge where it should take it back is refused
        if {$level} {
            set fall [expr {$q1 / $vdd * 1e12}]
            set rise [expr {-$q2 / $vdd * 1e12}]
        } else {
            set rise [expr {-$q1 / $vdd * 1e12}]
            set fall [expr {$q2 / $vdd * 1e12}]
        }
        if {$rise <= 0 || $fall <= 0} {
            error "deck $deck: tied port $tie has capacitance $rise pF rising, $fall pF falling"
        }
        dict set result $tie [dict create rise $rise fall $fall mean [expr {($rise + $fall) / 2}]]
        incr index
    }
    return $result
}

# Leakage in pW per input state, from the supply and every high input
#
# Points come in the order of the states, every state of the inputs unless
# others are given.
proc measure::leakage_figures {deck vdd inputs points {states {}}} {
    if {[llength $states] == 0} {
        set states [function::states $inputs]
    }
    if {[llength $points] != [llength $states]} {
        error "deck $deck: [llength $points] leakage points for [llength $states] states"
    }
    set result {}
    foreach point $points state $states {
        set current [dict get $point idd]
        foreach name $inputs {
            set current [expr {$current + [dict get $state $name] * [dict get $point i_$name]}]
        }
        set power [expr {-$current * $vdd * 1e12}]
        if {$power < 0} {
            error "deck $deck: negative leakage $power pW at point [dict get $point point]"
        }
        lappend result $power
    }
    return $result
}
