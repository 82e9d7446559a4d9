# Cell functions

# Each output is a Liberty expression of the inputs, using ! & | ^ and
# parentheses. The Liberty writer, the Verilog writer and the arc finder all
# read this table.
#
# ties lists the ports held at a rail in this condition set (1 for VDD, 0 for
# VSS). The static set ties the DML clocks high.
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
        } \
        icc_fa_dmla {
            inputs {A B CI}
            outputs {
                S  {A^B^CI}
                CO {(A&B)|(A&CI)|(B&CI)}
            }
            ties {KA 1 KSA 1}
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

# Find the arcs of a cell
#
# An arc joins one input to one output over side states of the other inputs.
# Where the output follows the input in both senses, depending on the side
# state, each state is an arc of its own with that state as its condition.
# Otherwise one arc with no condition covers every state in which the output
# follows the input, and the characteriser screens them for the slowest.
proc function::arcs {name} {
    set inputs [inputs $name]
    set arcs {}
    foreach output [outputs $name] {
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
                    lappend arcs [dict create name $input-$output-$label input $input output $output \
                        sense $sense states [list $state] when [minterm $state] sdf_cond [verilog_minterm $state]]
                }
            } elseif {[llength $senses] == 1} {
                lappend arcs [dict create name $input-$output input $input output $output \
                    sense [lindex $senses 0] states [dict keys $found] when "" sdf_cond ""]
            }
        }
    }
    return $arcs
}
