# Liberty reader

# A group is a dict of type, args (a list), attributes (a dict of simple
# attributes), complex (a list of name and argument list pairs) and groups (a
# list of groups). Only what the Verilog writer and the tests need is read,
# but every line must parse.
namespace eval libread {}

proc libread::tokens {text} {
    # Drop comments and line continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {[string is space $c]} {
            incr i
        } elseif {$c in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $c]
            incr i
        } elseif {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "liberty: unterminated string"
            }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]]]
            set i [expr {$end + 1}]
        } elseif {[regexp -start $i {\A[^\s(){}:;,"]+} $text word]} {
            lappend tokens [list word $word]
            incr i [string length $word]
        } else {
            error "liberty: unexpected '$c'"
        }
    }
    return $tokens
}

# Parse a whole file into its top group
proc libread::read {path} {
    if {![file readable $path]} {
        error "liberty: cannot read '$path'"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    variable stream [tokens $text]
    variable position 0
    set top [group_or_statement]
    if {$position != [llength $stream]} {
        error "liberty: $path has text after its library group"
    }
    if {[dict get $top kind] ne "group" || [dict get $top type] ne "library"} {
        error "liberty: $path does not hold a library group"
    }
    return $top
}

proc libread::peek {} {
    variable stream
    variable position
    if {$position >= [llength $stream]} {
        error "liberty: file ends inside a statement"
    }
    return [lindex $stream $position]
}

proc libread::next {} {
    variable position
    set token [peek]
    incr position
    return $token
}

proc libread::is {token value} {
    return [expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $value}]
}

proc libread::expect {value} {
    set token [next]
    if {![is $token $value]} {
        error "liberty: expected '$value', got '[lindex $token 1]'"
    }
}

# Parse one attribute, complex attribute or group
proc libread::group_or_statement {} {
    set name [next]
    if {[lindex $name 0] ne "word"} {
        error "liberty: expected a name, got '[lindex $name 1]'"
    }
    set name [lindex $name 1]
    set token [next]
    if {[is $token :]} {
        set value [next]
        if {[lindex $value 0] eq "punct"} {
            error "liberty: attribute '$name' has no value"
        }
        set value [lindex $value 1]

        # Take an expression value up to the semicolon
        while {![is [peek] ";"]} {
            append value " " [lindex [next] 1]
        }
        expect ";"
        return [dict create kind attribute name $name value $value]
    }
    if {![is $token "("]} {
        error "liberty: expected ':' or '(' after '$name', got '[lindex $token 1]'"
    }
    set args {}
    while {![is [peek] ")"]} {
        set token [next]
        if {[is $token ,]} {
            continue
        }
        if {[lindex $token 0] eq "punct"} {
            error "liberty: unexpected '[lindex $token 1]' in the arguments of '$name'"
        }
        lappend args [lindex $token 1]
    }
    expect ")"
    set token [next]
    if {[is $token ";"]} {
        return [dict create kind complex name $name value $args]
    }
    if {![is $token "\{"]} {
        error "liberty: expected ';' or '\{' after '$name (...)'"
    }
    set group [dict create kind group type $name args $args attributes {} complex {} groups {}]
    while {![is [peek] "\}"]} {
        set item [group_or_statement]
        switch -- [dict get $item kind] {
            attribute { dict set group attributes [dict get $item name] [dict get $item value] }
            complex { dict lappend group complex [list [dict get $item name] [dict get $item value]] }
            group { dict lappend group groups $item }
        }
    }
    expect "\}"
    return $group
}

# Child groups of a type, with an optional first argument
proc libread::children {group type {name ""}} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {$name ne "" && [lindex [dict get $child args] 0] ne $name} {
            continue
        }
        lappend result $child
    }
    return $result
}

proc libread::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        return ""
    }
    return [dict get $group attributes $name]
}

# A complex attribute's values as numbers, split at commas
proc libread::numbers {group name} {
    foreach pair [dict get $group complex] {
        lassign $pair key args
        if {$key eq $name} {
            set rows {}
            foreach arg $args {
                set row {}
                foreach word [split $arg ,] {
                    set word [string trim $word]
                    if {![string is double -strict $word]} {
                        error "liberty: '$word' in $name is not a number"
                    }
                    lappend row $word
                }
                lappend rows $row
            }
            return $rows
        }
    }
    error "liberty: no '$name' in [dict get $group type] group"
}

