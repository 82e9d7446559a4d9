# Cell functions

# Each output is a Liberty expression of the inputs, using ! & | ^ and
# parentheses. The Liberty writer, the Verilog writer and the arc finder all
# read this table.
#
# ties lists the ports held at a rail in the static set (1 for VDD, 0 for
# VSS), which ties the DML clocks high.
#
# sets holds the other condition sets of a cell. Each set is a list of
# phases, and each phase ties the clocks at one state and keeps one input
# edge (rise or fall), so every arc of the phase has one output edge. A phase
# may name the outputs that it times and, as partial input states, the states
# whose leakage it gives. The clock levels of a phase lead every when and
# sdf_cond of its arcs and leakage.
#
# In the dynamic set of a DML Type A slice the inputs only rise while KA is
# high, and fall while both clocks are low, where they then rest, so the
# precharge phase gives the leakage of the all-low state only. It times the
# carry's fall only. The sum moves too as the inputs fall, but it glitches
# while its precharge device fights the weakening evaluation network, and
# those arcs are left out (signoff/pending). A KA edge moves no output,
# because the evaluation network beats the 0.30 um precharge device in
# every state, so the set has no clock arcs.
#
# The DML Type B slice is the dual: its inputs only fall while KB is low,
# and rise while both clocks are high, where they rest. Its phases start
# every run from that rest, all inputs high, and lower the side inputs
# before the timed fall, as the gate sees them after a precharge; a run that
# raises the input first leaves other charge on the stack nodes. Its set has no
# precharge phase, because there the 0.30 um discharge device only half wins
# against the 1.12 um pull-up, and with A and B low and CI high CO already
# sits at 1.07 V at tt, so the carry's rise from that state has no crossing
# to time (signoff/pending). While KSB is still high the sum-bar node of a
# state whose sum is 0 sits near mid-rail between the discharge device and
# the stacked pull-up, so that phase times CO only.
#
# related maps an output onto another output whose load its delay follows.
# The mirror's sum stage reads carry-bar, so wherever CON switches with SN
# the sum comes as late as the load on CON makes it; those SN arcs get a
# third index, the load on CON. carry names the input that an output drives
# in the cell's own array, the next slice's CI, whose capacitance sets that
# load in the Verilog model.
#
# The kit cells at the end are characterised only to hold the method against
# the kit's own tables (signoff/iccarry_kit.toml).
namespace eval function {
    variable cells [dict create \
        icc_fa_mirror {
            inputs {A B CI}
            outputs {
                SN  {!(A^B^CI)}
                CON {!((A&B)|(A&CI)|(B&CI))}
            }
            related {SN CON}
            carry {CON CI}
        } \
        icc_fa_dmla {
            inputs {A B CI}
            outputs {
                S  {A^B^CI}
                CO {(A&B)|(A&CI)|(B&CI)}
            }
            ties {KA 1 KSA 1}
            sets {
                dynamic {
                    {ties {KA 1 KSA 1} edge rise}
                    {ties {KA 1 KSA 0} edge rise}
                    {ties {KA 0 KSA 0} edge fall outputs {CO} leakage {{A 0 B 0 CI 0}}}
                }
            }
        } \
        icc_fa_dmlb {
            inputs {A B CI}
            outputs {
                S  {A^B^CI}
                CO {(A&B)|(A&CI)|(B&CI)}
            }
            ties {KB 0 KSB 0}
            sets {
                dynamic {
                    {ties {KB 0 KSB 0} edge fall start high}
                    {ties {KB 0 KSB 1} edge fall outputs {CO} start high}
                }
            }
        } \
        sg13g2_inv_1 {
            inputs {A}
            outputs {
                Y {!A}
            }
        } \
        sg13g2_nand3_1 {
            inputs {A B C}
            outputs {
                Y {!(A&B&C)}
            }
        } \
        sg13g2_a21oi_1 {
            inputs {A1 A2 B1}
            outputs {
                Y {!((A1&A2)|B1)}
            }
        } \
        sg13g2_o21ai_1 {
            inputs {A1 A2 B1}
            outputs {
                Y {!((A1|A2)&B1)}
            }
        } \
        sg13g2_xor2_1 {
            inputs {A B}
            outputs {
                X {A^B}
            }
        }]
}

