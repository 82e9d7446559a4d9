# Arc, pin and leakage figures

namespace eval measure {}

# Keys of an arc run that measures the given outputs
proc measure::arc_keys {outputs} {
    set keys {q1 q2 i0 i1 w1 w2}
    foreach output $outputs {
        foreach key {d1 d2 s1 s2 v1 v2} {
            lappend keys ${key}_$output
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
# taken over the greatest at its corner, so that the small corners count as
# much as the large ones, and the state with the greatest sum of these
# shares is the slowest. On a tie the first is kept.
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
            if {![string is double -strict $value] || !($value > 0 && $value < 1e300)} {
                error "measure: delay '$value' of state $index is not a positive number"
            }
        }
        incr index
    }
    set greatest {}
    for {set k 0} {$k < $corners} {incr k} {
        lappend greatest [tcl::mathfunc::max {*}[lmap list $delays {lindex $list $k}]]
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
# less the leakage of the state that the half starts from over the half's
# window and the C V^2 of every load that rises, is the edge's energy. i0 is
# the supply current before the first edge and i1 before the second, w1 and
# w2 the windows in ns. rises gives the number of rising outputs in each half.
proc measure::arc_figures {deck output sense vdd points loads rises} {
    lassign [edges $sense] first second
    set figures [dict create $first {} $second {}]
    set index 0
    foreach point $points load $loads {
        foreach key [list d1_$output d2_$output s1_$output s2_$output v1_$output v2_$output q1 q2 i0 i1 w1 w2] {
            if {![dict exists $point $key] || ![results::finite [dict get $point $key]]} {
                error "deck $deck: $key is missing or not a number at point $index"
            }
        }
        foreach edge [list $first $second] n {1 2} {
            set leak [expr {[dict get $point i[expr {$n - 1}]] * [dict get $point w$n] * 1e-9}]
            set level [dict get $point v${n}_$output]
            set target [expr {$edge eq "rise" ? $vdd : 0.0}]
            if {abs($level - $target) > 0.1 * $vdd} {
                error "deck $deck: $output at [format %.3f $level] V after the $edge edge at point $index, not settled"
            }
            set delay [expr {[dict get $point d${n}_$output] * 1e9}]
            set slew [expr {[dict get $point s${n}_$output] * 1e9}]
            if {$delay <= 0 || $slew <= 0} {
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
# Points come in the order of function::states of the inputs.
proc measure::leakage_figures {deck vdd inputs points} {
    set states [function::states $inputs]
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