# Look up one entry of a table by its index values
proc libread::entry {table slew load} {
    set index_1 [lindex [numbers $table index_1] 0]
    set index_2 [lindex [numbers $table index_2] 0]
    set row [lsearch -exact -real $index_1 $slew]
    set column [lsearch -exact -real $index_2 $load]
    if {$row < 0 || $column < 0} {
        error "liberty: slew $slew or load $load is not a grid point of [dict get $table type]"
    }
    set values [numbers $table values]
    if {[llength $values] != [llength $index_1] || [llength [lindex $values $row]] != [llength $index_2]} {
        error "liberty: [dict get $table type] does not match its indices"
    }
    return [lindex $values $row $column]
}

# Interpolate a table between its grid points
#
# The table is read bilinearly between the two index points on each side of
# slew and load. A table with a third index, the load on a related output,
# is read trilinearly and needs that load too; a table without one does not
# follow it, as a timer reads it, so related is then not read. A point
# outside the grid is refused, because extrapolated figures would not be
# the table's.
proc libread::lookup {table slew load {related ""}} {
    set index_1 [lindex [numbers $table index_1] 0]
    set index_2 [lindex [numbers $table index_2] 0]
    set values [numbers $table values]
    set third [expr {[has $table index_3]}]
    if {$third} {
        set index_3 [lindex [numbers $table index_3] 0]
        if {$related eq ""} {
            error "liberty: [dict get $table type] has a third index and no related load was given"
        }
        set size [llength $index_3]
    } else {
        set index_3 {}
        set size [llength $index_2]
    }
    set rows [expr {$third ? [llength $index_1] * [llength $index_2] : [llength $index_1]}]
    if {[llength $values] != $rows} {
        error "liberty: [dict get $table type] does not match its indices"
    }
    foreach row $values {
        if {[llength $row] != $size} {
            error "liberty: [dict get $table type] does not match its indices"
        }
    }
    lassign [bracket $index_1 $slew slew] i fi
    lassign [bracket $index_2 $load load] j fj
    if {!$third} {
        set v00 [lindex $values $i $j]
        set v01 [lindex $values $i [expr {$j + 1}]]
        set v10 [lindex $values [expr {$i + 1}] $j]
        set v11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
        return [expr {(1 - $fi) * ((1 - $fj) * $v00 + $fj * $v01) + $fi * ((1 - $fj) * $v10 + $fj * $v11)}]
    }
    lassign [bracket $index_3 $related "related load"] k fk
    set columns [llength $index_2]
    set total 0.0
    foreach di {0 1} wi [list [expr {1 - $fi}] $fi] {
        foreach dj {0 1} wj [list [expr {1 - $fj}] $fj] {
            set row [lindex $values [expr {($i + $di) * $columns + $j + $dj}]]
            foreach dk {0 1} wk [list [expr {1 - $fk}] $fk] {
                set total [expr {$total + $wi * $wj * $wk * [lindex $row [expr {$k + $dk}]]}]
            }
        }
    }
    return $total
}

# A number attribute of one pin of a cell group, above 0
proc libread::pin_number {cell pin attribute} {
    set pins [children $cell pin $pin]
    set value [expr {[llength $pins] == 1 ? [attribute [lindex $pins 0] $attribute] : ""}]
    if {![string is double -strict $value] || $value <= 0} {
        error "liberty: pin $pin has no $attribute above 0"
    }
    return $value
}

# Does a group hold a complex attribute of a name
proc libread::has {group name} {
    foreach pair [dict get $group complex] {
        if {[lindex $pair 0] eq $name} {
            return 1
        }
    }
    return 0
}

# Find the grid interval that holds a value, and the value's share of it
proc libread::bracket {index value what} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1 || $value < [lindex $index 0] || $value > [lindex $index $last]} {
        error "liberty: $what $value lies outside the table's index ([lindex $index 0] to [lindex $index $last])"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $index [expr {$i + 1}]]} {
            break
        }
    }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    list $i [expr {($value - $low) / ($high - $low)}]
}