proc function::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "function: no function table for cell '$name'"
    }
    return [dict get $cells $name]
}

proc function::inputs {name} {
    return [dict get [cell $name] inputs]
}

proc function::outputs {name} {
    return [dict keys [dict get [cell $name] outputs]]
}

# Output whose load the delays of an output follow, or nothing
proc function::related {name output} {
    set cell [cell $name]
    if {![dict exists $cell related] || ![dict exists [dict get $cell related] $output]} {
        return ""
    }
    set related [dict get $cell related $output]
    if {$related ni [outputs $name] || $related eq $output} {
        error "function: '$output' of '$name' follows the load of '$related', which is not another output"
    }
    return $related
}

# Input of the next cell in the array that an output drives, or nothing
proc function::carry {name output} {
    set cell [cell $name]
    if {![dict exists $cell carry] || ![dict exists [dict get $cell carry] $output]} {
        return ""
    }
    set input [dict get $cell carry $output]
    if {$input ni [inputs $name]} {
        error "function: '$output' of '$name' drives '$input' of the next cell, which is not an input"
    }
    return $input
}

proc function::ties {name} {
    set cell [cell $name]
    if {![dict exists $cell ties]} {
        return {}
    }
    dict for {port level} [dict get $cell ties] {
        if {$level ne "0" && $level ne "1"} {
            error "function: tie of '$port' on '$name' is '$level', not 0 or 1"
        }
    }
    return [dict get $cell ties]
}

# Phases of a condition set, checked
#
# The static set, named "", is one phase with the cell's own ties, both
# input edges and no clock terms. Each phase comes back as a dict of tag
# (its ties as a name, empty for the static set), ties, clocks (the ties that
# lead its conditions), edge (rise, fall or both), outputs and leakage.
proc function::phases {name {conditions ""}} {
    set cell [cell $name]
    if {$conditions eq ""} {
        return [list [dict create tag "" ties [ties $name] clocks {} edge both \
            outputs [outputs $name] leakage [list {}] start low]]
    }
    if {![dict exists $cell sets $conditions]} {
        error "function: cell '$name' has no condition set '$conditions'"
    }
    set inputs [inputs $name]
    set phases {}
    set ports {}
    set seen {}
    foreach entry [dict get $cell sets $conditions] {
        if {[llength $entry] % 2 != 0} {
            error "function: phase '$entry' of set '$conditions' on '$name' is not a list of keys and values"
        }
        dict for {key value} $entry {
            if {$key ni {ties edge outputs leakage start}} {
                error "function: phase of set '$conditions' on '$name' has an unknown key '$key'"
            }
        }
        foreach key {ties edge} {
            if {![dict exists $entry $key]} {
                error "function: phase of set '$conditions' on '$name' has no '$key'"
            }
        }

        # Check the clock levels
        set ties [dict get $entry ties]
        if {[llength $ties] == 0 || [llength $ties] % 2 != 0} {
            error "function: phase of set '$conditions' on '$name' ties '$ties', not ports and levels"
        }
        dict for {port level} $ties {
            if {$level ne "0" && $level ne "1"} {
                error "function: tie of '$port' in set '$conditions' on '$name' is '$level', not 0 or 1"
            }
            if {$port in $inputs || $port in [outputs $name]} {
                error "function: set '$conditions' on '$name' ties '$port', which is in its function table"
            }
        }
        if {[llength $phases] == 0} {
            set ports [lsort [dict keys $ties]]
        } elseif {[lsort [dict keys $ties]] ne $ports} {
            error "function: phases of set '$conditions' on '$name' tie different ports"
        }
        set tag [join [lmap {port level} $ties {string cat $port $level}] ""]
        set levels [lmap port $ports {dict get $ties $port}]
        if {$levels in $seen} {
            error "function: set '$conditions' on '$name' ties $tag twice"
        }
        lappend seen $levels

        # Check the kept edge, the timed outputs and the leakage states
        set edge [dict get $entry edge]
        if {$edge ni {rise fall}} {
            error "function: phase $tag of set '$conditions' on '$name' keeps edge '$edge', not rise or fall"
        }
        set timed [outputs $name]
        if {[dict exists $entry outputs]} {
            set timed [dict get $entry outputs]
            if {[llength $timed] == 0} {
                error "function: phase $tag of set '$conditions' on '$name' times no output"
            }
            foreach output $timed {
                if {$output ni [outputs $name]} {
                    error "function: phase $tag of set '$conditions' on '$name' times '$output', which is not an output"
                }
            }
        }
        set start low
        if {[dict exists $entry start]} {
            set start [dict get $entry start]
            if {$start ni {low high} || ($start eq "high" && $edge ne "fall")} {
                error "function: phase $tag of set '$conditions' on '$name' starts '$start', where only a falling phase may start high"
            }
        }
        set leakage [list {}]
        if {[dict exists $entry leakage]} {
            set leakage [dict get $entry leakage]
            if {[llength $leakage] == 0} {
                error "function: phase $tag of set '$conditions' on '$name' gives no leakage state"
            }
            foreach pattern $leakage {
                if {[llength $pattern] % 2 != 0} {
                    error "function: leakage state '$pattern' of phase $tag on '$name' is not inputs and levels"
                }
                dict for {input level} $pattern {
                    if {$input ni $inputs || ($level ne "0" && $level ne "1")} {
                        error "function: leakage state '$pattern' of phase $tag on '$name' sets '$input' to '$level'"
                    }
                }
            }
        }
        lappend phases [dict create tag $tag ties $ties clocks $ties edge $edge outputs $timed leakage $leakage start $start]
    }
    if {[llength $phases] == 0} {
        error "function: condition set '$conditions' on '$name' has no phases"
    }
    return $phases
}

