# Corner reader

namespace eval corners {}

# Read the [[corner]] tables of a signoff configuration
#
# Only the flat keys name, process, vdd and temp are read. Every corner must
# give all four, so a corner that the characteriser cannot place fails here.
proc corners::read {path} {
    if {![file readable $path]} {
        error "corners: cannot read '$path'"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set corners {}
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line - key value]} {
            error "corners: $path line $number is not key = value: '$line'"
        }
        if {$key ni {name process vdd temp}} {
            continue
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value - text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "corners: $path line $number: $key is neither a string nor a number: '$value'"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }

    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corners: $path has a corner without '$key': $corner"
            }
        }
        dict set result [dict get $corner name] $corner
    }
    if {[dict size $result] == 0} {
        error "corners: $path has no \[\[corner\]\]"
    }
    return $result
}

# Pick one corner by name
proc corners::get {path name} {
    set all [read $path]
    if {![dict exists $all $name]} {
        error "corners: $path has no corner '$name' (it has [join [dict keys $all] {, }])"
    }
    return [dict get $all $name]
}
