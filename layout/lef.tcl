# LEF abstract writer

namespace eval lefout {
    variable routing_layers {Metal1 Metal2}
    variable directions {I INPUT O OUTPUT B INOUT}
}

# Read port order and directions from a CDL subcircuit
proc lefout::read_pininfo {path cell} {
    variable directions
    if {![file readable $path]} {
        error "lef: schematic $path not found"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set ports {}
    set info {}
    set inside 0
    set continued 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line - rest]} {
            set ports [string trim $rest]
            set inside 1
            set continued 1
            continue
        }
        if {$continued && [regexp {^\+\s*(.*)$} $line - rest]} {
            lappend ports {*}[string trim $rest]
            continue
        }
        set continued 0
        if {$inside && [regexp {^\*\.PININFO\s+(.*)$} $line - rest]} {
            foreach item $rest {
                if {![regexp {^([^:]+):([IOB])$} $item - name kind]} {
                    error "lef: $path: garbled PININFO item '$item'"
                }
                dict set info $name [dict get $directions $kind]
            }
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
    }
    if {$ports eq ""} {
        error "lef: $path has no subcircuit $cell"
    }
    foreach name $ports {
        if {![dict exists $info $name]} {
            error "lef: $path: port $name of $cell has no PININFO direction"
        }
    }
    return [list $ports $info]
}

# Rewrite Magic's LEF: keep routing layers, set directions, check the size
proc lefout::rewrite {text cell template pininfo note} {
    variable routing_layers
    lassign $pininfo ports directions
    set width [template::width $template]
    set height [dict get $template height]

    set out [list "# $note" "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" ""]
    set seen {}
    set blocks {}
    set tail {}
    set size_ok 0
    set pin ""
    set keep 1
    set inside 0
    foreach line [split $text \n] {
        set trimmed [string trim $line]

        # Skip the header Magic writes
        if {!$inside} {
            if {[regexp "^MACRO\\s+$cell\$" $trimmed]} {
                set inside 1
                lappend out "MACRO $cell"
            }
            continue
        }
        if {[regexp {^END LIBRARY} $trimmed]} {
            break
        }

        # Check the size against the template
        if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $trimmed - w h]} {
            set bits [expr {max(1, round($w / $width))}]
            if {abs($w - $bits * $width) > 1e-6 || abs($h - $height) > 1e-6} {
                error "lef: $cell is $w by $h, the template gives [format %.3f $width] by $height"
            }
            set size_ok 1
            lappend out "  SIZE [format %.3f [expr {$bits * $width}]] BY [format %.3f $height] ;"
            continue
        }

        # Track pins and their directions
        if {[regexp {^PIN\s+(\S+)$} $trimmed - pin]} {
            if {$pin ni $ports} {
                error "lef: pin $pin of $cell is not a port of its schematic"
            }
            if {$pin in $seen} {
                error "lef: pin $pin of $cell is written twice"
            }
            lappend seen $pin
            set block [list $line "    DIRECTION [dict get $directions $pin] ;"]
            if {$pin ni {VDD VSS}} {
                lappend block "    USE SIGNAL ;"
            }
            continue
        }
        if {[regexp {^END\s+(\S+)$} $trimmed - name] && $name eq $pin} {
            lappend block $line
            dict set blocks $pin $block
            set pin ""
            continue
        }

        # Drop antenna figures and non-routing layers
        if {[string match ANTENNA* $trimmed]} {
            continue
        }
        if {[regexp {^LAYER\s+(\S+)\s*;} $trimmed - layer]} {
            set keep [expr {$layer in $routing_layers}]
        } elseif {![string match RECT* $trimmed] && ![string match POLYGON* $trimmed]} {
            set keep 1
        }
        if {!$keep} {
            continue
        }
        if {$pin ne ""} {
            lappend block $line
        } elseif {[dict size $blocks] == 0} {
            lappend out $line
        } else {
            lappend tail $line
        }
    }
    if {!$inside} {
        error "lef: Magic wrote no macro $cell"
    }
    if {!$size_ok} {
        error "lef: Magic wrote no SIZE for $cell"
    }
    foreach name $ports {
        if {$name ni $seen} {
            error "lef: port $name of $cell has no pin in the layout"
        }
    }

    # Write pins in schematic port order
    foreach name $ports {
        lappend out {*}[dict get $blocks $name]
    }
    lappend out {*}$tail "END LIBRARY" ""
    return [join $out \n]
}