# Input states whose leakage a phase gives, first input slowest
proc function::leakage_states {name phase} {
    set result {}
    foreach state [states [inputs $name]] {
        foreach pattern [dict get $phase leakage] {
            if {[dict size [dict filter $pattern script {input level} {
                    expr {[dict get $state $input] != $level}}]] == 0} {
                lappend result $state
                break
            }
        }
    }
    return $result
}

# Output edge of each input edge that a phase keeps
proc function::output_edges {phase sense} {
    set follows [expr {$sense eq "positive_unate"}]
    switch -- [dict get $phase edge] {
        both { return {rise fall} }
        rise { return [expr {$follows ? "rise" : "fall"}] }
        fall { return [expr {$follows ? "fall" : "rise"}] }
    }
    error "function: unknown edge '[dict get $phase edge]'"
}

proc function::expression {name output} {
    set outputs [dict get [cell $name] outputs]
    if {![dict exists $outputs $output]} {
        error "function: cell '$name' has no output '$output'"
    }
    return [dict get $outputs $output]
}

# Check an expression's characters and names
#
# Tcl and Verilog bind & tighter than ^, while Yosys reads a Liberty function
# left to right, so ^ may not share a level of parentheses with & or |.
proc function::check {expression names} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $expression]} {
        error "function: bad character in '$expression'"
    }
    set text $expression
    set levels {}
    while {[regexp {\(([^()]*)\)} $text - inner]} {
        lappend levels $inner
        regsub {\([^()]*\)} $text X text
    }
    lappend levels $text
    foreach level $levels {
        if {[string first ^ $level] >= 0 && [regexp {[&|]} $level]} {
            error "function: '$expression' mixes ^ with & or | without parentheses"
        }
    }
    foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
        if {$word ni $names} {
            error "function: '$word' in '$expression' is not an input"
        }
    }
}

# Evaluate an output for a dict of input values
proc function::evaluate {name output values} {
    set inputs [inputs $name]
    set expression [expression $name $output]
    check $expression $inputs
    set map {}
    foreach input $inputs {
        if {![dict exists $values $input]} {
            error "function: no value for input '$input' of '$name'"
        }
        set value [dict get $values $input]
        if {$value ne "0" && $value ne "1"} {
            error "function: input '$input' is '$value', not 0 or 1"
        }
        lappend map $input $value
    }

    # Read each name as an element of v
    array set v $map
    set tcl [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {$v(&)}]
    return [expr "($tcl) & 1"]
}

# Every assignment of a list of inputs, first input slowest
proc function::states {names} {
    set states [list {}]
    foreach name $names {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [dict create $name 0]]
            lappend next [dict merge $state [dict create $name 1]]
        }
        set states $next
    }
    return $states
}

# Liberty condition of one state
proc function::minterm {state} {
    set terms {}
    dict for {name value} $state {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# Verilog condition of one state
proc function::verilog_minterm {state} {
    set terms {}
    dict for {name value} $state {
        lappend terms "$name == 1'b$value"
    }
    return "([join $terms { && }])"
}

# Verilog form of a Liberty expression
proc function::verilog {expression} {
    return [string map {! ~} $expression]
}

# Sense in which an output follows an input in one side state
#
# Gives positive_unate or negative_unate, or nothing where the output holds.
proc function::sense {name output input state} {
    set low [evaluate $name $output [dict merge $state [dict create $input 0]]]
    set high [evaluate $name $output [dict merge $state [dict create $input 1]]]
    if {$low == $high} {
        return ""
    }
    return [expr {$high > $low ? "positive_unate" : "negative_unate"}]
}

# Find the arcs of a cell in a condition set
#
# An arc joins one input to one output over side states of the other inputs.
# Where the output follows the input in both senses, depending on the side
# state, each state is an arc of its own with that state as its condition.
# Otherwise one arc with no condition covers every state in which the output
# follows the input, and the characteriser screens them for the slowest. In a
# named set the phase's clock levels lead each condition, and the arc keeps
# the output edges of its phase's input edge only.
proc function::arcs {name {conditions ""}} {
    set inputs [inputs $name]
    set arcs {}
    foreach phase [phases $name $conditions] {
        set clocks [dict get $phase clocks]
        set tag [dict get $phase tag]
        set prefix [expr {$tag eq "" ? "" : "$tag-"}]
        foreach output [outputs $name] {
            if {$output ni [dict get $phase outputs]} {
                continue
            }
            foreach input $inputs {
                set others [lsearch -all -inline -exact -not $inputs $input]
                set found {}
                foreach state [states $others] {
                    set sense [sense $name $output $input $state]
                    if {$sense ne ""} {
                        lappend found $state $sense
                    }
                }
                set senses [lsort -unique [dict values $found]]
                if {[llength $senses] > 1} {
                    foreach {state sense} $found {
                        set label [join [lmap {key value} $state {string cat $key $value}] ""]
                        set condition [dict merge $clocks $state]
                        lappend arcs [dict create name $prefix$input-$output-$label input $input output $output \
                            sense $sense states [list $state] when [minterm $condition] sdf_cond [verilog_minterm $condition] \
                            phase $tag edges [output_edges $phase $sense]]
                    }
                } elseif {[llength $senses] == 1} {
                    set sense [lindex $senses 0]
                    set when ""
                    set sdf_cond ""
                    if {[dict size $clocks] > 0} {
                        set when [minterm $clocks]
                        set sdf_cond [verilog_minterm $clocks]
                    }
                    lappend arcs [dict create name $prefix$input-$output input $input output $output \
                        sense $sense states [dict keys $found] when $when sdf_cond $sdf_cond \
                        phase $tag edges [output_edges $phase $sense]]
                }
            }
        }
    }
    return $arcs
}
